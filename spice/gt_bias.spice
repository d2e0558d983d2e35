* gt_bias: threshold-referenced self-biased current source, I_R = Vgs(MN1)/R
* MN1 (gate rtop, drain nref, source vss) lives in gt_core, matched with the sense transistors; R is gt_fine
* from rtop to vss. Loop: PM2 (diode, vbp) carries the current of MN2 and R; PM1 mirrors it into nref; MN1
* sinks it at Vgs1 = V(rtop); MN2 follows nref down to rtop. Negative loop: rtop -> MN1 -> nref -> MN2 ->
* rtop; positive loop: rtop -> R -> MN2 -> PM2 -> PM1 -> nref -> MN2 -> rtop, weaker by gm1*R =
* Vgs1/(n*Vt), about 10, so the non-zero point is stable. The positive path lies on one side of any single
* cut, so the return ratio at rtop is negative at DC (loop bench: -11.4 at tt) with one open-loop pole in
* the right half plane; the closed loop is stable (the bench's transient settles to its .op).
* Start-up (zero static current once running): C3 from vdd to kick; discharged, it holds kick at vdd, so
* NM12 pulls vbp down and PM2/PM1 conduct; nref and rtop rise; NM11 (gate rtop) pulls kick to vss once
* rtop nears Vgs1, i.e. once I_R is near its final value, and charges C3; NM12 is then off with Vgs = 0.
* (NM11 gated by nref ended the kick at nref = Vth, too early at the fast corner: the loop fell back and
* crawled up for 50 us.) pd re-arms it: MRST shorts C3 (kick to vdd) while NMS, in series with NM12, is
* off, so the re-armed kick draws no current in sleep. Supply collapse with pd low: C3 drags kick below
* vss and MCL (gate vss, source kick, drain vdd) conducts from vdd to kick, discharging C3 as vdd falls;
* the next ramp couples kick up with vdd and the kick fires again.
* Power-down (pd=1): MPD pulls vbp (PMOS gates) to vdd, MND pulls nref (MN2's gate) to vss;
* rtop falls to vss through R.
.subckt gt_bias vdd vss pd rtop nref vbp
* own pd inverter; long L for low leakage in sleep, its edge speed is not critical
XMIP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pdb = not pd
XMIN pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pdb = not pd
* PM2: diode, 12 separate unit PMOS (w=0.5 l=4, the mirror unit; long L for output resistance and
* matching, each carries I_R/12)
XPM2_0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM2_1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM2_2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM2_3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM2_4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM2_5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM2_6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM2_7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM2_8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM2_9 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM2_10 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM2_11 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PM1: 12 unit PMOS mirroring I_R into nref
XPM1_0 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM1_1 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM1_2 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM1_3 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM1_4 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM1_5 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM1_6 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM1_7 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM1_8 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM1_9 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM1_10 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM1_11 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* MN2: source follower, nref -> rtop; W/L = 2 keeps it in weak inversion (gm = I_R/(n Vt), about 0.6 uS,
* sets the rtop pole against MN1's gate) and its Vgs small for headroom: nref about Vgs1 + Vgs2
XMN2 vbp nref rtop vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MC: compensation at nref, NMOS gate capacitance to vss, about 0.35 pF with nref at its operating point
* (inverted), small while nref is low, which speeds the kick. |T(0)| of the loop is 18 to 23 dB; MC sets
* the crossover at 125 to 170 kHz, below the rtop and vbp poles, for a phase margin of 60 to 63 degrees at
* tt, slow and fast (loop bench; row at least 45); a larger MC only slows the start.
XMC vss nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* power-down
* l=1 on the pd and kick switches of vbp, nref and kick (l=0.15 in the first cut): off in operation, a
* minimum-length device leaks into the bias nodes at ff, 70 C; their speed is not critical (pd edges,
* a kick of microseconds)
XMPD vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pd: vbp to vdd, every vbp mirror off
XMND nref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pd: nref to vss, MN2 off
* start-up
XC3 kick vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ C3 about 0.1 pF: keeps kick coupled to vdd on a ramp against NM12's gate
XNM12 vbp kick ks vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ kick: pulls vbp down while kick is high; l=8 limits its current
XNMS ks pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ series device: off in pd, so the re-armed kick draws nothing
XNM11 kick rtop vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ ends the kick as rtop reaches Vgs1 (W/L = 8, twice MN1's: sinks 2 I_R there)
XMRST kick pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pd: shorts C3, re-arms the kick
XMCL vdd vss kick vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ supply collapse: discharges C3 from vdd to kick
.ends gt_bias
