* gt_bias_wires: estimated wire loads of gt_bias (estimates, not extracted; the drawn block replaces them)
.subckt gt_bias_wires vss vbp nref rtop kick
* (the routes to the other blocks, the vbp bus, nref to gt_core and rtop to the join, are in
* gartick_wires)
* vbp: PM1/PM2's gates and the kick path inside the block, about 20 um of met1 at about 0.1 fF/um
Cvbp vbp vss 2f
* nref: PM1's drain to the compensation capacitor and MN2's gate, about 15 um of met1
Cnref nref vss 1.5f
* rtop: MN2's source to the block's edge, about 10 um of met1
Crtop rtop vss 1f
* kick: local node, about 15 um of met1
Ckick kick vss 2f
.ends gt_bias_wires
