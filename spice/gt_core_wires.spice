* gt_core_wires: estimated wire loads of gt_core, plain C elements to vss. ESTIMATES, not extracted:
* they stand for the routing of the planned floorplan (one row of 14 trio fingers, about 45 um long,
* the two 12-unit reference mirrors beside it, the latch and clamps at the row's end) and vanish when
* gt_core is drawn and its extracted netlist replaces it. Basis: met1/met2 about 0.1 fF/um to
* substrate and neighbours, poly gate straps about 0.15 fF/um, plus about 0.5 fF for each via stack.
.subckt gt_core_wires vss c1 c2 rtop nref vbp vclk vclkb pre pdb
* (the routes to the other blocks are in gartick_wires)
* c1, c2: the strap over 4 sense gates spread along the row, 45 um of met2 at 0.1 fF/um
cw_c1    c1    vss 4.5f
cw_c2    c2    vss 4.5f
* rtop: strap over MN1's 4 gates along the row (45 um met2)
cw_rtop  rtop  vss 4.5f
* nref: MN1's 4 drains along the row (45 um met1)
cw_nref  nref  vss 4.5f
* vbp: gate strap of 24 reference units (2 x 12, about 25 um of poly and met1)
cw_vbp   vbp   vss 2.5f
* vclk, vclkb: 4 sense drains along the row (45 um met1), clamp and cross devices at the row's end
* (10 um): 55 um at 0.1 fF/um
cw_vclk  vclk  vss 5.5f
cw_vclkb vclkb vss 5.5f
* couplings of the planned trio row (design review S5), where the straps and drain lines run side by
* side for about 45 um: met1/met2 neighbours at about 0.5 um couple about 0.03 fF/um. c1 and c2 to rtop
* across a vss shield strap (the fringe over the shield only, about 0.005 fF/um); the drain lines vclk,
* nref, vclkb side by side (vclk and vclkb not adjacent: nref lies between them)
cx_c1r   c1    rtop 0.2f
cx_c2r   c2    rtop 0.2f
cx_vkn   vclk  nref 1.4f
cx_vbn   vclkb nref 1.4f
cx_vkb   vclk  vclkb 0.3f
* pre, pdb: local nets of the preset, about 10 um each
cw_pre   pre   vss 1f
cw_pdb   pdb   vss 1f
.ends gt_core_wires
