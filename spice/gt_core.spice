* gt_core: the matched trio MN1/MN4/MN9, two current comparators and the clamped cross-coupled latch.
* Ports: vdd vss pd vbp rtop nref c1 c2 vclk vclkb
*   rtop, nref: MN1's gate and drain (MN1 is the bias loop's threshold device, kept here to sit in one
*   common-centroid row with the sense devices). c1, c2: timing capacitors. vclk, vclkb: latch outputs,
*   swinging about 0 to 0.5 V. pd = 1: power-down (the bias then holds vbp at vdd, so nothing conducts).
*
* Principle: comparator 1 puts a reference current (PR1: 9 unit PMOS from vbp, 3/4 of I_R) against the
* sense current of MN4 (gate c1) on node vclk; comparator 2 does the same with MN9 (gate c2) on vclkb.
* MN4 and MN9 are the same device as MN1, which carries I_R with Vgs1 = V(rtop), so the sense current
* follows V(c) - Vgs1 whatever the corner, and f follows R*C.
* Each output node has a diode-connected clamp NMOS (MC1/MC2) that takes the reference current that the
* sense device does not, so the high node sits at Vgs(clamp), about 0.44 to 0.56 V, and never swings to
* vdd: the comparator delay is a small charge moved by the reference current. The cross pair MX1/MX2
* holds the low node: each cross device shares its gate with the other side's clamp (a 1 : 3 mirror of
* one unit size, so W/L sets the ratio at every corner), and holds its node at about 10 mV.
* Trip: (vclk high, vclkb low) holds while MX2 (3 x the clamp MC1, gate vclk) sinks more than vclkb's
* reference; as the sense current of MN4 rises the clamp current falls, and once 3 I(MC1) is under
* I(PR2) vclkb rises, MX1 pulls vclk down and the latch regenerates by itself: at I(MN4) = 2/3 I(PR1) =
* I_R/2, V(c1) = V(rtop) - nVt ln 2 (about 25 mV early at tt, PTAT). The early trip leads the
* regeneration (the held-low node rises on I_ref - 3 I_clamp and its charge), so that the vclk/vclkb
* crossing comes 0.2 to 0.4 us after V(c) passes V(rtop) on the drawn cell (core bench); the delay,
* the early trip and the comparator's noise are carried by the model and trimmed by the calibration.
* In the macro MN1's drain (nref) sits near 1 V against about 0.45 V on the sense drains: DIBL at
* l = 2 um lowers Vgs1 by about 3.5 mV (tt, DC run), a further fixed offset, trimmed likewise.
* Static current: the two references only (2 x 3/4 I_R), in every state; regeneration draws nothing more
* because the high node's clamp current is handed to the other side's cross device.
* Power-down and power-on: see the preset below: whenever the bias starts (pd release, a supply ramp, a
* return after a supply loss of any length) both timing capacitors are empty and vclkb is held at vss
* until the bias runs, so the latch comes up vclk high / vclkb low. No static current in pd: the
* references are off, the preset's nodes are gate nodes.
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

* --- comparator references: 12 units each of the vbp mirror's unit (w=0.5 l=4, I_R/12 a unit), nine on
* --- (3/4 of I_R: the trip's lead, see the principle) and three off (gate at vdd): the off units are the
* --- row's end units in the layout, dummies that keep the drain load of all twelve on each output.
* --- l=4 for output resistance and matching (unit sigma about 1.5 %, nine instances: about 0.5 %)
xpr1_1  vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_2  vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_3  vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_4  vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_5  vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_6  vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_7  vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_8  vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_9  vclk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_10 vclk vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_11 vclk vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1_12 vclk vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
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
xpr2_10 vclkb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr2_11 vclkb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr2_12 vclkb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* --- the clamped latch: one unit device (nfet w=0.5 l=1) for the clamps and the cross pair, so that
* --- W/L sets their ratio at every corner and temperature. Each clamp MCi (diode on its output) and the
* --- cross device on the other output whose gate it shares (MC1 with MX2, gate vclk; MC2 with MX1, gate
* --- vclkb) form a 1 : 3 mirror: the held-low side is held while 3 I_clamp exceeds the reference I_R, so
* --- the held-high side lets go when its sense device takes 2/3 of I_R, V(c) = V(rtop) - nVt ln 3/2
* --- (about 14 mV early at tt, a PTAT part of t_d), whatever the thresholds; the held-low output sits at
* --- Vt ln(3/2), about 10 mV, so the latch holds its low side by itself. Ratio 3 balances the
* --- comparator's noise (higher ratio: trip nearer V(rtop), more gm in the sense device, lower clamp
* --- current and bandwidth) against its delay (the held-low node rises on I_R - 3 I_clamp and the gates
* --- of three cross units): sizes tried and their figures in the design notes.
* MC1, MC2: clamps, one unit each (W/L 0.5: the high level 0.44 to 0.56 V at I_R, fast hot to slow cold)
xmc1 vclk vclk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ clamp of vclk, one unit
xmc2 vclkb vclkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ clamp of vclkb, one unit
* MX1, MX2: cross pair, three units each as separate instances (their own mismatch draws)
xmx1_1 vclk vclkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ cross unit: holds vclk low while vclkb is high
xmx1_2 vclk vclkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ cross unit: holds vclk low while vclkb is high
xmx1_3 vclk vclkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ cross unit: holds vclk low while vclkb is high
xmx2_1 vclkb vclk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ cross unit: holds vclkb low while vclk is high
xmx2_2 vclkb vclk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ cross unit: holds vclkb low while vclk is high
xmx2_3 vclkb vclk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ cross unit: holds vclkb low while vclk is high

* --- the preset: pre high empties both timing capacitors (MRC1, MRC2) and holds vclkb at vss (MPR), so the
* --- latch comes up vclk high / vclkb low. Two paths charge pre at a start. MPC drives it to vdd while prb
* --- is low: prb is low in pd (MIN) and stays low after a supply return until the bias runs (CPB holds it
* --- against its junctions' coupling; its only pull-up, MPU from vbp, conducts once the bias does). CPO
* --- couples pre up with vdd on a supply ramp, as before. A supply loss leaves prb near |Vtp| (it falls with
* --- vdd through PMOS junctions) and pre below vss (CPO, emptied by MCLP): at fs, 0 C, MCLP is slow and
* --- MPC covers it; at sf, MPC turns on late and CPO, emptied fast by MCLP, covers it (crossings/skews.toml).
* --- Once the bias runs MPU lifts prb, MPC lets go and MNR takes pre (about 45 fF with CPO) down, 10 to 30 us
* --- later, past the start-up kick's overshoot. No static current: prb and pre are gate nodes, MPU and MNR
* --- conduct only while they move them.
xmpu prb vbp pu vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ from vbp: lifts prb (about 40 fF with CPB) in a few us once the bias runs, nothing before (w=2 l=4 carried under 1 nA here: 68 us to the first flip, core bench, tt)
xmip pu pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ opens the pull-up in pd; at the rail side, so MPU keeps its gate drive
xmin prb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ prb low in pd; l=0.5 for low leakage
xcpb prb vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5   $ holds prb low on a supply ramp until the bias runs (its junctions couple it up with vdd)
xmpc pre prb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ charges pre to vdd while prb is low
xcpo pre vdd sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2   $ couples pre up with vdd on a supply ramp (the path that holds where prb is left high by a supply loss)
xmclp vdd vss pre vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ empties CPO when a supply loss drags pre below vss; off in operation (Vgs = 0)
xmnr pre rtop vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ discharges pre once rtop is up: W/L 3/32 of MN1's, about I_R/11; w=1.5 let pre go during the start-up kick's overshoot at fast (rtop 0.55 V: a 3 us first half period, model bench's loop run)
xmpr vclkb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds vclkb at vss while pre is high; far more than I_R
* MRC1, MRC2: empty C1 and C2 while pre is high (1 pF in well under 1 us); off, pA against the charge current
xmrc1 c1 pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ C1 discharge while pre is high
xmrc2 c2 pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ C2 discharge, the twin of MRC1 (same load and leakage on c2)

* no wire-load cell: the block is drawn (layout/gt_core.tcl), and its extracted netlist carries the wiring
.ends gt_core
