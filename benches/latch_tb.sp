* latch_tb: the trip's offset of gt_core alone, MN1 carrying the bias current as in the macro
* What it runs: a stand-in bias feeds 22 nA (a 12-unit PMOS diode on vbp) and a 12-unit copy of it into
* nref; nref is joined to rtop, so MN1 (in gt_core) is diode-connected and V(rtop) = Vgs1 at I_R with
* MN1's own mismatch, as the bias loop sets it in the macro. q/qb from PWL sources with 10 ns edges
* through 1 kOhm steer a 15-unit charge mirror (k = 1.25, the default coarse code) into the kit's MIM
* capacitors through gt_tcap's devices (as core_tb): pd released at 2 us; C1 ramps once the preset lets
* go (the latch flips: ramp 1); q = 1 at 100 us empties C1 and C2 ramps (the latch flips back: ramp 2).
* The restorer's input is a stand-in of two NMOS gates on each output (about 5 fF each), as in core_tb.
* Figures:
*   off1_mv, off2_mv  V(c) at the vclk/vclkb crossing less V(rtop), ramps 1 and 2 (comparators 1 and 2)
*   off_pct           the frequency's share of the two: 100 (off1 + off2) / (2 V(rtop)), the change of the
*                     period in % (each half period runs to V(rtop) + off); its sigma over mismatch samples
*                     is the latch's and trio's offset in % of f (the plan's budget: 0.5 %)
* Maximum time step 100 ns: 4 samples at slow (2026-12-24) gave the same sigma of off_pct (0.404 against
* 0.405 at 20 ns) and means within 0.1 mV, at a third of the CPU (the crossing is a fast edge that the
* solver's truncation control resolves at any maximum step).
* The crossing is the regenerated decision that the restorer sees; its lead and delay are the same in
* every sample but for mismatch, so the spread of off_mv is the spread of the trip.

vdd  vdd  0 {vdd}
vddc vddc 0 {vdd}

vpd  pds  0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rpd  pds  pd 1k
vpdn pdns 0 pwl(0 0 2u 0 2.01u {vdd})
rpdn pdns pdn 1k
vq   qs   0 pwl(0 0 100u 0 100.01u {vdd})
rq   qs   q 1k
vqb  qbs  0 pwl(0 {vdd} 100u {vdd} 100.01u 0)
rqb  qbs  qb 1k

* --- stand-in of the bias (bench only): PM2 diode fed by 22 nA, its pd pull-up; PM1 into nref = rtop.
* --- PM2 and PM1 as 12 separate units each, as gt_bias draws them: the references' current against MN1's
* --- is a ratio of separate mirror units in the macro (copies made with m would share one draw)
ibp  vbp 0 pwl(0 0 2u 0 4u 22n)
xpm2_1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm2_2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm2_3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm2_4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm2_5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm2_6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm2_7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm2_8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm2_9 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm2_10 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm2_11 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm2_12 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpup vbp pdn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm1_1 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm1_2 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm1_3 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm1_4 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm1_5 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm1_6 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm1_7 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm1_8 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm1_9 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm1_10 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm1_11 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm1_12 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vdio nref rtop 0
xndn nref pd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpch ichg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* --- stand-in of the timing capacitors (bench only): gt_tcap's kit devices and sizes
xc1  c1 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xc2  c2 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xms1 c1 q  ichg ichg sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 c2 qb ichg ichg sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd1 c1 q  0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd2 c2 qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* --- block under test
xcore vddc 0 pd vbp rtop nref c1 c2 vclk vclkb gt_core

* --- stand-in of the restorer's input: two NMOS gates on each latch output
xl1a 0 vclk  0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1b 0 vclk  0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2a 0 vclkb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2b 0 vclkb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(c1) v(c2) v(vclk) v(vclkb) v(rtop)
tran 10n 130u 0 100n
let dclk = v(vclk) - v(vclkb)
let tx1 = -1
let tx2 = -1
meas tran tx1 when dclk=0 fall=1 from=2u to=100u
meas tran tx2 when dclk=0 rise=1 from=100.5u to=130u
if tx1 < 0 or tx2 < 0
  echo "error: the latch did not flip in both ramps (tx1 $&tx1, tx2 $&tx2)"
else
  meas tran vc1 find v(c1) at=tx1
  meas tran rt1 find v(rtop) at=tx1
  meas tran vc2 find v(c2) at=tx2
  meas tran rt2 find v(rtop) at=tx2
  let off1_mv = 1000*(vc1 - rt1)
  let off2_mv = 1000*(vc2 - rt2)
  let off_pct = 100*(vc1 - rt1 + vc2 - rt2)/(rt1 + rt2)
  print off1_mv off2_mv off_pct
end
.endc
.end
