Gartick start-up: power-down releases and supply ramps, the whole macro at its default code
* One macro, two transients (alterparam case; one macro a transient: two macros in one transient cost more
* than two transients, every macro's edges setting the time step of both):
*  case 0: supply on, pd asserted; released at 2 us; a pd pulse from 110 to 130 us; released again.
*  case 1: pd low; a fresh 10 us supply ramp at 2 us; run; the supply collapses to 0 V at 110 us (1 us
*          fall), stays off for 20 us, and returns in a second 10 us ramp at 131 us with pd still low.
* Figures (benches/figures.py startup), each from the event to the end of the first whole full-swing period
* of clk: pd_us (later of the two releases), ramp_us (later of the two ramps), and pd_na, the supply current
* averaged over the last 5 us of the pd pulse; short_periods, the periods under 3/4 of the median and
* the runts of clk while the macro runs: from each pd release to the next pd assertion or the end, and
* from each time the supply reaches 90 % of its level to its next fall below it or the end (the logic that
* reads clk is held in reset by the chip's power-on reset until the supply is up).
.include $ROOT/benches/lib/drive.spice
* Time step and tolerance: 50 ns and reltol 1e-3 (the decks that time frequency to 0.1 %: 20 ns, 1e-4); the
* figures here (pd_us, ramp_us, restart times and the runt count) resolve microseconds and whole periods, and a runt is a fast edge that the
* solver's truncation control resolves at any maximum step (comparison runs in docs/ci-time.md).
.option reltol=1e-3
.param case=0

* supply: constant (case 0) or the two ramps (case 1), through 10 Ohm of grid; the macro's current is
* sensed by Vimac
Vsup vs 0 PWL(0 {(1-case)*vdd} 2u {(1-case)*vdd} 12u {vdd} 110u {vdd} 111u {(1-case)*vdd} 131u {(1-case)*vdd} 141u {vdd})
Rsup vs vdd 10
Vimac vdd vddm 0
* pd from the always-on logic: a kit CMOS gate on the macro's supply, its input a PWL through 1 kOhm with 10 ns
* edges (inverse logic value). case 0: pd high until 2 us, low, high from 110 to 130 us, low. case 1: low.
Vpdin pdin 0 PWL(0 {case*vdd} 2u {case*vdd} 2.01u {vdd} 110u {vdd} 110.01u {case*vdd} 130u {case*vdd} 130.01u {vdd})
Rpdin pdin pdg 1k
XpdP pd pdg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XpdN pd pdg 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cpd pd 0 5f
Xcode c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 vdd 0 gt_code ca={coarse_def} fa={fine_def} cb={coarse_def} fb={fine_def}
Xdut vddm 0 pd c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 clk gartick
Xload clk vdd 0 gt_clkload

.control
save v(clk) v(vddm) v(pd) i(vimac)
alterparam case = 0
reset
tran 50n 250u
wrdata startup_pd.txt v(clk) v(vddm) v(pd) i(vimac)
alterparam case = 1
reset
tran 50n 250u
wrdata startup_ramp.txt v(clk) v(vddm)
.endc
.end
