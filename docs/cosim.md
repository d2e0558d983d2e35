# A whole calibration on transistors (cosim bench)

gt_cal (`rtl/gt_cal.sv`, in Icarus Verilog inside ngspice's d_cosim) calibrates the macro's transistors at
the typical corner from the code register's reset value, the default code (4,79). The bench is
`benches/cosim.sp`, its figures `benches/figures.py cosim`, its configuration `crossings/cosim.toml`
(outside CI). Run outside CI, recorded here with the command, the date and every figure, a miss as a miss.

## The bench

The whole macro (`spice/gartick.spice`, gt_core and gt_tcap as their extracted layouts, every other block
its schematic with its estimated wire loads), supplied through 10 Ohm, pd released at 2 us; clk loaded by
`gt_clkload` as in the other whole-macro benches. gt_cal is compiled by the deck, before the transient,
from `rtl/gt_cal.sv` and its wrapper `benches/lib/gt_cal_cosim.sv` (one input and one output vector, 1 ns /
1 ps) into the run folder, and runs in d_cosim (`simulation="ivlng"`). Its inputs: clk_ref, a 32 MHz PULSE
with 1.5 ns edges; rst_n, released at 258 ns (8 reference cycles, mid-cycle); start, a pulse of 4 reference
cycles at 60.008 us; rco, the macro's clk. Its code outputs reach the 11 code pins through an inverter, a
dac_bridge with 10 ns edges and `gt_dpin` (the always-on logic's CMOS gate through 1 kOhm), as in the mc
and step benches: the pins had crossed 0.9 vdd 0.09 to 0.12 us after the rising edge of clk that moved the
code. The transient stops at the 6th rising edge of clk after done (a d_state counter), or at 1250 us
(1100 us in the run of record, which stopped at 674 us: the cap was raised afterwards to 23 periods of
the slowest code, 49 us at tt by the model, after start).
One ngspice thread.

The four inputs cross into gt_cal through an adc_bridge with one threshold at vdd/2, a CMOS gate's
switching point, not a band of 0.3/0.7 vdd as the mc bench's clock: between two thresholds an adc_bridge
gives the unknown state, which Verilog takes as an edge of its own (0 to x and x to 1 are two rising
edges). The first cut with the band counted each clk_ref edge twice and lost every rco edge in the
synchroniser (a digital-only deck with a 30 us rco: the search never saw its first edge and aborted 64
us after start); see the design notes. A runt on clk would be an edge to this
bridge, as to a real synchroniser, and fails the glitches row.

Figures: the final code from the pins at the end of the run; iterations, the whole rco periods from the
first full-swing rising edge of clk after busy rose to done (the cal bench's count:
`gartick.calsim.whole_periods`); err at the end (0/1); err_counts = abs(32 MHz / f - 1024), f the mean over
the whole periods after done (at least 4; a runt or glitch period among them fails the figure); glitches,
the runts and glitch periods of clk over the whole run. The figures fail when busy or done did not rise
exactly once, when the search did not start at (4,79), when the code on the pins moved after done, or
when a pin is between the rails where it is read.

## Run of record

Command: `make cosim` (that is `make layout`, then `signoff run crossings/cosim.toml`), 2026-12-23, on the
sources of commit b2395bc (gt_cal with the final average of seven periods), under `/usr/bin/time`: **798
CPU seconds** (786 s user, 12 s system; one ngspice thread), 13 min 23 s wall, with other runs on the
machine beside it. The transient stopped at 770 us (about 1.0 CPU s per simulated us, the 32 MHz clock's
edges setting the time step). Verdict: **SIGNOFF PASS**, 4 of 4 rows met (`build/signoff/cosim/spec/table.md`).

| row | figure | limit | value |
|---|---|---|---|
| cosim_calibration_error | cosim.err_counts | at most 5 counts (as calibration_error) | **0.147** counts (f = 31.2455 kHz, 1024.147 counts: slow) |
| cosim_calibration_iterations | cosim.iterations | at most 16 periods (as calibration_iterations) | **16** |
| cosim_calibration_err | cosim.err | 0 | **0** |
| cosim_glitches | cosim.glitches | 0 | **0** |

Final code on the pins: **(6, 14)**. busy rose at 60.04 us, done at 577.9 us (the pins' 20 ns grid), one
reference cycle after the 17th rising edge of clk after start (the 16th period's end).

The run before it (sources 6bd1385: the same deck, wrapper and RTL; the figures without the mended check
of linearize's last grid point, design notes) wrote the same waveforms; its figures, read from its run folder with the mended check, are the
ones above. An earlier run, on sources 3a3e9c1 (gt_cal with a one-period walk that stopped at its first
crossing, before the final average), also ended at (6,14), 0.147 counts, in 13 periods (762 CPU s): the
same decisions up to period 13, where that walk stopped.

## The trial codes, period by period

Each period from its rising edge of clk to the next, timed on the transistors (32 MHz cycles), with the
code on the pins at its middle (`cosim_trials.txt` of the run folder), beside the model at the tt parameter
set (`model/params/tt.json`): the settled period at the code, or, where the code changed at the period's
first edge, the model's first period after that step (the step 0.1 us after the edge). The table is
generated by `python3 tools/cosim_model.py build/signoff/cosim/spec/cosim/tt`, all but its last column,
which reads each count against gt_cal's rules (a coarse bit kept above 1044 counts, a fine bit at 1024 or
more, the walk, and each averaged period's estimate of the target code, n + (N - 1024) / 2, from the
transistors' count; gt_cal's own counts are whole cycles).

| period | code | transistors, counts | model, counts | transistors - model | gt_cal's decision at the period's end |
|---|---|---|---|---|---|
| 1 | (8,0) | 925.09 | 927.67 (first after a step) | -2.58 | coarse bit 3 dropped |
| 2 | (4,0) | 1175.63 | 1174.23 (first after a step) | +1.40 | coarse bit 2 kept |
| 3 | (6,0) | 1049.06 | 1047.84 (first after a step) | +1.22 | coarse bit 1 kept (5 counts above 1044) |
| 4 | (7,0) | 994.83 | 993.71 (first after a step) | +1.12 | coarse bit 0 dropped: coarse 6 |
| 5 | (6,64) | 951.78 | 948.64 (first after a step) | +3.14 | settling period, not used |
| 6 | (6,64) | 937.64 | 935.64 | +2.00 | fine bit 6 dropped |
| 7 | (6,32) | 984.81 | 984.25 (first after a step) | +0.56 | fine bit 5 dropped |
| 8 | (6,16) | 1016.45 | 1015.53 (first after a step) | +0.92 | fine bit 4 dropped |
| 9 | (6,8) | 1032.37 | 1031.03 (first after a step) | +1.34 | fine bit 3 kept |
| 10 | (6,12) | 1028.60 | 1026.95 (first after a step) | +1.65 | fine bit 2 kept; averaged, estimate 14.30 |
| 11 | (6,14) | 1024.64 | 1023.05 (first after a step) | +1.59 | fine bit 1 kept; bit 0's trial next; averaged, 14.32 |
| 12 | (6,15) | 1022.67 | 1021.11 (first after a step) | +1.56 | walk: under 1024, one LSB down; averaged, 14.34 |
| 13 | (6,14) | 1023.91 | 1022.02 (first after a step) | +1.89 | walk: under 1024 (gt_cal's count read 1024 or more: up); averaged, 13.96 |
| 14 | (6,15) | 1022.66 | 1021.11 (first after a step) | +1.55 | walk: one LSB down; averaged, 14.33 |
| 15 | (6,14) | 1023.91 | 1022.02 (first after a step) | +1.89 | walk: one LSB up; averaged, 13.96 |
| 16 | (6,15) | 1022.67 | 1021.11 (first after a step) | +1.56 | the last period; averaged, 14.34: mean 14.22, final fine 14, done |
| 17 | (6,14) | 1023.90 | 1022.02 (first after a step) | +1.88 | after done |
| 18 | (6,14) | 1024.15 | 1022.72 | +1.43 | after done |
| 19 | (6,14) | 1024.15 | 1022.72 | +1.43 | after done |
| 20 | (6,14) | 1024.15 | 1022.72 | +1.43 | after done |
| 21 | (6,14) | 1024.15 | 1022.72 | +1.43 | after done |
| 22 | (6,14) | 1024.14 | 1022.72 | +1.42 | after done |

The walk alternates between (6,14) and (6,15), the two codes either side of 1024 on the transistors, and
the seven estimates lie within 0.4 LSB of each other: on noise-free periods the average decides as the
walk's crossing did. The first periods after the steps are as the step bench and gt_cal's comments have
them. The first trial, (8,0), steps R up from fine 79 to fine 0 and read about 21 counts short of its
settled period (not simulated here: the model's settled 945.38 plus the model's offset of about 1.4 counts
at the other codes), the bias loop's lag that gt_cal's comments put at up to about 20 counts; its drop did
not hang on it (settled, the count is still about 100 under 1044). The fine MSB step (7,0) to (6,64) read
14.1 counts long of the next period (the step bench: +14.8 to +15.5 after 0 to 64): the period that gt_cal
spends on settling. Periods 18 to 22 agree within 0.01 count.

## What the model predicts for the same code

- At (6,14) the model gives 1022.72 counts, an error of **-1.28 counts**, where the transistors give
  +0.15: the model is 1.43 counts (0.14 %) fast at this code, inside the model bench's agreement at tt
  (0.23 %, the record of `model/params/tt.json`). Over the search's periods the model runs 0.56 to 3.14
  counts fast (the most in the first period after the fine MSB step), except the first trial, where its
  lag term gives 2.58 counts too little shortening.
- The model's nearest code is (6,13), +0.46 counts. The cal bench's search on the model at tt, with the
  model's jitter (`python3 benches/cal.py --params model/params/tt.json`, 2026-12-23, on the sources of
  this run; its case "corner", seed 1) ended at (6,13), +0.46 counts, in 16 periods: one fine LSB under the
  transistors' final code, as the model's 1.4-count offset at a fine LSB of about 1.7 counts gives. On
  the transistors (6,13) would read about 1025.9 counts (the model's step from (6,14) to (6,13), 1.74
  counts, added to the transistors' 1024.15; not simulated), so (6,14) is also the transistors' nearest
  code.

## What this run does not show

- Jitter: the transient carries no noise (trnoise can't be seeded, and the bench adds none), so every
  decision here was taken on a noise-free period. The margin against the model's period jitter (62 to 85
  ns rms) is the cal bench's: calibration_error 3.04 / 3.62 / 3.05 counts at tt / slow / fast over its 286
  cases a corner (signoff run of 3410e79, 2026-12-23; its corner case at tt, the part of this run, 0.46).
- One part at one corner: tt, no mismatch, 1.8 V, 27 C, from the default code. The cases of design
  review C1 (parts near a coarse boundary) are the cal bench's; here the keep of coarse bit 1 came 5 counts
  above its threshold.
- d_cosim served: gt_cal's code, busy, done and err on the pins and flags followed its rules at every edge
  (the table above). When d_cosim finds no compiled design ngspice prints "Unable to open input file",
  goes on, and exits 0 with gt_cal's outputs at 0 (seen on a digital-only deck while building the bench):
  busy then never rises and the figures fail ("busy rose 0 times"), as a test of `benches/figures.py`
  holds.
