* gt_core: the matched trio MN1/MN4/MN9, two current comparators and the clamped cross-coupled latch.
* Ports: vdd vss pd vbp rtop nref c1 c2 vclk vclkb
*   rtop, nref: MN1's gate and drain (MN1 is the bias loop's threshold device, kept here to sit in one
*   common-centroid row with the sense devices). c1, c2: timing capacitors. vclk, vclkb: latch outputs,
*   swinging about 0 to 0.5 V. pd = 1: power-down (the bias then holds vbp at vdd, so nothing conducts).
*
* Principle: comparator 1 puts the reference current I_ref = I_R (12 unit PMOS from vbp) against the
* sense current of MN4 (gate c1) on node vclk; comparator 2 does the same with MN9 (gate c2) on vclkb.
* MN4 and MN9 are the same device as MN1, which carries I_R with Vgs1 = V(rtop), so the sense current
* reaches I_R when V(c) = Vgs1 whatever the corner, and f follows R*C.
* Each output node has a diode-connected clamp NMOS (MC1/MC2) that takes the reference current that the
* sense device does not, so the high node sits at Vgs(clamp) = about 0.45 to 0.55 V and never swings to
* vdd: the comparator delay is a small charge (node C times 0.5 V) moved by I_R. The cross-coupled
* NMOS MX1/MX2 make the latch: the low node is held by the other side's cross device, which sees the
* high node's voltage on its gate.
* Trip: the state (vclk high, vclkb low) holds while MX2, whose gate sits at the clamp voltage of
* vclk, can sink vclkb's reference current; as the sense current of MN4 nears I_R the clamp current and
* vclk fall, MX2 lets vclkb rise, MX1 pulls vclk down, and the latch regenerates. The ratio of the
* cross device to the clamp sets the sense current at which the held side lets go, and the charge on
* the outputs (devices and drawn wiring) the time to the crossing that the restorer sees: on the drawn
* cell (extracted, core bench, C = 1.0 pF) vclk and vclkb cross 0.15 to 0.25 us after V(c1) passes
* V(rtop) (fast to slow corner), 3.9 to 5.6 mV of ramp. (The first sizes, clamp w=0.5 l=2, gave 0.29 to
* 0.42 us with estimated wire loads, 0.07 us more at 70 C than at 0 C at tt; on the drawn cell 0.47 to
* 0.62 us: see the clamps.) In the macro MN1's drain (nref)
* sits near 1 V against about 0.45 V on the sense drains: DIBL at l = 2 um lowers Vgs1 by about
* 3.5 mV (tt, DC run), a further fixed offset of about 1 % of the half period, trimmed by the
* calibration like the delay.
* Static current: the two references only (2 I_R), in every state; regeneration draws nothing more
* because the high node's clamp current is handed to the other side's cross device.
* Power-down and power-on: MRC1/MRC2 empty both timing capacitors; pd (or a supply ramp, through CPO) holds
* vclkb at vss (MPR) and keeps holding it after release through node pre, which
* stays charged until the bias has started (MNR discharges it once rtop is up), so the latch comes up
* vclk high / vclkb low when the references turn on. No static current in pd: the references are off,
* pre is a gate node, the inverter is CMOS.
*
* Common-centroid row of the trio (one unit finger nfet w=2 l=2 each, A = MN4, B = MN1, C = MN9,
* D = dummy, gate/source/drain at vss):
*     D  A  B  C  C  B  A  A  B  C  C  B  A  D
*        1  2  3  4  5  6  7  8  9  10 11 12          centroid of A, B, C = 6.5 each
* Every finger has the same neighbours on average; MN1 (B) sits between the sense fingers.
* Junctions: ad/as = w*0.29, pd/ps = 2*(w+0.29) (um), no merged diffusion assumed.

.subckt gt_core vdd vss pd vbp rtop nref c1 c2 vclk vclkb

* --- the matched trio: 3 x 4 fingers of w=2 l=2 (W*L = 16 um2 a device), separate instances with
* --- their own mismatch draws. 20-sample run (tt, diode-connected at 22 nA): sigma of Vgs(MN4) -
* --- Vgs(MN1) 1.5 mV, of Vgs(MN9) - Vgs(MN1) 1.35 mV, i.e. about 1 mV a device; the period moves
* --- with (dVgs4 + dVgs9)/2 - dVgs1: about 1.2 mV of 408 mV, 0.3 % sigma
* MN1: bias threshold device, gate rtop, drain nref (I_R from PM1 in gt_bias)
xmn1a nref rtop vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1b nref rtop vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1c nref rtop vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1d nref rtop vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MN4: sense of C1, same unit as MN1
xmn4a vclk c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4b vclk c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4c vclk c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4d vclk c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MN9: sense of C2, same unit as MN1
xmn9a vclkb c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn9b vclkb c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn9c vclkb c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn9d vclkb c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* row-end dummies (same unit, all terminals at vss): give the end fingers the same surroundings
xmd1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- comparator references: 12 units each (the vbp mirror's unit w=0.5 l=4, I_R/12 a unit), so each
* --- reference is I_R like PM1; l=4 for output resistance and matching (unit sigma about 1.5 %,
* --- 12 separate instances: about 0.4 %, i.e. 0.15 mV of trip)
* PR1: reference of comparator 1, into vclk
xpr1_1  vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_2  vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_3  vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_4  vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_5  vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_6  vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_7  vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_8  vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_9  vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_10 vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_11 vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_12 vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PR2: reference of comparator 2, into vclkb
xpr2_1  vclkb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr2_2  vclkb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr2_3  vclkb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr2_4  vclkb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr2_5  vclkb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr2_6  vclkb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr2_7  vclkb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr2_8  vclkb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr2_9  vclkb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr2_10 vclkb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr2_11 vclkb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr2_12 vclkb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* --- clamps (paper's NM5/NM8 role): diode NMOS, W/L = 1/2 = 0.5; at I_R it sits at 0.43 V (fast,
* --- hot) to 0.54 V (slow, cold): the high level of the latch, and the swing 0.33 to 0.40 V on the
* --- drawn cell. A weaker clamp raises the swing and the delay; a stronger one lowers the swing that
* --- the restorer must resolve and lets the held side go at a lower sense current.
* --- w=0.5 l=2 (W/L 0.25) on the drawn cell: 0.62 / 0.54 / 0.47 us from V(c) = V(rtop) to the crossing
* --- at slow / tt / fast against the 0.5 us of the delay budget, the outputs carrying about 15 fF of
* --- wiring; w=1 l=2: 0.25 / 0.22 / 0.15 us, w=0.75 l=2: 0.48 us at slow (core bench, extracted
* --- cell). On the schematic without wiring w=1 l=2 crosses 0.17 us (tt, slow) to 0.26 us (fast)
* --- before V(rtop), 3.9 to 6.5 mV early (w=0.5 l=2 there: 0.21 / 0.26 / 0.12 us after it at tt /
* --- slow / fast).
xmc1 vclk  vclk  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2 vclkb vclkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- cross-coupled pair: W/L = 1.5/0.5 = 3, 6 times the clamp's by W/L, but at the clamp's voltage it
* --- carries only 1.4 to 1.7 times what the clamp carries (DC runs at tt, ss, ff, 0 and 70 C: the l = 0.5
* --- device's threshold is higher than the l = 2 clamp's). So the held side lets go when the sense device
* --- takes about a fifth to a half of I_R, before V(c) reaches V(rtop) (a fixed part of t_d, trimmed), and
* --- after a decision on a slow ramp the new low output can hang near 0.3 V for microseconds once gt_tcap
* --- has emptied the capacitor: gt_restore pulls it to vss for about 1 us after each decision. A stronger
* --- pair (w = 2.5 to 6) holds the low side firmly but moves the crossing 0.3 to 0.9 us later (core_delay
* --- 0.55 to 1.1 us, drawn cell, against its 0.5 us row). l = 0.5 keeps its gate (0.75 um2) a small
* --- load on the other node: the first cut, w=4 l=2 (8 um2 of gate on each output), took 1.2 us from
* --- V(c) = V(rtop) to the crossing (with C = 1.3 pF and the clamp w=0.5 l=2; this size: 0.29 us
* --- there). With that clamp and estimated wire loads, w=1 l=0.5 made the crossing come 1 mV before
* --- V(rtop), w=2 l=0.5 0.48 us after: a weaker pair lets go earlier, a stronger one holds longer.
xmx1 vclk  vclkb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmx2 vclkb vclk  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* --- power-down preset: pdb = not pd (own inverter; pd is full-swing CMOS from the always-on logic),
* --- sized small and l=0.5 for low leakage; it only drives the gate of MPC
xmip pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmin pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MPC: charges pre to vdd while pd = 1 (a gate node: no static current)
xmpc pre pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MNR: discharges pre once the bias runs (gate rtop = Vgs1, 1/8 of MN1's W/L: about I_R/8, a few nA,
* so pre (about 36 fF with CPO) falls below the presets' threshold within about 10 to 20 us of the bias;
* in pd rtop is at vss and it is off). w=0.5 (1/16) was enough for pre alone; with CPO it took 80 us
* at slow (startup bench: pd_us 99 us).
* Keyed to rtop and not to vclk, so a C1 left above its trip by a long sleep can't hold the preset on.
xmnr pre rtop vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CPO: power-on preset. With pd low all along, a supply ramp left pre at vss, so nothing held the latch or
* emptied the capacitors while the bias started: clk chattered (about ten full-swing pulses of 0.3 to
* 0.7 us, 10 to 15 us into a 10 us ramp; startup bench, slow). CPO couples pre up with vdd on a ramp,
* about 25 fF against about 11 fF on pre (gates of MPR, MRC1, MRC2, junctions, wire): pre reaches
* about 0.7 vdd (1.1 V at 1.6 V, above the presets' threshold), and MNR takes it down once rtop is up,
* as after a pd release. Larger (60 fF) it held pd release back 50 us at slow, MNR having more charge
* to move. Bottom plate (met3, the larger parasitic) on vdd, where it loads nothing.
xcpo pre vdd sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
* MCLP: supply collapse with pd low: CPO drags pre below vss as vdd falls; MCLP (gate vss, source pre,
* drain vdd) then conducts and empties CPO, so the next ramp couples pre up again. Off in operation
* (Vgs = 0); l=1 keeps its leakage into pre to pA against the nA of MNR.
xmclp vdd vss pre vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MPR: holds vclkb at vss while pre is high; w/l = 0.42/0.5 sinks far more than I_R at any pre above
* 0.7 V, and with pre at vss in operation it leaks fA
xmpr vclkb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* MRC1, MRC2: the preset empties the timing capacitors, in pd and until the bias has started. In pd
* q = 0 leaves C1 hanging on the (off) charge path, and a long sleep left it above its trip: at release
* comparator 1 fired at once and clk gave a 0.9 us runt pulse (macro top bench, tt). Gated by pd alone,
* C1 was empty at release but the start-up kick's overshoot (vbp down to 0.57 V, several times I_R)
* charged it to the trip in 0.2 us: a 3 us first period. Gated by pre (high in pd, falling a few us
* after rtop is up), C1 starts its first ramp on the settled charge current. w/l = 0.42/1: discharges
* 1 pF in well under 1 us; off (gate at vss, Vds up to 0.5 V) it leaks pA against tens of nA of
* charge current. MRC2 on c2 is its twin, so both timing nodes carry the same junction load and leakage.
xmrc1 c1 pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrc2 c2 pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* no wire-load cell: the block is drawn (layout/gt_core.tcl), and its extracted netlist carries the wiring
.ends gt_core
