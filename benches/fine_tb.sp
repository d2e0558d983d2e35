fine_tb: gt_fine alone, its resistance at the codes on both sides of every carry
* What it runs: one gt_fine a code (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 126, 127), each with rtop
* held at 0.45 V (about Vgs of MN1 at I_R, what the bias loop holds there) by a source through a 0 V
* ammeter, its code pins at the supply's level or vss through 10 kOhm (the code register's output
* resistance and more: no current flows into a gate at DC), vdd through 10 Ohm. One operating point.
* Figures:
*   r0_mohm, r64_mohm, r127_mohm: R = 0.45 V / I at codes 0, 64 and 127
*   range: R(0) / R(127)
*   step_max_pct, step_min_pct: over the carries c -> c + 1 (c = 0, 1, 3, 7, 15, 31, 63, 126), the step
*     100 * (R(c) - R(c + 1)) / R(c + 1): the frequency's step at that carry (f goes as 1 / R); the largest
*     and the smallest (a smallest step at or under 0 is a code that does not raise f)
Vsup vsrc 0 DC {vdd}
Rsup vsrc vdd 10
Vtop top 0 DC 0.45
.param vhi = {vdd}
* one instance a code: its rtop through an ammeter, its pins from vdd or vss through 10 kOhm
.subckt fcode top vdd vss b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
Vi top rtop DC 0
R0 p0 fine0 10k
R1 p1 fine1 10k
R2 p2 fine2 10k
R3 p3 fine3 10k
R4 p4 fine4 10k
R5 p5 fine5 10k
R6 p6 fine6 10k
Vp0 p0 vss DC {b0*vhi}
Vp1 p1 vss DC {b1*vhi}
Vp2 p2 vss DC {b2*vhi}
Vp3 p3 vss DC {b3*vhi}
Vp4 p4 vss DC {b4*vhi}
Vp5 p5 vss DC {b5*vhi}
Vp6 p6 vss DC {b6*vhi}
Xf rtop vss vdd fine0 fine1 fine2 fine3 fine4 fine5 fine6 gt_fine
.ends fcode
X0 top vdd 0 fcode b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
X1 top vdd 0 fcode b0=1 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
X2 top vdd 0 fcode b0=0 b1=1 b2=0 b3=0 b4=0 b5=0 b6=0
X3 top vdd 0 fcode b0=1 b1=1 b2=0 b3=0 b4=0 b5=0 b6=0
X4 top vdd 0 fcode b0=0 b1=0 b2=1 b3=0 b4=0 b5=0 b6=0
X7 top vdd 0 fcode b0=1 b1=1 b2=1 b3=0 b4=0 b5=0 b6=0
X8 top vdd 0 fcode b0=0 b1=0 b2=0 b3=1 b4=0 b5=0 b6=0
X15 top vdd 0 fcode b0=1 b1=1 b2=1 b3=1 b4=0 b5=0 b6=0
X16 top vdd 0 fcode b0=0 b1=0 b2=0 b3=0 b4=1 b5=0 b6=0
X31 top vdd 0 fcode b0=1 b1=1 b2=1 b3=1 b4=1 b5=0 b6=0
X32 top vdd 0 fcode b0=0 b1=0 b2=0 b3=0 b4=0 b5=1 b6=0
X63 top vdd 0 fcode b0=1 b1=1 b2=1 b3=1 b4=1 b5=1 b6=0
X64 top vdd 0 fcode b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=1
X126 top vdd 0 fcode b0=0 b1=1 b2=1 b3=1 b4=1 b5=1 b6=1
X127 top vdd 0 fcode b0=1 b1=1 b2=1 b3=1 b4=1 b5=1 b6=1

.control
set num_threads=1
op
let ok = 1
let ii = vector(15)
let ii[0] = i(v.x0.vi)
let ii[1] = i(v.x1.vi)
let ii[2] = i(v.x2.vi)
let ii[3] = i(v.x3.vi)
let ii[4] = i(v.x4.vi)
let ii[5] = i(v.x7.vi)
let ii[6] = i(v.x8.vi)
let ii[7] = i(v.x15.vi)
let ii[8] = i(v.x16.vi)
let ii[9] = i(v.x31.vi)
let ii[10] = i(v.x32.vi)
let ii[11] = i(v.x63.vi)
let ii[12] = i(v.x64.vi)
let ii[13] = i(v.x126.vi)
let ii[14] = i(v.x127.vi)
if minimum(ii) <= 0
  echo "error: no current into rtop at some code"
  let ok = 0
end
if ok > 0
  let r0 = 0.45/i(v.x0.vi)
  let r64 = 0.45/i(v.x64.vi)
  let r127 = 0.45/i(v.x127.vi)
  let s0 = 100*(i(v.x1.vi)/i(v.x0.vi) - 1)
  let s1 = 100*(i(v.x2.vi)/i(v.x1.vi) - 1)
  let s3 = 100*(i(v.x4.vi)/i(v.x3.vi) - 1)
  let s7 = 100*(i(v.x8.vi)/i(v.x7.vi) - 1)
  let s15 = 100*(i(v.x16.vi)/i(v.x15.vi) - 1)
  let s31 = 100*(i(v.x32.vi)/i(v.x31.vi) - 1)
  let s63 = 100*(i(v.x64.vi)/i(v.x63.vi) - 1)
  let s126 = 100*(i(v.x127.vi)/i(v.x126.vi) - 1)
  let steps = vector(8)
  let steps[0] = s0
  let steps[1] = s1
  let steps[2] = s3
  let steps[3] = s7
  let steps[4] = s15
  let steps[5] = s31
  let steps[6] = s63
  let steps[7] = s126
  let step_max_pct = maximum(steps)
  let step_min_pct = minimum(steps)
  let r0_mohm = 1e-6*r0
  let r64_mohm = 1e-6*r64
  let r127_mohm = 1e-6*r127
  let range = r0/r127
  echo "info: steps (%) at carries 0, 1, 3, 7, 15, 31, 63, 126: $&s0 $&s1 $&s3 $&s7 $&s15 $&s31 $&s63 $&s126"
  echo "r0_mohm = $&r0_mohm"
  echo "r64_mohm = $&r64_mohm"
  echo "r127_mohm = $&r127_mohm"
  echo "range = $&range"
  echo "step_max_pct = $&step_max_pct"
  echo "step_min_pct = $&step_min_pct"
else
  echo "a measurement found nothing: no figures"
end
.endc
.end
