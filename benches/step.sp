Gartick code steps in mid-run: the first and second period after each step the calibration makes
* One macro, the steps in sequence in one transient, each made as the calibration logic makes it: a state
* machine in the bench (XSPICE d_state, table benches/lib/step.states) stands in for the logic; it
* advances at each rising edge of clk and its new code reaches the pins `lat` after that edge, through the
* same drivers as the other benches' pins (a CMOS gate of the kit on the macro's vdd, its input a 10 ns
* edge through 1 kOhm). The fine bits reach their drivers i*3 ns apart (bit i), as unequal routes make them.
* Sequence (coarse, fine), from pd release at 2 us (tools/step_states.py writes the table):
*   the default code 2 periods; the search's first trial, default -> (8,0) (the largest R step of any
*   search); (0,0) 2 periods; coarse (0,0)->(8,0); (4,0) 2 periods; fine MSB up (4,0)->(4,64);
*   fine MSB down (4,64)->(4,32); (4,63) 2 periods; fine carry (4,63)->(4,64); 3 periods after each step.
* Run twice: lat = 0.1 us (the logic's latency: two to three 32 MHz cycles after the edge) and 0.3 us;
* each run stops when the table's done output rises. Figures (benches/figures.py step): for each step and
* latency the count errors of the first and second whole periods after the step against the settled
* period at the new code; err1_counts/err2_counts the worst magnitudes of all.
.include $ROOT/benches/lib/drive.spice
.param lat=100n

Vsup vs 0 {vdd}
Rsup vs vdd 10
Xpd pd vdd 0 gt_pin v0=1 v1=0 t1=2u
Xdut vdd 0 pd c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 clk gartick
Xload clk vdd 0 gt_clkload

* --- the bench's stand-in for the calibration logic (digital, outside the macro)
.model adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n)
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10n t_fall=10n)
.model seq d_state(clk_delay={lat} reset_delay=1n state_file="$ROOT/benches/lib/step.states" reset_state=0)
Aclk [clk pd] [clkd rstd] adc
Aseq [rstd] clkd rstd [dc0 dc1 dc2 dc3 df0 df1 df2 df3 df4 df5 df6 ddone] seq
* inverters: the pin drivers invert; fine bit i is delayed 1 + 3i ns (route skew)
.model inv0 d_inverter(rise_delay=1n fall_delay=1n)
.model inv1 d_inverter(rise_delay=4n fall_delay=4n)
.model inv2 d_inverter(rise_delay=7n fall_delay=7n)
.model inv3 d_inverter(rise_delay=10n fall_delay=10n)
.model inv4 d_inverter(rise_delay=13n fall_delay=13n)
.model inv5 d_inverter(rise_delay=16n fall_delay=16n)
.model inv6 d_inverter(rise_delay=19n fall_delay=19n)
Aic0 dc0 ic0 inv0
Aic1 dc1 ic1 inv0
Aic2 dc2 ic2 inv0
Aic3 dc3 ic3 inv0
Aif0 df0 if0 inv0
Aif1 df1 if1 inv1
Aif2 df2 if2 inv2
Aif3 df3 if3 inv3
Aif4 df4 if4 inv4
Aif5 df5 if5 inv5
Aif6 df6 if6 inv6
Adac [ic0 ic1 ic2 ic3 if0 if1 if2 if3 if4 if5 if6 ddone] [gc0 gc1 gc2 gc3 gf0 gf1 gf2 gf3 gf4 gf5 gf6 done] dac

* pin drivers: gt_dpin (benches/lib/drive.spice)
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

.control
save v(clk) v(vdd) v(c0) v(c1) v(c2) v(c3) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(done)
stop when v(done) > 0.5
tran 20n 1500u
wrdata step_l1.txt v(clk) v(vdd) v(c0) v(c1) v(c2) v(c3) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6)
alterparam lat=300n
reset
stop when v(done) > 0.5
tran 20n 1500u
wrdata step_l3.txt v(clk) v(vdd) v(c0) v(c1) v(c2) v(c3) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6)
.endc
.end
