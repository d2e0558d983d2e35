* gt_fine_wires: estimated wire loads of gt_fine (estimates, not extracted; the drawn block replaces them)
.subckt gt_fine_wires rtop vss fine0 fine1 fine2 fine3 fine4 fine5 fine6
* rtop: from the string's top to the join with gt_core (MN1 gate) and gt_bias, about 80 um of met1 at 0.1 fF/um
Crtop rtop vss 8f
* code lines: from the macro's pins to the switch gates, about 150 um of met1 each
Cf0 fine0 vss 15f
Cf1 fine1 vss 15f
Cf2 fine2 vss 15f
Cf3 fine3 vss 15f
Cf4 fine4 vss 15f
Cf5 fine5 vss 15f
Cf6 fine6 vss 15f
.ends gt_fine_wires
