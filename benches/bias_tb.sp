* bias_tb: gt_bias alone (its extracted layout under signoff/gt_bias.toml): start time after pd release,
* first and second release, with its loads as kit devices
* What it runs: the supply ramps 0 to vdd in 10 us with pd asserted (power-on); (1) pd release at 30 us;
* (2) a pd pulse from 100 to 120 us, second release at 120 us; end at 180 us. The macro's version (gt_fine
* and gt_core blocks, a third and a fourth event on supply ramps) is benches/bias.sp.
* Loads, the next stages as kit devices at their sizes (bench only, not the blocks):
*   MN1 (gt_core): four nfet w=2 l=2 fingers as separate instances, gate on R's top, drain on nref
*   R (gt_fine) at the default code 64 (fine6 shorts segment 6): R_fix as its eight res_high_po w=0.35
*     l=2039.35 segments, segments 5 to 0 as one res_high_po of the same total (their five extra heads of
*     718 Ohm and 0.247 um each added to its length: l=2167.59), bodies to vss; about 18.5 MOhm at tt
*   vbp: the mirrors that vbp feeds in the macro (comparator references 24, coarse bank 26, restorer 12),
*     62 unit PMOS w=0.5 l=4, drains at vss so that they carry their currents
* I_R is the current of a 0 V sense source between gt_bias's rtop port (MN2's source) and the node that
* joins R's top and MN1's gate. Supply through 10 Ohm, pd through 10 kOhm with 10 ns edges.
* Figures (printed only when both currents are up and settled; else the run is void or the start figure is
* the window's length, a lower bound that fails the row):
*   start1_us, start2_us: from the release to the last rising crossing of 90 % of the final current in
*     the window (or, if the current then overshoots past 110 %, its last falling crossing of 110 %)
*   start_us: the larger; i_na: final I_R after release 1; pd_na: supply current in pd (110 to 119 us)
Vsup vsrc 0 PWL(0 0 10u {vdd})
Rsup vsrc vdd 10
Vpd vpsrc 0 PWL(0 0 10u {vdd} 30u {vdd} 30.01u 0 100u 0 100.01u {vdd} 120u {vdd} 120.01u 0)
Rpd vpsrc pd 10k
Xbias vdd 0 pd rtopb nref vbp gt_bias
Vir rtopb rtop 0
* MN1: gt_core's four fingers
XMN1_0 nref rtop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1_1 nref rtop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1_2 nref rtop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1_3 nref rtop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R at the default code
XR0 rtop r1 0 sky130_fd_pr__res_high_po w=0.35 l=2039.35
XR1 r1 r2 0 sky130_fd_pr__res_high_po w=0.35 l=2039.35
XR2 r2 r3 0 sky130_fd_pr__res_high_po w=0.35 l=2039.35
XR3 r3 r4 0 sky130_fd_pr__res_high_po w=0.35 l=2039.35
XR4 r4 r5 0 sky130_fd_pr__res_high_po w=0.35 l=2039.35
XR5 r5 r6 0 sky130_fd_pr__res_high_po w=0.35 l=2039.35
XR6 r6 r7 0 sky130_fd_pr__res_high_po w=0.35 l=2039.35
XR7 r7 r8 0 sky130_fd_pr__res_high_po w=0.35 l=2039.35
XR8 r8 0 0 sky130_fd_pr__res_high_po w=0.35 l=2167.59
* vbp load: 62 unit PMOS (a load only: one instance with m, no mismatch run here)
XMld 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=62 ad=0.145 as=0.145 pd=1.58 ps=1.58
.control
save i(vir) i(vsup) v(nref) v(vbp) v(rtop)
tran 20n 180u 0 100n
meas tran if1 find i(vir) at=99u
meas tran if1e find i(vir) at=89u
meas tran if2 find i(vir) at=179u
meas tran if2e find i(vir) at=169u
meas tran ipd avg i(vsup) from=110u to=119u
let s1 = -1
if if1 >= 5n
  let th1 = 0.9*if1
  meas tran tx1 when i(vir)=$&th1 rise=last from=30u to=99u
  let tu1 = 1.1*if1
  meas tran mx1 max i(vir) from=$&tx1 to=99u
  let te1 = tx1
  if mx1 > tu1
    meas tran ty1 when i(vir)=$&tu1 fall=last from=$&tx1 to=99u
    let te1 = ty1
  end
  let s1 = (te1 - 30u)*1e6
end
let s2 = -1
if if2 >= 5n
  let th2 = 0.9*if2
  meas tran tx2 when i(vir)=$&th2 rise=last from=120u to=179u
  let tu2 = 1.1*if2
  meas tran mx2 max i(vir) from=$&tx2 to=179u
  let te2 = tx2
  if mx2 > tu2
    meas tran ty2 when i(vir)=$&tu2 fall=last from=$&tx2 to=179u
    let te2 = ty2
  end
  let s2 = (te2 - 120u)*1e6
end
* a loop that never starts (final current under 5 nA) has no start time: its figure is then its window's
* length, a lower bound that fails the row; a current still moving by more than 1 % over the last 10 us
* voids the figures
let ok = 1
if if1 < 5n
  echo "release 1: no start within its 69 us window; start1_us is the window's length, a lower bound"
  let s1 = 69
else
  if abs(if1 - if1e) > 0.01*abs(if1)
    echo "error: release 1 current not settled"
    let ok = 0
  end
end
if if2 < 5n
  echo "release 2: no start within its 59 us window; start2_us is the window's length, a lower bound"
  let s2 = 59
else
  if abs(if2 - if2e) > 0.01*abs(if2)
    echo "error: release 2 current not settled"
    let ok = 0
  end
end
if ok > 0
  let smax = s1
  if s2 > smax
    let smax = s2
  end
  let ina = if1*1e9
  let pdna = ipd*(-1e9)
  echo "start1_us = $&s1"
  echo "start2_us = $&s2"
  echo "start_us = $&smax"
  echo "i_na = $&ina"
  echo "pd_na = $&pdna"
end
.endc
.end
