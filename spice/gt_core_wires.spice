* gt_core_wires: estimated wire loads of gt_core, plain C elements to vss. ESTIMATES, not extracted:
* they stand for the routing of the planned floorplan (one row of 14 trio fingers, about 45 um long,
* the two 12-unit reference mirrors beside it, the latch and clamps at the row's end) and vanish when
* gt_core is drawn and its extracted netlist replaces it. Basis: met1/met2 about 0.1 fF/um to
* substrate and neighbours, poly gate straps about 0.15 fF/um, plus about 0.5 fF for each via stack.
.subckt gt_core_wires vss c1 c2 rtop nref vbp vclk vclkb pre pdb
* c1, c2: the strap over 4 sense gates spread along the row (45 um met2) plus the entry from gt_tcap
* (20 um met3): 65 um at 0.1 fF/um
cw_c1    c1    vss 6.5f
cw_c2    c2    vss 6.5f
* rtop: strap over MN1's 4 gates along the row (45 um met2) and the leg to gt_fine/gt_bias (15 um)
cw_rtop  rtop  vss 6f
* nref: MN1's 4 drains along the row (45 um met1) and the leg to gt_bias (15 um)
cw_nref  nref  vss 6f
* vbp: gate strap of 24 reference units (2 x 12, about 25 um poly and met1) and the leg to gt_bias
* (20 um)
cw_vbp   vbp   vss 5f
* vclk, vclkb: 4 sense drains along the row (45 um met1), clamp and cross devices at the row's end
* (10 um), the leg to gt_restore (20 um): 75 um at 0.1 fF/um
cw_vclk  vclk  vss 7.5f
cw_vclkb vclkb vss 7.5f
* pre, pdb: local nets of the preset, about 10 um each
cw_pre   pre   vss 1f
cw_pdb   pdb   vss 1f
.ends gt_core_wires
