Gartick brown-out: supply losses of a few us and of 20 us with pd low, the whole macro at its default code
* The failing case of the design review (a process skew, fs, at 1.6 V and 0 C): a supply loss while the macro
* runs must leave no short first period and no runt when the supply returns, whatever the outage's length.
* One macro, two transients (alterparam toff): a 10 us supply ramp at 2 us with pd low; the macro runs; at
* 80 us (C1 or C2 part-way up its ramp) the supply falls to 0 V in 1 us, stays off for toff (3 us, then
* 20 us), and returns in a second 10 us ramp with pd still low; the run ends 150 us after that ramp starts.
* Figures (benches/figures.py brownout):
*   restart_us      the later of the two outages: start of the second ramp to the end of the first whole
*                   full-swing period of clk (as the start-up bench's ramp2_us)
*   short_periods   periods of clk under 3/4 of the median and runts, from each time the supply is up (90 %)
*                   to its next fall or the end, both transients
*   first_ratio     the smallest ratio of the first whole period after a return to the median period of
*                   that run (1 for a clean restart)
.include $ROOT/benches/lib/drive.spice
* Time step and tolerance: 50 ns and reltol 1e-3 (the decks that time frequency to 0.1 %: 20 ns, 1e-4); the
* figures here (the restart time and the runt count) resolve microseconds and whole periods, and a runt is a fast edge that the
* solver's truncation control resolves at any maximum step (comparison runs in docs/ci-time.md).
.option reltol=1e-3
.param toff=3u

* supply through 10 Ohm of grid; the macro's current is sensed by Vimac
Vsup vs 0 PWL(0 0 2u 0 12u {vdd} 80u {vdd} 81u 0 {81u+toff} 0 {91u+toff} {vdd})
Rsup vs vdd 10
Vimac vdd vddm 0
* pd low from the always-on logic (a kit CMOS gate on the macro's supply, its input at the supply)
Vpdin pdin 0 {vdd}
Rpdin pdin pdg 1k
XpdP pd pdg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XpdN pd pdg 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cpd pd 0 5f
Xcode c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 vdd 0 gt_code ca={coarse_def} fa={fine_def} cb={coarse_def} fb={fine_def}
Xdut vddm 0 pd c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 clk gartick
Xload clk vdd 0 gt_clkload

.control
save v(clk) v(vddm)
alterparam toff = 3u
reset
tran 50n 234u
wrdata brownout_3us.txt v(clk) v(vddm)
alterparam toff = 20u
reset
tran 50n 251u
wrdata brownout_20us.txt v(clk) v(vddm)
.endc
.end
