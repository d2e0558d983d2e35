* gt_fine_wires: estimated wire loads of gt_fine (estimates, not extracted; the drawn block replaces them)
.subckt gt_fine_wires rtop vss fine0 fine1 fine2 fine3 fine4 fine5 fine6
* (the route from the string's top to the join with gt_core and gt_bias, and the code lines from the
* macro's pins, are in gartick_wires)
* rtop: the string's top segment to the block's edge, about 10 um of met1 at 0.1 fF/um
Crtop rtop vss 1f
* code lines inside the block: to the switch gates, about 10 um of met1 each
Cf0 fine0 vss 1f
Cf1 fine1 vss 1f
Cf2 fine2 vss 1f
Cf3 fine3 vss 1f
Cf4 fine4 vss 1f
Cf5 fine5 vss 1f
Cf6 fine6 vss 1f
.ends gt_fine_wires
