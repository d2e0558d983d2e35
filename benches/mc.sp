Gartick mismatch sample: pd release at code (0,0), then code (15,127) stepped on the pins
* One transient a sample (signoff draws the sample's mismatch). Figures (benches/figures.py mc): started
* (1 if clk runs rail to rail, else 0 and no frequency); glitches, the runts and glitch periods of clk
* from pd release to the end (gartick.measure.glitches); f_lo_khz at (0,0) from the whole periods after
* the first one (it ends about one period after pd release) up to the step at 290 us: three of them
* down to 14 kHz; f_hi_khz at (15,127) from the whole periods from 20 us after the step to the end
* (425 us: three whole periods down to 35 kHz). A window with a runt or a glitch period fails the sample.
.include $ROOT/spice/gartick.spice
.include $ROOT/benches/lib/drive.spice

Vsup vs 0 {vdd}
Rsup vs vdd 10
Xpd pd vdd 0 gt_pin v0=1 v1=0 t1=2u
Xcode c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 vdd 0 gt_code ca=0 fa=0 cb=15 fb=127 t1=290u
Xdut vdd 0 pd c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 clk gartick
Xload clk vdd 0 gt_clkload

.control
save v(clk) v(vdd) v(c0)
tran 20n 425u
wrdata mc.txt v(clk) v(vdd) v(c0)
.endc
.end
