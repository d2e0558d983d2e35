# gt_cal: timing constraints, read by every step of the flow (flow/config.mk) and by flow/sta.tcl on the
# routed layout at each corner. Times in ns, loads in pF (sky130hd's Liberty units).
current_design gt_cal

# clk_ref: the 32 MHz reference from the chip's always-on logic, 31.25 ns. Its uncertainty stands for
# the reference's period jitter (setup) and the tree's unmodelled skew to the chip's registers (hold).
set period 31.25
create_clock -name clk_ref -period $period [get_ports clk_ref]
set_clock_uncertainty -setup 0.20 [get_clocks clk_ref]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ref]

# 5 % derate, early and late, on cell and net delays, data and clock paths, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load. Every input comes from a sky130hd buffer of the chip's logic or the restorer's buffer
# (rco); every output drives a wire to the chip's logic or to the trim switches' level restorers, taken
# as 20 fF (a few hundred um of met2/met3 and one gate).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# Synchronous ports, counted from clk_ref at its port: the chip's logic around gt_cal gets half the period
# on each side (15.6 ns, a generous share: gt_cal's own paths from start or to an output are one register
# and a few gates, under 4 ns at the slow corner with the clock tree's latency), so the budget binds the
# chip's side, not this block.
#   start: launched by a register of the chip on clk_ref. -min 0: the chip's clock-to-Q and wire are taken
#          as nothing, so hold is met inside gt_cal, against its own clock tree's latency.
#   outputs: busy, done, err go to registers of the chip on clk_ref; coarse and fine go to the analog
#          trim switches, which capture nothing, and share the bound, which also keeps the code bits within
#          one clock of each other. -min 0: the chip's registers need no hold time of gt_cal's outputs
#          beyond their own (in the chip's budget).
set io_max [expr {$period * 0.5}]
set_input_delay  -max $io_max -clock clk_ref [get_ports start]
set_input_delay  -min 0.0     -clock clk_ref [get_ports start]
set_output_delay -max $io_max -clock clk_ref [all_outputs]
set_output_delay -min 0.0     -clock clk_ref [all_outputs]

# Asynchronous inputs. rco (the oscillator's clock) meets the two-flop synchroniser, rst_n meets the
# reset synchroniser's asynchronous clear, and ref_ok (with rst_n, through one gate) meets the search's
# clear synchroniser; none has a phase relation to clk_ref. Each keeps a bound
# instead of a clocked budget: its path from the port to the first register may take at most 3 ns (a
# tenth of the period: an input buffer and a short wire, so that the first stage sees a clean edge),
# timed without the tree's latency; hold (and removal) have no meaning for them and are cut. The input
# delay of 0 gives the bound a start point; set_max_delay then replaces the setup (recovery) check.
set async_inputs [get_ports {rco rst_n ref_ok}]
set_input_delay 0.0 -clock clk_ref $async_inputs
# bound of the asynchronous inputs, replacing their setup and recovery checks against clk_ref
set_max_delay 3.0 -ignore_clock_latency -from $async_inputs
# no hold or removal check on the asynchronous inputs: they have no phase relation to clk_ref
set_false_path -hold -from $async_inputs
