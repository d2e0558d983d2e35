Gartick code steps in mid-run: the first and second period after a step, on the pins
* Two independent macros in one transient, each released from pd at 2 us:
*  A: the largest coarse decision at fine 0: code (0,0) -> (8,0)
*  B: the fine carry at the default coarse code: (4,63) -> (4,64), fine bit i changing i*3 ns after bit 0
* As the calibration logic does, each code changes just after a rising edge of clk: a first pass runs to
* 130 us and finds each macro's last rising edge; the step is set 0.3 us after it, and the whole transient
* runs again. Figures (benches/figures.py step): err1_counts and err2_counts, the count errors of the first
* and second whole periods after the step against the settled period at the new code (the worse of A and B,
* as magnitudes; each signed under its own name).
.include $ROOT/spice/gartick.spice
.include $ROOT/benches/lib/drive.spice
.param tsa=131u tsb=131u

Vsup vs 0 {vdd}
Rsup vs vdd 10
Xpd pd vdd 0 gt_pin v0=1 v1=0 t1=2u
XcodeA c0a c1a c2a c3a f0a f1a f2a f3a f4a f5a f6a vdd 0 gt_code ca=0 fa=0 cb=8 fb=0 t1={tsa}
XdutA vdd 0 pd c0a c1a c2a c3a f0a f1a f2a f3a f4a f5a f6a clka gartick
XloadA clka vdd 0 gt_clkload
XcodeB c0b c1b c2b c3b f0b f1b f2b f3b f4b f5b f6b vdd 0 gt_code ca=4 fa=63 cb=4 fb=64 t1={tsb} skew=3n
XdutB vdd 0 pd c0b c1b c2b c3b f0b f1b f2b f3b f4b f5b f6b clkb gartick
XloadB clkb vdd 0 gt_clkload

.control
save v(clka) v(clkb) v(vdd) v(c3a) v(f6b)
tran 20n 130u
let half = 0.5*maximum(v(vdd))
meas tran lastrise_a WHEN v(clka)=$&half RISE=LAST
meas tran lastrise_b WHEN v(clkb)=$&half RISE=LAST
let ta = lastrise_a + 0.3u
let tb = lastrise_b + 0.3u
alterparam tsa = $&ta
alterparam tsb = $&tb
reset
tran 20n 400u
wrdata step_coarse.txt v(clka) v(vdd) v(c3a)
wrdata step_fine.txt v(clkb) v(vdd) v(f6b)
.endc
.end
