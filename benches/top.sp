Gartick top: the whole macro from power-down release at its default code
* Figures (benches/figures.py top): f_khz, count_err = abs(32 MHz / f - 1024), duty_pct; f is the mean over
* the whole periods of clk from the end of the first one (pd released at 2 us; the bias has settled by then)
* to the end: five of them at 31 kHz.
.include $ROOT/benches/lib/drive.spice

* supply: the chip's rail through 10 Ohm of grid; the macro's current is sensed by Vimac
Vsup vs 0 {vdd}
Rsup vs vdd 10
Vimac vdd vddm 0
* pins from the always-on logic
Xpd pd vdd 0 gt_pin v0=1 v1=0 t1=2u
Xcode c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 vdd 0 gt_code ca={coarse_def} fa={fine_def} cb={coarse_def} fb={fine_def}
Xdut vddm 0 pd c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 clk gartick
Xload clk vdd 0 gt_clkload

.control
save v(clk) v(vddm)
tran 20n 205u
wrdata clk.txt v(clk) v(vddm)
.endc
.end
