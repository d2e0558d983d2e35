Gartick supply sensitivity: the macro at 1.6, 1.8 and 2.0 V, default code, the corner's process and temperature
* Three transients of one macro, one a supply (alterparam vdd: the supply and the pin drivers follow it;
* a deck with three macros in one transient cost several times three transients, every macro's edges
* setting the time step of all). Figure (benches/figures.py supply): sens_pct_per_v = the largest frequency
* change per volt between adjacent supplies, in percent of the frequency at 1.8 V; f from the end of the
* first whole period to the end (three periods at 24 kHz).
.include $ROOT/benches/lib/drive.spice

Vsup vs 0 {vdd}
Rsup vs vdd 10
Xpd pd vdd 0 gt_pin v0=1 v1=0 t1=2u
Xcode c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 vdd 0 gt_code ca={coarse_def} fa={fine_def} cb={coarse_def} fb={fine_def}
Xdut vdd 0 pd c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 clk gartick
Xload clk vdd 0 gt_clkload

.control
save v(clk) v(vdd)
alterparam vdd = 1.6
reset
tran 20n 210u
wrdata supply16.txt v(clk) v(vdd)
alterparam vdd = 1.8
reset
tran 20n 210u
wrdata supply18.txt v(clk) v(vdd)
alterparam vdd = 2.0
reset
tran 20n 210u
wrdata supply20.txt v(clk) v(vdd)
.endc
.end
