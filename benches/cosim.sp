Gartick cosim: a whole calibration, gt_cal (rtl/gt_cal.sv in Icarus through d_cosim) trimming the macro's transistors
* The macro from pd release (2 us) at the code register's reset value, the default code (4,79). gt_cal runs
* in ngspice's d_cosim (Icarus Verilog, simulation="ivlng"), compiled by the deck itself from rtl/gt_cal.sv
* and its wrapper benches/lib/gt_cal_cosim.sv into the run folder before the transient. Its inputs:
*   clk_ref  a 32 MHz bench clock with 1.5 ns edges;
*   rst_n    low from the start, released after 8 reference cycles (mid-cycle);
*   start    a pulse of 4 reference cycles at 60 us (mid-cycle), once the oscillator runs (the start-up
*            bench's first whole period ends within 64 us of pd release at every crossing);
*   rco      the macro's clk, loaded as in the other benches by gt_clkload (the synchroniser's gate).
* Each reaches gt_cal through an adc_bridge with one threshold at vdd/2, a CMOS gate's switching point:
* Verilog takes an adc_bridge's unknown state between two thresholds as an edge of its own (0 to x and x
* to 1 are two rising edges), so a band (0.3/0.7 vdd) would count each clk_ref edge twice and can lose an
* rco edge in the synchroniser. The code outputs reach the 11 code pins through the pin drivers of the mc
* and step benches: an inverter, a dac_bridge (10 ns edges), then gt_dpin (the always-on logic's CMOS gate
* through 1 kOhm). busy, done and err go through a dac_bridge to bench nodes that only the figures read.
* The transient stops when the stop counter (XSPICE d_state, table benches/lib/cosim.states) has seen the
* 6th rising edge of clk after done (5 whole periods at the final code), at most at 1250 us: after start,
* 23 periods (the wait for the first edge, 16, and 6 after done) of the slowest code, (0,0), 49 us at tt
* by the model.
* Figures (benches/figures.py cosim): coarse, fine (the final code, from the pins at the end), iterations
* (rco periods from the first rising edge after busy rose to done, as the cal bench counts them), err (0/1
* at the end), err_counts = abs(32 MHz / f - 1024) with f the mean over the whole periods after done, and
* glitches (runts and glitch periods of clk from pd release to the end). Waveforms: cosim_clk.txt (clk,
* vdd at every time point) and cosim_pins.txt (the 11 pins, busy, done, err on the 20 ns grid).
.include $ROOT/benches/lib/drive.spice

* supply: the chip's rail through 10 Ohm of grid
Vsup vs 0 {vdd}
Rsup vs vdd 10
Xpd pd vdd 0 gt_pin v0=1 v1=0 t1=2u
Xdut vdd 0 pd c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 clk gartick
Xload clk vdd 0 gt_clkload

* --- the calibration logic's surroundings (digital, outside the macro)
* clk_ref: 32 MHz (31.25 ns), 1.5 ns edges, first rising edge at 0
Vref ref 0 PULSE(0 {vdd} 0 1.5n 1.5n 14.125n 31.25n)
* rst_n released at 258 ns (8 cycles and 8 ns: between a rising and a falling edge of clk_ref)
Vrst rstn 0 PWL(0 0 258n 0 260n {vdd})
* start: 4 reference cycles from 60.008 us (8 ns after a rising edge of clk_ref)
Vstart start 0 PWL(0 0 60.008u 0 60.010u {vdd} 60.133u {vdd} 60.135u 0)
.model adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n)
Ain [ref rstn start clk] [dref drstn dstart drco] adc
* gt_cal: input vector {clk_ref, rst_n, start, rco}, output vector {coarse[3:0], fine[6:0], busy, done,
* err}, most significant bit first (benches/lib/gt_cal_cosim.sv)
.model cal d_cosim simulation="ivlng" sim_args=["gt_cal_cosim.vvp"]
Acal [dref drstn dstart drco] [dc3 dc2 dc1 dc0 df6 df5 df4 df3 df2 df1 df0 dbusy ddone derr] cal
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
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10n t_fall=10n)
Adac [ic0 ic1 ic2 ic3 if0 if1 if2 if3 if4 if5 if6] [gc0 gc1 gc2 gc3 gf0 gf1 gf2 gf3 gf4 gf5 gf6] dac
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
* the stop counter: reset while done is low, one state per rising edge of clk after done
Andone ddone dndone inv
.model seq d_state(clk_delay=100n reset_delay=1n state_file="$ROOT/benches/lib/cosim.states" reset_state=0)
Aseq [dndone] drco dndone [dfin] seq
Aflag [dbusy ddone derr dfin] [busy done err fin] dac

.control
* gt_cal and its wrapper, compiled into the run folder (the wrapper first: its timescale is gt_cal's)
shell rm -f gt_cal_cosim.vvp
shell iverilog -g2012 -o gt_cal_cosim.vvp $ROOT/benches/lib/gt_cal_cosim.sv $ROOT/rtl/gt_cal.sv
save v(clk) v(vdd) v(c0) v(c1) v(c2) v(c3) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(busy) v(done) v(err) v(fin)
stop when v(fin) > 0.5
tran 20n 1250u
wrdata cosim_clk.txt v(clk) v(vdd)
* the pins' grid ends where the transient stopped (linearize would otherwise run on to the transient's end time)
let lin-tstop = time[length(time)-1]
linearize v(c0) v(c1) v(c2) v(c3) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(busy) v(done) v(err)
wrdata cosim_pins.txt v(c0) v(c1) v(c2) v(c3) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(busy) v(done) v(err)
.endc
.end
