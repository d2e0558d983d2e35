* gt_tcap: the two timing capacitors with their steering and discharge switches.
* Ports: vdd vss ichg q qb c1 c2
*   ichg: the charge current k*I_R from gt_coarse (a PMOS mirror output).
*   q = 0: ichg charges C1 (through MS1), C2 is held at vss (MD2); q = 1: the reverse. q, qb are
*   full-swing CMOS from gt_restore.
* Capacitors: sky130_fd_pr__cap_mim_m3_1, terminal c0 = the MIM top plate (capm, reached by via3 from
*   met4) on the timing node, terminal c1 = the bottom plate (met3) on vss, so the bottom plate's larger
*   parasitic to the substrate sits across vss and loads nothing. w = l = 22.35 um: 1.01 pF at tt
*   (22.2 um gave 31.64 kHz at the default code in the whole macro, tt: 12.6 counts fast; the area
*   was raised by the 1.25 % that brings the period to 1024 counts)
*   (kit: area and perimeter terms; +-11 % at the cap corners). Why not 1.3 pF: Vgs1 (4 x w=2 l=2 at
*   22 nA) is 0.41 V at tt, so R = Vgs1/I_R is 16 to 20 MOhm for I_R = 20 to 25 nA, and
*   f = k/(2 R C_eff + 2 k t_d) = 31.25 kHz at k = 1.25 needs C_eff of about 1.05 pF with t_d of
*   about 0.5 us. C_eff = this MIM + MN4's gate + wires + switch junctions: the bench's ramp
*   (27.5 nA) gives about 1.05 pF with this size (1.36 pF with 25.5 um, i.e. 24.5 kHz).
* Steering (MS1, MS2): PMOS with source and body on ichg (the pair sits in its own n-well tied to
*   ichg, so no body effect raises its threshold). The on switch needs Vsg = V(ichg) near |Vtp| to
*   pass k*I_R with its gate at vss, so V(ichg) sits at about 0.8 to 0.9 V (0.87 V at 1.6 V, slow,
*   0 C) whatever V(c) below the trip: that leaves about 0.7 V for the coarse mirror and its series
*   switch at 1.6 V; the ramp slope at the trip stays within about 1 % of its start (bench: lin_pct).
*   With the body at vdd instead (first cut) V(ichg) sat at 1.0 V at slow. The off switch has its gate
*   at vdd and its source below vdd - 0.7 V: no leakage that matters. Its drain junction (on the idle,
*   discharged capacitor) is reverse biased by V(ichg).
* Make-before-break: the restorer's q/qb non-overlap is the both-low interval, in which both PMOS
*   conduct and both NMOS are off, so ichg always has a path. With plain complementary edges (the
*   bench's), the off-going switch opens first and the on-going one closes a few ns later; ichg's node
*   (about 15 fF with the n-well) takes k*I_R for those ns: the bench sees a rise of 7 to 11 mV, with
*   the mirror still saturated, and that charge goes on to the next capacitor.
* Discharge (MD1, MD2): NMOS w=0.42 l=1, gate at vdd when on: a few tens of kOhm at 1.6 V slow, so
*   tau = R*C is tens of ns, far under 1 % of a half period (the bench prints the time to 5 mV);
*   l=1 keeps the off-state leakage of the charging side (Vgs = 0, Vds up to 0.5 V) at pA against
*   tens of nA of charge current.
* Power-down: the restorer forces q = 0 (qb = 1) and gt_core's preset (MRC1/MRC2, gated by its node
*   pre) holds both timing nodes at vss, in pd and after release until the bias has started; MD2 holds
*   C2 as well. The coarse bank is off, so nothing drives ichg: it is left floating, and that is safe.
*   MS1 is on (gate at vss) into C1 at vss, so ichg sinks through MS1 and MRC1 whatever leaks into it
*   from the off mirror, and rests between vss and about |Vtp|, where MS1's subthreshold current equals
*   that leakage. No junction is forward biased: the n-well and the sources sit at V(ichg) >= 0, the
*   drains (c1, c2) at vss, so every p+/n-well and n-well/substrate junction is at zero or reverse bias,
*   and no current flows but the mirror's own leakage. At release ichg has only to come up from there
*   to its working voltage, which the bias's start-up kick does while pre still holds C1; that first
*   ramp is the start-up's, timed by the startup rows. A scratch run of the macro held in pd for 200 us
*   and released (not kept as a bench; extracted gt_tcap, 2026-12-23): V(ichg) stayed at 0.37 V (fast) /
*   0.48 V (tt) all through pd, C1 under 1 uV; after release the kick took ichg to about 1.1 V as pre
*   let go, and it settled at 0.67 / 0.79 V within 10 us. Holding ichg at vss instead would need pd
*   here and a switch whose junction and leakage load ichg in operation, and would only start it
*   further from its working voltage. The vdd port is kept for the interface: no device here uses it;
*   the drawn cell carries it on a met1 rail past the switch row.
* Junctions: ad/as = w*0.29, pd/ps = 2*(w+0.29) (um).

.subckt gt_tcap vdd vss ichg q qb c1 c2
* timing capacitors: top plate (c0) on the timing node, bottom plate (c1 terminal, met3) on vss
xc1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xc2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
* steering: w=1 l=0.5, body on ichg (own n-well): conducts up to 60 nA with a Vsg a little above
* |Vtp|; small gate so q/qb stay cheap to switch (CV^2f)
xms1 c1 q  ichg ichg sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 c2 qb ichg ichg sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* discharge of the idle capacitor
xmd1 c1 q  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd2 c2 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* drawn (layout/gt_tcap.tcl): its own wire loads come from the extracted layout, so none are estimated here
.ends gt_tcap
