Gartick supply sensitivity: three macros at 1.6, 1.8 and 2.0 V, default code, the corner's process and temperature
* Figure (benches/figures.py supply): sens_pct_per_v = the largest frequency change per volt between adjacent
* supplies, in percent of the frequency at 1.8 V; f after 120 us, mean of the whole periods.
.include $ROOT/spice/gartick.spice
.include $ROOT/benches/lib/drive.spice

Vs1 vs1 0 1.6
Rs1 vs1 vdd1 10
Xpd1 pd1 vdd1 0 gt_pin v0=1 v1=0 t1=2u
Xcode1 c0x c1x c2x c3x f0x f1x f2x f3x f4x f5x f6x vdd1 0 gt_code ca={coarse_def} fa={fine_def} cb={coarse_def} fb={fine_def}
Xdut1 vdd1 0 pd1 c0x c1x c2x c3x f0x f1x f2x f3x f4x f5x f6x clk1 gartick
Xload1 clk1 vdd1 0 gt_clkload

Vs2 vs2 0 1.8
Rs2 vs2 vdd2 10
Xpd2 pd2 vdd2 0 gt_pin v0=1 v1=0 t1=2u
Xcode2 c0y c1y c2y c3y f0y f1y f2y f3y f4y f5y f6y vdd2 0 gt_code ca={coarse_def} fa={fine_def} cb={coarse_def} fb={fine_def}
Xdut2 vdd2 0 pd2 c0y c1y c2y c3y f0y f1y f2y f3y f4y f5y f6y clk2 gartick
Xload2 clk2 vdd2 0 gt_clkload

Vs3 vs3 0 2.0
Rs3 vs3 vdd3 10
Xpd3 pd3 vdd3 0 gt_pin v0=1 v1=0 t1=2u
Xcode3 c0z c1z c2z c3z f0z f1z f2z f3z f4z f5z f6z vdd3 0 gt_code ca={coarse_def} fa={fine_def} cb={coarse_def} fb={fine_def}
Xdut3 vdd3 0 pd3 c0z c1z c2z c3z f0z f1z f2z f3z f4z f5z f6z clk3 gartick
Xload3 clk3 vdd3 0 gt_clkload

.control
save v(clk1) v(vdd1) v(clk2) v(vdd2) v(clk3) v(vdd3)
tran 20n 320u
wrdata supply.txt v(clk1) v(vdd1) v(clk2) v(vdd2) v(clk3) v(vdd3)
.endc
.end
