Gartick start-up: power-down releases and supply ramps, the whole macro at its default code
* Two independent macros in one transient:
*  A: supply on, pd asserted; released at 2 us; a pd pulse from 150 to 170 us; released again.
*  B: pd low; a fresh 10 us supply ramp at 2 us; run; the supply collapses to 0 V at 150 us (1 us fall),
*     stays off for 20 us, and returns in a second 10 us ramp at 171 us with pd still low.
* Figures (benches/figures.py startup), each from the event to the end of the first whole full-swing period
* of clk: pd_us (later of the two releases), ramp_us (later of the two ramps), and pd_na, the supply current
* of macro A averaged over the last 5 us of the pd pulse.
.include $ROOT/spice/gartick.spice
.include $ROOT/benches/lib/drive.spice

* --- macro A: power-down releases ---
VsupA vsa 0 {vdd}
RsupA vsa vdda 10
VimacA vdda vddma 0
* pd from the always-on logic: a kit CMOS gate on the macro's supply, its input a PWL through 1 kOhm with 10 ns
* edges (inverse logic value): pd high until 2 us, low, high from 150 to 170 us, low
VpdinA pdinA 0 PWL(0 0 2u 0 2.01u {vdd} 150u {vdd} 150.01u 0 170u 0 170.01u {vdd})
RpdinA pdinA pdgA 1k
XpdPA pdA pdgA vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XpdNA pdA pdgA 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
CpdA pdA 0 5f
XcodeA c0a c1a c2a c3a f0a f1a f2a f3a f4a f5a f6a vdda 0 gt_code ca={coarse_def} fa={fine_def} cb={coarse_def} fb={fine_def}
XdutA vddma 0 pdA c0a c1a c2a c3a f0a f1a f2a f3a f4a f5a f6a clka gartick
XloadA clka vdda 0 gt_clkload

* --- macro B: supply ramps with pd low ---
VsupB vsb 0 PWL(0 0 2u 0 12u {vdd} 150u {vdd} 151u 0 171u 0 181u {vdd})
RsupB vsb vddb 10
XpdB pdB vddb 0 gt_pin v0=0 v1=0 t1=1
XcodeB c0b c1b c2b c3b f0b f1b f2b f3b f4b f5b f6b vddb 0 gt_code ca={coarse_def} fa={fine_def} cb={coarse_def} fb={fine_def}
XdutB vddb 0 pdB c0b c1b c2b c3b f0b f1b f2b f3b f4b f5b f6b clkb gartick
XloadB clkb vddb 0 gt_clkload

.control
save v(clka) v(vddma) v(pdA) i(vimaca) v(clkb) v(vddb)
tran 20n 290u
wrdata startup_pd.txt v(clka) v(vddma) v(pdA) i(vimaca)
wrdata startup_ramp.txt v(clkb) v(vddb)
.endc
.end
