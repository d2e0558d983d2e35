* Bench drivers for the macro's digital pins, and the default code.
* Each pin is driven as the chip's always-on logic drives it: a CMOS gate of the kit powered from the
* macro's own vdd (so a pin at 1 follows a supply ramp), its input set by a PWL through 1 kOhm with 10 ns
* edges. The logic value is v0 before t1 and v1 after it.

* The default code: the code nearest 31.25 kHz at the typical corner (the reset value of the code register).
.param coarse_def=4 fine_def=94

.subckt gt_pin out vdd vss params: v0=0 v1=0 t1=1
* the PWL drives the gate's input with the inverse of the logic value
Vin in vss PWL(0 {(1-v0)*vdd} {t1} {(1-v0)*vdd} {t1+10n} {(1-v1)*vdd})
Rin in g 1k
* output stage: a minimum-size always-on logic gate (about 8 kOhm up, 5 kOhm down at 1.8 V)
XP out g vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN out g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* estimated route from the always-on logic to the macro pin
Cw out vss 5f
.ends gt_pin

* The 11 code pins: code (ca, fa) before t1 and (cb, fb) after it. Bit i of a code is
* floor(code/2^i) - 2*floor(code/2^(i+1)). skew delays the fine bits by a few ns each, one after another,
* as unequal routes do (fine bit i changes at t1 + i*skew).
.subckt gt_code c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 vdd vss params: ca=4 fa=64 cb=4 fb=64 t1=1 skew=0
Xc0 c0 vdd vss gt_pin v0={floor(ca/1)-2*floor(ca/2)} v1={floor(cb/1)-2*floor(cb/2)} t1={t1}
Xc1 c1 vdd vss gt_pin v0={floor(ca/2)-2*floor(ca/4)} v1={floor(cb/2)-2*floor(cb/4)} t1={t1}
Xc2 c2 vdd vss gt_pin v0={floor(ca/4)-2*floor(ca/8)} v1={floor(cb/4)-2*floor(cb/8)} t1={t1}
Xc3 c3 vdd vss gt_pin v0={floor(ca/8)-2*floor(ca/16)} v1={floor(cb/8)-2*floor(cb/16)} t1={t1}
Xf0 f0 vdd vss gt_pin v0={floor(fa/1)-2*floor(fa/2)} v1={floor(fb/1)-2*floor(fb/2)} t1={t1}
Xf1 f1 vdd vss gt_pin v0={floor(fa/2)-2*floor(fa/4)} v1={floor(fb/2)-2*floor(fb/4)} t1={t1+1*skew}
Xf2 f2 vdd vss gt_pin v0={floor(fa/4)-2*floor(fa/8)} v1={floor(fb/4)-2*floor(fb/8)} t1={t1+2*skew}
Xf3 f3 vdd vss gt_pin v0={floor(fa/8)-2*floor(fa/16)} v1={floor(fb/8)-2*floor(fb/16)} t1={t1+3*skew}
Xf4 f4 vdd vss gt_pin v0={floor(fa/16)-2*floor(fa/32)} v1={floor(fb/16)-2*floor(fb/32)} t1={t1+4*skew}
Xf5 f5 vdd vss gt_pin v0={floor(fa/32)-2*floor(fa/64)} v1={floor(fb/32)-2*floor(fb/64)} t1={t1+5*skew}
Xf6 f6 vdd vss gt_pin v0={floor(fa/64)-2*floor(fa/128)} v1={floor(fb/64)-2*floor(fb/128)} t1={t1+6*skew}
.ends gt_code

* The off-macro load on clk: the route to the calibration logic (estimate) and its synchroniser's input,
* a minimum CMOS gate of the kit.
.subckt gt_clkload clk vdd vss
Cw clk vss 15f
XP y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN y clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cy y vss 2f
.ends gt_clkload

* A pin driven from a bench's digital stand-in (XSPICE, the step and mc benches): the always-on logic's
* output gate, as in gt_pin, its input g0 from a dac_bridge (10 ns edges) through 1 kOhm.
.subckt gt_dpin out g0 vdd vss
Rin g0 g 1k
XP out g vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN out g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw out vss 5f
.ends gt_dpin
