* gartick_wires: the loads of the routes between the macro's blocks, plain C elements to vss, for the runs
* that wire the blocks apart (the power bench, with the restorer on its own supply, and the model's block
* runs, model/blocks.py); every bench that instantiates gartick simulates the drawn macro's extraction,
* where these routes are drawn (layout/gartick.tcl).
* Values: each net's capacitance in the whole macro's extraction less that of the blocks' own extractions
* on their ports (Magic's extraction as signoff runs it, `signoff run signoff/gartick_macro.toml`,
* 2026-12-24; coupling to neighbouring nets counted as load to vss), rounded to 0.1 fF.
.subckt gartick_wires vss c1 c2 rtop nref vbp vclk vclkb ichg q qb fine0 fine1 fine2 fine3 fine4 fine5 fine6
* c1, c2: met4 from gt_tcap's ports along the tops of gt_tcap and gt_core to its sense straps
cw_c1    c1    vss 7.6f
cw_c2    c2    vss 6.3f
* rtop: gt_bias down to channel M's lane, over gt_core's right end to its strap and channel F's lane, along
* it to gt_fine's top left end
cw_rtop  rtop  vss 27.8f
* nref: gt_bias to gt_core's MN1 drains, by channel M
cw_nref  nref  vss 15.1f
* vbp: channel M's lane to gt_bias, gt_coarse, gt_restore, channel F's lane to gt_core
cw_vbp   vbp   vss 30.3f
* vclk, vclkb: straight across the 2 um gap from gt_core to gt_restore
cw_vclk  vclk  vss 1.1f
cw_vclkb vclkb vss 1.4f
* ichg: gt_coarse's switch drains down to channel M's lowest lane and to gt_tcap's steering pair
cw_ichg  ichg  vss 6.0f
* q, qb: gt_restore's outputs along channel M to gt_tcap's switch gates, about 150 um each
cw_q     q     vss 26.2f
cw_qb    qb    vss 27.4f
* fine0..6: the macro's pins lie on gt_fine's own stubs (no route; under 0.1 fF in the extraction)
.ends gartick_wires
