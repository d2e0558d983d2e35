Gartick mismatch sample: pd release at code (0,0), then code (15,127) stepped on the pins
* One transient a sample (signoff draws the sample's mismatch). The code comes from a state machine in the
* bench (XSPICE d_state, table benches/lib/mc.states), as in the step bench: it advances at each rising
* edge of clk, its code reaches the pins 0.1 us after that edge through the same drivers as the other
* benches' pins (a CMOS gate of the kit on the macro's vdd, its input a 10 ns edge through 1 kOhm):
* (0,0) up to the fifth rising edge, then (15,127) for five more, and the transient stops when the table's
* done output rises (at most 425 us). Figures (benches/figures.py mc): started (1 if clk runs rail to rail,
* else 0 and no frequency); glitches, the runts and glitch periods of clk from pd release to the end
* (gartick.measure.glitches); f_lo_khz at (0,0) from the whole periods after the first one up to the step
* (three); f_hi_khz at (15,127) from the whole periods from 20 us after the step to the end (three or four).
* A window with a runt or a glitch period fails the sample.
.include $ROOT/benches/lib/drive.spice
* Time step and tolerance: 50 ns and reltol 1e-3 (the other decks: 20 ns, 1e-4). No figure here resolves
* 0.1 %: the rows hold f_lo under 25 kHz and f_hi over 40 kHz with margins of kHz, and a runt or glitch is a
* fast edge that the solver's truncation control resolves at any maximum step. Three samples at tt, 1.6 V,
* 70 C (2026-12-24): f_lo 18.82 to 20.33 kHz against 18.79 to 20.30 at 20 ns and 1e-4, f_hi 50.99 to 54.64
* against 50.88 to 54.50 (0.1 to 0.2 % higher), no glitch in either, half the CPU (80 s against 157 s).
.option reltol=1e-3

Vsup vs 0 {vdd}
Rsup vs vdd 10
Xpd pd vdd 0 gt_pin v0=1 v1=0 t1=2u

* --- the bench's stand-in for the code's source (digital, outside the macro)
.model adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n)
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10n t_fall=10n)
.model seq d_state(clk_delay=100n reset_delay=1n state_file="$ROOT/benches/lib/mc.states" reset_state=0)
Aclk [clk pd] [clkd rstd] adc
Aseq [rstd] clkd rstd [dc0 dc1 dc2 dc3 df0 df1 df2 df3 df4 df5 df6 ddone] seq
* inverters: the pin drivers invert
.model inv d_inverter(rise_delay=1n fall_delay=1n)
Aic0 dc0 ic0 inv
Aic1 dc1 ic1 inv
Aic2 dc2 ic2 inv
Aic3 dc3 ic3 inv
Aif0 df0 if0 inv
Aif1 df1 if1 inv
Aif2 df2 if2 inv
Aif3 df3 if3 inv
Aif4 df4 if4 inv
Aif5 df5 if5 inv
Aif6 df6 if6 inv
Adac [ic0 ic1 ic2 ic3 if0 if1 if2 if3 if4 if5 if6 ddone] [gc0 gc1 gc2 gc3 gf0 gf1 gf2 gf3 gf4 gf5 gf6 done] dac
Xpc0 c0 gc0 vdd 0 gt_dpin
Xpc1 c1 gc1 vdd 0 gt_dpin
Xpc2 c2 gc2 vdd 0 gt_dpin
Xpc3 c3 gc3 vdd 0 gt_dpin
Xpf0 f0 gf0 vdd 0 gt_dpin
Xpf1 f1 gf1 vdd 0 gt_dpin
Xpf2 f2 gf2 vdd 0 gt_dpin
Xpf3 f3 gf3 vdd 0 gt_dpin
Xpf4 f4 gf4 vdd 0 gt_dpin
Xpf5 f5 gf5 vdd 0 gt_dpin
Xpf6 f6 gf6 vdd 0 gt_dpin
Xdut vdd 0 pd c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 clk gartick
Xload clk vdd 0 gt_clkload

.control
save v(clk) v(vdd) v(c0) v(done)
stop when v(done) > 0.5
tran 50n 425u
wrdata mc.txt v(clk) v(vdd) v(c0)
.endc
.end
