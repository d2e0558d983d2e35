* gt_tcap_wires: estimated wire loads of gt_tcap, plain C elements to vss. ESTIMATES, not extracted:
* two 22 um x 22 um MIM plates side by side with the switches between them; they vanish when gt_tcap
* is drawn and its extracted netlist replaces it. Basis: met1/met2 about 0.1 fF/um, plus about
* 0.5 fF for each via stack. The MIM top plate's own fringe is in the kit's cap model (perimeter term).
.subckt gt_tcap_wires vss ichg q qb c1 c2
* ichg: between the two steering switches (10 um) and the leg to gt_coarse (30 um met2)
cw_ichg ichg vss 4f
* ichg: the steering pair's n-well (tied to ichg) to the substrate, about 4 um x 6 um: area about
* 0.1 fF/um2 and perimeter about 0.1 fF/um (not in the transistor models)
cw_nw   ichg vss 4.5f
* c1, c2: via3 stack from the top plate down to the switch drains (about 15 um of met2/met1)
cw_c1   c1   vss 2f
cw_c2   c2   vss 2f
* q, qb: gates of one steering and one discharge switch, and the leg to gt_restore (30 um met1)
cw_q    q    vss 3f
cw_qb   qb   vss 3f
.ends gt_tcap_wires
