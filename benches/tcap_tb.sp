tcap_tb: gt_tcap alone, the charge time of C1 and C2 from 0 to the comparator's trip
* What it runs:
*   The charge current: a bench current of 22 nA (I_R at tt) into a 12-unit PMOS diode of the bias
*   mirror's unit (w=0.5 l=4), copied by 15 units into ichg: k*I_R = 27.5 nA at the default coarse code
*   (k = 15/12), from a real PMOS mirror output as gt_coarse gives it.
*   q, qb: each from a kit CMOS inverter sized like gt_restore's output NOR (pull-up w=0.84 l=0.35,
*   pull-down w=0.42 l=0.15), its input set by a PWL through 1 kOhm with 10 ns edges. The falling output
*   goes first and the rising one 5 ns later: the restorer's both-low interval (make before break).
*   Loads: each timing node carries gt_core's devices on it, through a 0 V sense source: the four sense
*   fingers MN4/MN9 (w=2 l=2, drains at vss here) and the preset switch MRC1/MRC2 (w=0.42 l=1), whose
*   gate pre comes from a kit inverter as q does.
*   The start is the macro's own: 0-2 us pre high holds both capacitors at vss with q = 0, so the
*   charge current already flows through MS1 and MRC1 and ichg sits at its working voltage; 2 us: pre
*   falls and C1 charges from vss (a first ramp, not measured); 21.5 us: C2 charges from vss (measured);
*   41 us: C1 charges from vss (measured). Each measured ramp follows a 19.5 us ramp of the other
*   capacitor from vss, as in the oscillator, where the idle capacitor is the one that has just ramped.
*   19.5 us exceeds the slow corner's charge time (about 17.9 us) with room, and leaves the idle
*   capacitor at 0.45 to 0.57 V (slow to fast) when the switches change, near the 0.42 V or so that it
*   holds in the macro (trip plus the comparator's delay): in the both-low interval the idle capacitor
*   shares a little charge with the new one through the two steering switches, as in the macro.
*   An .ac run of a bare kit MIM of the same size (w = l = 22.35) gives C_mim at the corner.
* Figures:
*   t1_us, t2_us: from the falling edge of q (C1) or qb (C2), at vdd/2, to V(c) = 0.41 V (the trip
*     voltage of gt_core's comparator at tt: Vgs of MN1 at I_R)
*   mismatch_pct: |t1 - t2| over their mean
*   cmim_ff: the bare MIM's capacitance at the corner
*   ex1_pct, ex2_pct: each node's charge time over the time that the bare MIM would take at the same
*     current, less 1: 100 * (Q_i / (C_mim * 0.41 V) - 1), Q_i the charge that ichg delivers into the
*     block during the ramp less what the load takes. It is what the block adds to its MIM: switch
*     junctions and overlaps, wiring, the charge that ichg's node and q's edge move.
*   excess_pct: the larger of ex1_pct and ex2_pct (the row)

vdd vdd 0 {vdd}

* --- charge current: 22 nA into the 12-unit diode, 15 units out (k = 1.25)
iref vbp 0 22n
xpref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpchg ichs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
vsch ichs ichg 0

* --- q, qb, pre drivers: a PWL through 1 kOhm into a kit inverter (the PWL is the inverse of the output)
vqi qis 0 pwl(0 {vdd} 21.505u {vdd} 21.515u 0 41u 0 41.01u {vdd})
rqi qis qi 1k
xqp q qi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqn q qi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vbi bis 0 pwl(0 0 21.5u 0 21.51u {vdd} 41.005u {vdd} 41.015u 0)
rbi bis bi 1k
xbp qb bi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn qb bi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vpi pis 0 pwl(0 0 2u 0 2.01u {vdd})
rpi pis pi 1k
xpp pre pi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn pre pi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- block under test
xdut vdd 0 ichg q qb c1 c2 gt_tcap

* --- loads: gt_core's devices on each timing node, through 0 V sense sources
vsl1 c1 l1 0
xl1a 0 l1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1b 0 l1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1c 0 l1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1d 0 l1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1r l1 pre 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
vsl2 c2 l2 0
xl2a 0 l2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2b 0 l2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2c 0 l2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2d 0 l2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2r l2 pre 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* --- the bare kit MIM, for its capacitance at the corner (.ac at 100 kHz)
vcm cm 0 dc 0 ac 1
xcm cm 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35

.control
set num_threads=1
save v(vdd) v(c1) v(c2) v(q) v(qb) v(ichg) i(vsch) i(vsl1) i(vsl2) i(vcm)
* the bare MIM first (its value is kept in a variable: each analysis has its own vectors)
ac lin 1 100k 100k
let cm = abs(imag(i(vcm)))/(2*pi*100e3)
set cmimv = "$&cm"
tran 5n 61u 0 20n
let hv = 0.5*v(vdd)[0]
let vt = 0.41
* charge into the block: the current from ichs into ichg, less what each load takes
let ich = i(vsch)
let il1 = i(vsl1)
let il2 = i(vsl2)
let ok = 1
let te2 = -1
let tc2 = -1
let te1 = -1
let tc1 = -1
meas tran te2 when v(qb)=hv fall=1 from=21u to=22u
meas tran tc2 when v(c2)=vt rise=1 from=21.5u to=41u
meas tran te1 when v(q)=hv fall=1 from=40.5u to=41.5u
meas tran tc1 when v(c1)=vt rise=1 from=41u to=61u
if te2 < 0
  echo "error: no falling edge of qb at 21.5 us"
  let ok = 0
end
if tc2 < 0
  echo "error: C2 never reached the trip voltage"
  let ok = 0
end
if te1 < 0
  echo "error: no falling edge of q at 41 us"
  let ok = 0
end
if tc1 < 0
  echo "error: C1 never reached the trip voltage"
  let ok = 0
end
if ok > 0
  meas tran qch2 integ ich from=te2 to=tc2
  meas tran ql2 integ il2 from=te2 to=tc2
  meas tran qch1 integ ich from=te1 to=tc1
  meas tran ql1 integ il1 from=te1 to=tc1
  meas tran v20 find v(c2) at=te2
  meas tran v10 find v(c1) at=te1
  let cmim = $cmimv
  let t1_us = 1e6*(tc1 - te1)
  let t2_us = 1e6*(tc2 - te2)
  let mismatch_pct = 100*abs(t1_us - t2_us)/(0.5*(t1_us + t2_us))
  let cmim_ff = 1e15*cmim
  let ex1_pct = 100*((qch1 - ql1)/(cmim*vt) - 1)
  let ex2_pct = 100*((qch2 - ql2)/(cmim*vt) - 1)
  let excess_pct = ex1_pct
  if ex2_pct > excess_pct
    let excess_pct = ex2_pct
  end
  let i1_na = 1e9*qch1/(tc1 - te1)
  let i2_na = 1e9*qch2/(tc2 - te2)
  let lf1 = 1e15*ql1
  let lf2 = 1e15*ql2
  echo "info: start V(c1) $&v10, V(c2) $&v20; mean charge current $&i1_na, $&i2_na nA; load charge $&lf1, $&lf2 fC"
  echo "t1_us = $&t1_us"
  echo "t2_us = $&t2_us"
  echo "mismatch_pct = $&mismatch_pct"
  echo "cmim_ff = $&cmim_ff"
  echo "ex1_pct = $&ex1_pct"
  echo "ex2_pct = $&ex2_pct"
  echo "excess_pct = $&excess_pct"
else
  echo "a measurement found nothing: no figures"
end
.endc
.end
