* gt_tcap_wires: estimated wire loads of gt_tcap, plain C elements to vss. ESTIMATES, not extracted:
* two 22 um x 22 um MIM plates side by side with the switches between them; they vanish when gt_tcap
* is drawn and its extracted netlist replaces it. Basis: met1/met2 about 0.1 fF/um, plus about
* 0.5 fF for each via stack. The MIM top plate's own fringe is in the kit's cap model (perimeter term).
.subckt gt_tcap_wires vss ichg q qb c1 c2
* ichg: between the two steering switches, about 10 um (the leg to gt_coarse is in gartick_wires)
cw_ichg ichg vss 1f
* ichg: the steering pair's n-well (tied to ichg) to the substrate, about 4 um x 6 um: area about
* 0.1 fF/um2 and perimeter about 0.1 fF/um (not in the transistor models)
cw_nw   ichg vss 4.5f
* c1, c2: via3 stack from the top plate down to the switch drains (about 15 um of met2/met1)
cw_c1   c1   vss 2f
cw_c2   c2   vss 2f
* q, qb: to the gates of one steering and one discharge switch, about 5 um each (the leg to gt_restore
* is in gartick_wires)
cw_q    q    vss 0.5f
cw_qb   qb   vss 0.5f
.ends gt_tcap_wires
