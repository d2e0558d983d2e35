* core_tb: gt_core alone, with stand-ins of the bias and of the timing capacitors: release, three timing
* ramps, a pd pulse, one more ramp
* What it runs (q/qb/pd from PWL sources with 10 ns edges through 1 kOhm; the restorer's q is not
* simulated, q simply toggles at fixed times, each well after the trip before it):
*   0-2 us: power-down asserted; the operating point is taken there (latch preset vclk high / vclkb low,
*     bias off, both capacitors held at vss by the preset). 2 us: pd released; the stand-in bias current
*     ramps 0 to 22 nA by 4 us (vbp, loaded by 63 unit gates, then settles in 10 to 16 us); the preset
*     node pre falls once rtop is up, and C1 (q = 0) then charges from vss: ramp 1.
*   90 us: q = 1 (C1 discharged, C2 charges from vss: ramp 2). 120 us: q = 0 (C2 discharged, C1
*     charges from vss: ramp 3). Ramp 1 gets 88 us: the preset holds C1 until MNR has emptied pre
*     (tens of us once rtop is up, longest at the slow corner).
*   150-155 us: a pd pulse (bias current off); 155 us: second release, bias current ramping again
*     155-157 us: the latch must come up vclk high / vclkb low (state_mv) and C1 charges to its trip
*     once the preset lets go (ramp 4). End at 250 us.
* Stand-in of the bias (not the gt_bias block): PM2 = 12 unit PMOS diode on vbp fed by 22 nA, with a
* PMOS that pulls vbp to vdd in pd; rtop from a 4-finger MN1-like NMOS diode fed by 12 units from
* vbp (22 nA), pulled to vss in pd; PM1 = 12 unit PMOS from vbp into nref (MN1 in gt_core takes it),
* nref pulled to vss in pd. (So nref sits at V(rtop) here, not near 1 V as in the macro.)
* The charge current: a 15-unit PMOS mirror from vbp (k = 15/12 = 1.25, the default coarse code).
* Stand-in of the timing capacitors (not the gt_tcap block): its kit devices at its sizes, C1 and C2
* (cap_mim_m3_1, 22.35 um square, about 1 pF), the PMOS steering pair in a well on ichg, the NMOS
* discharge switches; on the bench supply, so the block's own supply current is measured alone.
* vclk/vclkb carry a stand-in of the restorer's input (two NMOS gates each, about 5 fF: its lvt input
* gate, its wire estimate and the leg between the blocks).
* Under signoff the extracted gt_core replaces the schematic once the block is drawn.
* Figures (a figure whose measurement finds nothing is not printed, so its check fails):
*   trip1_mv, trip3_mv, trip4_mv (C1), trip2_mv (C2): V(c) when the latch flips (vclk and vclkb cross)
*   trip_err_mv: largest |V(c) at the flip - V(rtop)|; td_us: largest comparator + latch delay, from
*     V(c) crossing V(rtop) to the vclk/vclkb crossing, over the four ramps (it holds the comparator's
*     offset too)
*   swing_mv: smallest high-minus-low swing of vclk and vclkb; vhi_mv: highest level on them
*   dis_us: longest time from a q edge (its 50 % point) to the idle capacitor within 5 mV of vss
*   icore_na: average supply current of gt_core over 92 to 148 us (two ramps, two flips)
*   ipd_na: its supply current in pd (1 to 2 us)
*   first_us: time from the first release to the first flip (the preset's hold plus ramp 1)
*   state_mv: V(vclk) - V(vclkb) 15 us after the second release (must be positive: the preset state)
*   lin_pct: drop of the C1 ramp slope from 25-50 % of V(rtop) to 75-95 % (charge path saturation)
*   ichg_jump_mv: largest rise of V(ichg) within 200 ns of a q edge (steering gap)
*   vichg_mv: V(ichg) when C1 reaches V(rtop) in ramp 3 (what the charge mirror sees at the trip)

vdd  vdd  0 {vdd}
* the block under test gets its own supply, so its current is measured alone
vddc vddc 0 {vdd}

* --- control inputs: PWL with 10 ns edges through 1 kOhm
vpd  pds  0 pwl(0 {vdd} 2u {vdd} 2.01u 0 150u 0 150.01u {vdd} 155u {vdd} 155.01u 0)
rpd  pds  pd 1k
* inverse of pd for the bias stand-in's vbp pull-up
vpdn pdns 0 pwl(0 0 2u 0 2.01u {vdd} 150u {vdd} 150.01u 0 155u 0 155.01u {vdd})
rpdn pdns pdn 1k
vq   qs   0 pwl(0 0 90u 0 90.01u {vdd} 120u {vdd} 120.01u 0)
rq   qs   q 1k
vqb  qbs  0 pwl(0 {vdd} 90u {vdd} 90.01u 0 120u 0 120.01u {vdd})
rqb  qbs  qb 1k

* --- stand-in of the bias (bench only)
ibp  vbp 0 pwl(0 0 2u 0 4u 22n 150u 22n 150.01u 0 155u 0 157u 22n)
xpm2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpup vbp pdn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* rtop's diode is fed by a 12-unit copy of vbp's mirror (22 nA once vbp has settled), so rtop, like
* the real loop's I_R*R, is up only when the mirrors conduct
xprt rtop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr  rtop rtop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdn rtop pd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm1 nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
xndn nref pd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* charge current: 15 units (k = 1.25)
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

* --- stand-in of the restorer's input: two NMOS gates on each latch output (about 5 fF each)
xl1a 0 vclk  0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1b 0 vclk  0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2a 0 vclkb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2b 0 vclkb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(c1) v(c2) v(vclk) v(vclkb) v(rtop) v(nref) v(ichg) i(vddc)
tran 10n 250u 0 20n
let dclk = v(vclk) - v(vclkb)
let dc1 = v(c1) - v(rtop)
let dc2 = v(c2) - v(rtop)
let iddc = -i(vddc)
let ok = 1

* ramp 1: C1 after the first release; ramp 2: C2 (q = 1 from 90 us); ramp 3: C1 (q = 0 from 120 us);
* ramp 4: C1 after the second release (155 us)
let tx1 = -1
let tc1 = -1
let tx2 = -1
let tc2 = -1
let tx3 = -1
let tc3 = -1
let tx4 = -1
let tc4 = -1
meas tran tx1 when dclk=0 fall=1 from=2u to=90u
meas tran tc1 when dc1=0 rise=1 from=2u to=90u
meas tran tx2 when dclk=0 rise=1 from=90.5u to=120u
meas tran tc2 when dc2=0 rise=1 from=90.5u to=120u
meas tran tx3 when dclk=0 fall=1 from=120.5u to=150u
meas tran tc3 when dc1=0 rise=1 from=120.5u to=150u
meas tran tx4 when dclk=0 fall=1 from=157u to=250u
meas tran tc4 when dc1=0 rise=1 from=157u to=250u
* discharges: q edges at 90 us (C1) and 120 us (C2)
let tdis1 = -1
let tdis2 = -1
meas tran tdis1 when v(c1)=5m fall=1 from=90u to=120u
meas tran tdis2 when v(c2)=5m fall=1 from=120u to=150u
if tx1 < 0
  echo "ramp 1: the latch never flipped"
  let ok = 0
end
if tc1 < 0
  echo "ramp 1: V(c1) never reached V(rtop)"
  let ok = 0
end
if tx2 < 0
  echo "ramp 2: the latch never flipped"
  let ok = 0
end
if tc2 < 0
  echo "ramp 2: V(c2) never reached V(rtop)"
  let ok = 0
end
if tx3 < 0
  echo "ramp 3: the latch never flipped"
  let ok = 0
end
if tc3 < 0
  echo "ramp 3: V(c1) never reached V(rtop)"
  let ok = 0
end
if tx4 < 0
  echo "ramp 4: the latch never flipped"
  let ok = 0
end
if tc4 < 0
  echo "ramp 4: V(c1) never reached V(rtop)"
  let ok = 0
end
if tdis1 < 0
  echo "C1 never discharged to 5 mV"
  let ok = 0
end
if tdis2 < 0
  echo "C2 never discharged to 5 mV"
  let ok = 0
end

meas tran ipd avg iddc from=1u to=2u
meas tran icore avg iddc from=92u to=148u
meas tran st170 find dclk at=170u
meas tran ich1 find v(ichg) at=89.9u
meas tran ichmax1 max v(ichg) from=90u to=90.2u
meas tran ich2 find v(ichg) at=119.9u
meas tran ichmax2 max v(ichg) from=120u to=120.2u
meas tran rtx find v(rtop) at=145u
meas tran nrefx find v(nref) at=145u

if ok > 0
  meas tran trip1 find v(c1) at=tx1
  meas tran rt1 find v(rtop) at=tx1
  meas tran trip2 find v(c2) at=tx2
  meas tran rt2 find v(rtop) at=tx2
  meas tran trip3 find v(c1) at=tx3
  meas tran rt3 find v(rtop) at=tx3
  meas tran trip4 find v(c1) at=tx4
  meas tran rt4 find v(rtop) at=tx4
  * latch levels: vclkb high and vclk low during ramp 2 before its flip; the reverse in ramp 3
  let tend2 = tx2 - 1u
  let tend3 = tx3 - 1u
  meas tran vclkb_hi max v(vclkb) from=91u to=tend2
  meas tran vclk_lo max v(vclk) from=91u to=tend2
  meas tran vclk_hi max v(vclk) from=121u to=tend3
  meas tran vclkb_lo max v(vclkb) from=121u to=tend3
  * slope of ramp 3 (C1 from vss): early and late
  let va = 0.25*rt3
  let vb = 0.50*rt3
  let vc = 0.75*rt3
  let vd = 0.95*rt3
  meas tran ta when v(c1)=va rise=1 from=120.5u to=150u
  meas tran tb when v(c1)=vb rise=1 from=120.5u to=150u
  meas tran tcc when v(c1)=vc rise=1 from=120.5u to=150u
  meas tran tdd when v(c1)=vd rise=1 from=120.5u to=150u
  meas tran vich find v(ichg) at=tc3
  let s_early = (vb - va)/(tb - ta)
  let s_late = (vd - vc)/(tdd - tcc)
  let lin_pct = 100*(1 - s_late/s_early)

  let trip1_mv = 1000*trip1
  let trip2_mv = 1000*trip2
  let trip3_mv = 1000*trip3
  let trip4_mv = 1000*trip4
  let e1 = 1000*abs(trip1 - rt1)
  let e2 = 1000*abs(trip2 - rt2)
  let e3 = 1000*abs(trip3 - rt3)
  let e4 = 1000*abs(trip4 - rt4)
  let trip_err_mv = e1
  if e2 > trip_err_mv
    let trip_err_mv = e2
  end
  if e3 > trip_err_mv
    let trip_err_mv = e3
  end
  if e4 > trip_err_mv
    let trip_err_mv = e4
  end
  let d1 = 1e6*(tx1 - tc1)
  let d2 = 1e6*(tx2 - tc2)
  let d3 = 1e6*(tx3 - tc3)
  let d4 = 1e6*(tx4 - tc4)
  let td_us = d1
  if d2 > td_us
    let td_us = d2
  end
  if d3 > td_us
    let td_us = d3
  end
  if d4 > td_us
    let td_us = d4
  end
  let sw1 = vclk_hi - vclk_lo
  let sw2 = vclkb_hi - vclkb_lo
  let swing_mv = 1000*sw1
  if sw2 < sw1
    let swing_mv = 1000*sw2
  end
  let vhi_mv = 1000*vclk_hi
  if vclkb_hi > vclk_hi
    let vhi_mv = 1000*vclkb_hi
  end
  let dis_us = 1e6*(tdis1 - 90.005u)
  if tdis2 - 120.005u > tdis1 - 90.005u
    let dis_us = 1e6*(tdis2 - 120.005u)
  end
  let jump_mv = 1000*(ichmax1 - ich1)
  if ichmax2 - ich2 > ichmax1 - ich1
    let jump_mv = 1000*(ichmax2 - ich2)
  end
  let icore_na = 1e9*icore
  let ipd_na = 1e9*ipd
  let state_mv = 1000*st170
  let first_us = 1e6*(tx1 - 2.005u)
  let rtop_mv = 1000*rtx
  let nref_mv = 1000*nrefx
  let slope = 1e-6*s_early
  echo "info: delay per ramp (us) $&d1 $&d2 $&d3 $&d4; trip minus rtop (mV) $&e1 $&e2 $&e3 $&e4"
  echo "info: vclk hi/lo $&vclk_hi $&vclk_lo, vclkb hi/lo $&vclkb_hi $&vclkb_lo"
  echo "info: rtop $&rtop_mv mV, nref $&nref_mv mV; ramp $&slope V/us"
  echo "trip1_mv = $&trip1_mv"
  echo "trip2_mv = $&trip2_mv"
  echo "trip3_mv = $&trip3_mv"
  echo "trip4_mv = $&trip4_mv"
  echo "trip_err_mv = $&trip_err_mv"
  echo "td_us = $&td_us"
  echo "swing_mv = $&swing_mv"
  echo "vhi_mv = $&vhi_mv"
  echo "dis_us = $&dis_us"
  echo "icore_na = $&icore_na"
  echo "ipd_na = $&ipd_na"
  echo "first_us = $&first_us"
  echo "state_mv = $&state_mv"
  echo "lin_pct = $&lin_pct"
  echo "ichg_jump_mv = $&jump_mv"
  let vichg_mv = 1000*vich
  echo "vichg_mv = $&vichg_mv"
else
  echo "a measurement found nothing: no figures"
end
.endc
.end
