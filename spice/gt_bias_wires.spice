* gt_bias_wires: estimated wire loads of gt_bias (estimates, not extracted; the drawn block replaces them)
.subckt gt_bias_wires vss vbp nref rtop kick
* vbp: the bias bus to gt_core, gt_coarse and gt_restore, about 300 um of met1 at about 0.1 fF/um
Cvbp vbp vss 30f
* nref: from PM1/MC here to MN1 in gt_core, about 60 um of met1 plus fringe
Cnref nref vss 7f
* rtop: MN2's source to the rtop join, about 30 um of met1
Crtop rtop vss 3f
* kick: local node, about 15 um of met1
Ckick kick vss 2f
.ends gt_bias_wires
