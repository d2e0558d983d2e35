Gartick drift: the macro at 0, 27 and 70 C, default code, the corner's process and supply
* Three transients, one a temperature. Figure (benches/figures.py drift): max_pct = the largest change of
* frequency from 27 C to 0 C or 70 C, in percent; f from the end of the first whole period to the end
* (three periods at 24 kHz).
.include $ROOT/benches/lib/drive.spice

Vsup vs 0 {vdd}
Rsup vs vdd 10
Xpd pd vdd 0 gt_pin v0=1 v1=0 t1=2u
Xcode c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 vdd 0 gt_code ca={coarse_def} fa={fine_def} cb={coarse_def} fb={fine_def}
Xdut vdd 0 pd c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 clk gartick
Xload clk vdd 0 gt_clkload

.control
save v(clk) v(vdd)
option temp=0
tran 20n 210u
wrdata drift0.txt v(clk) v(vdd)
option temp=27
tran 20n 210u
wrdata drift27.txt v(clk) v(vdd)
option temp=70
tran 20n 210u
wrdata drift70.txt v(clk) v(vdd)
.endc
.end
