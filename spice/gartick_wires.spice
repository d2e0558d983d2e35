* gartick_wires: estimated loads of the routes between the macro's blocks and from its pins, plain C
* elements to vss. ESTIMATES, not extracted: the top is never drawn, so these stay when a block is drawn
* (each block's own wire file holds only what lies inside it, and a drawn block's extraction replaces
* that). Planned floorplan: gt_bias and gt_fine on the left, gt_core in the middle with gt_coarse above
* it, gt_tcap's two MIM plates (about 50 um x 25 um) beside gt_core, gt_restore at the core's output end.
* Basis: met1/met2 about 0.1 fF/um to substrate and neighbours, met3 about 0.08 fF/um, plus about 0.5 fF
* a via stack.
.subckt gartick_wires vss c1 c2 rtop nref vbp vclk vclkb ichg q qb fine0 fine1 fine2 fine3 fine4 fine5 fine6
* c1, c2: gt_tcap's top-plate via stacks to gt_core's sense-gate strap, about 20 um of met3 each
cw_c1    c1    vss 2f
cw_c2    c2    vss 2f
* rtop: gt_fine's string top (about 80 um of met1) to the join with gt_bias (MN2's source) and gt_core
* (MN1's gate strap), 15 um more
cw_rtop  rtop  vss 10f
* nref: gt_bias (PM1's drain, the compensation) to MN1's drains in gt_core, about 75 um of met1
cw_nref  nref  vss 8f
* vbp: the bias bus from gt_bias to gt_core's references, gt_coarse's units and gt_restore's tails,
* about 300 um of met1
cw_vbp   vbp   vss 30f
* vclk, vclkb: gt_core's latch to gt_restore's input, about 20 um of met1 each
cw_vclk  vclk  vss 2f
cw_vclkb vclkb vss 2f
* ichg: gt_coarse's switch drains to gt_tcap's steering pair, about 30 um of met2
cw_ichg  ichg  vss 3f
* q, qb: gt_restore's outputs to gt_tcap's switch gates, about 30 um of met1 each
cw_q     q     vss 3f
cw_qb    qb    vss 3f
* fine code lines: from the macro's pins to gt_fine's switch gates, about 150 um of met1 each
cw_f0    fine0 vss 15f
cw_f1    fine1 vss 15f
cw_f2    fine2 vss 15f
cw_f3    fine3 vss 15f
cw_f4    fine4 vss 15f
cw_f5    fine5 vss 15f
cw_f6    fine6 vss 15f
.ends gartick_wires
