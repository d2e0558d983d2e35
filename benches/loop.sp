* loop: return ratio of the self-biased current source's loop (gt_bias + gt_fine + gt_core's MN1), Tian's
* method in Middlebrook's two-injection form: T = (Tv*Ti - 1)/(Tv + Ti + 2)
* Break: rtop, between gt_bias's rtop port (node a: MN2's source, the loop's driving point) and the node that
* joins gt_fine's top and MN1's gate (node b). Every loop of the source passes there: the negative one
* (b -> MN1 -> nref -> MN2 -> a) and the positive one (b -> R's current -> MN2 -> PM2 -> vbp -> PM1 -> nref
* -> MN2 -> a). The probe (Vz in series, Iz into b) sits in the bench, not in a block, and carries no DC.
* The operating point is the transient's: a transient from pd asserted (release at 20 us, 100 us long) runs
* first; its final node voltages are compared with the .op that the .ac uses (a nodeset guides the .op to
* the non-zero state), and the figures are printed only if every node agrees within 5 mV.
Vsup vsrc 0 DC {vdd}
Rsup vsrc vdd 10
* pd: asserted at t = 0 in the transient (PWL), released at 20 us with a 10 ns edge; DC (the .op) is low
Vpd vpsrc 0 DC 0 PWL(0 {vdd} 20u {vdd} 20.01u 0)
Rpd vpsrc pd 10k
Xbias vdd 0 pd a nref vbp gt_bias
Vz b a DC 0 AC 1
Iz 0 b DC 0 AC 0
Xfine b 0 vdd f0 f1 f2 f3 f4 f5 f6 gt_fine
Xcore vdd 0 pd vbp b nref c1 c2 vclk vclkb gt_core
Rc1 c1 0 10k
Rc2 c2 0 10k
* default fine code 64 through 10 kOhm
Rf6 f6 vdd 10k
Rf0 f0 0 10k
Rf1 f1 0 10k
Rf2 f2 0 10k
Rf3 f3 0 10k
Rf4 f4 0 10k
Rf5 f5 0 10k
* vbp load: stand-in of the mirrors vbp feeds (comparator references 24, coarse bank 26, restorer 12),
* 62 unit PMOS, drains held low at vss
XMld0 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld1 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld2 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld3 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld4 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld5 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld6 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld7 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld8 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld9 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld10 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld11 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld12 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld13 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld14 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld15 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld16 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld17 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld18 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld19 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld20 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld21 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld22 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld23 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld24 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld25 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld26 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld27 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld28 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld29 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld30 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld31 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld32 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld33 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld34 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld35 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld36 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld37 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld38 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld39 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld40 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld41 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld42 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld43 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld44 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld45 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld46 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld47 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld48 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld49 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld50 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld51 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld52 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld53 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld54 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld55 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld56 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld57 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld58 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld59 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld60 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMld61 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
.nodeset v(nref)=0.9 v(vbp)=1.1 v(a)=0.4 v(b)=0.4
.option method=gear
.control
save v(nref) v(vbp) v(a) v(b) v(xbias.kick) i(vz)
tran 20n 100u 0 100n
meas tran tnref find v(nref) at=100u
meas tran tvbp find v(vbp) at=100u
meas tran trtop find v(b) at=100u
meas tran tkick find v(xbias.kick) at=100u
op
let dnref = abs(v(nref) - tran1.tnref)
let dvbp = abs(v(vbp) - tran1.tvbp)
let drtop = abs(v(b) - tran1.trtop)
let dkick = abs(v(xbias.kick) - tran1.tkick)
let dmax = dnref
if dvbp > dmax
  let dmax = dvbp
end
if drtop > dmax
  let dmax = drtop
end
if dkick > dmax
  let dmax = dkick
end
let opmv = dmax*1000
echo "op_vs_tran_mv = $&opmv"
* run 1: voltage injection
ac dec 20 1 100meg
let tv = -v(a)/v(b)
* run 2: current injection
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 20 1 100meg
* i(vz) is the part of Iz that flows from b through Vz into a, the return side
let ti = i(vz)/(1 - i(vz))
let tt = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(tt)
let tph = 180/pi*cph(tt)
meas ac t0 find tmag at=1
meas ac ugf when tmag=1 fall=1
meas ac phu find tph at=$&ugf
* the margin: the distance of the phase at |T| = 1 from -180 degrees, taken into (-180, 180] (the
* source's return ratio is negative at DC, its phase starts at -180 or 180)
let pm = 180 + phu
while pm > 180
  let pm = pm - 360
end
while pm <= -180
  let pm = pm + 360
end
let ugfk = ugf/1000
let t0db = 20*log10(t0)
if op1.dmax < 5m
  echo "pm_deg = $&pm"
  echo "ugf_khz = $&ugfk"
  echo "t0_db = $&t0db"
else
  echo "error: the .op differs from the transient's final state by $&op1.opmv mV"
end
.endc
.end
