Gartick bottom of the reach: the whole macro from pd release at its lowest code (0,0)
* For the reach at a crossing of passives against transistors (signoff/crossing_reach.toml), where only the
* bottom of the reach is at risk (the fastest part: ss devices with R and C low, 2.0 V, 0 C; its top,
* code (15,127), lies near 75 kHz there). Figures (benches/figures.py reach): started (1 if clk runs rail
* to rail, else 0 and no frequency), glitches (runts and glitch periods from pd release on), f_lo_khz from
* the end of the first whole period to the end (200 us: three whole periods down to 22 kHz).
.include $ROOT/benches/lib/drive.spice
* Maximum time step 50 ns: 10 samples at this crossing gave a mean plus three sigma of 29.912 kHz against
* 29.914 at 20 ns (2026-12-24), against the row's 31.25 kHz; at 20 ns the bench cost about 40 % more.

Vsup vs 0 {vdd}
Rsup vs vdd 10
Xpd pd vdd 0 gt_pin v0=1 v1=0 t1=2u
Xcode c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 vdd 0 gt_code ca=0 fa=0 cb=0 fb=0
Xdut vdd 0 pd c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 clk gartick
Xload clk vdd 0 gt_clkload

.control
save v(clk) v(vdd)
tran 50n 200u
wrdata reach.txt v(clk) v(vdd)
.endc
.end
