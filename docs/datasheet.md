# Gartick wake-up timer: datasheet

Gartick is an always-on 31.25 kHz wake-up timer macro for the SKY130 kit (sky130A): a current-comparator
RC relaxation oscillator with a 4-bit coarse and a 7-bit fine trim, and its calibration logic `gt_cal`,
which times each period against a 32 MHz system reference and sets the trim to within 5 reference cycles
in 1024. The oscillator draws about 270 nW at 1.8 V and 27 C; it starts within 100 us of power-down
release or of a supply ramp. It is for a sensor-node chip that keeps only this clock while it sleeps and
recalibrates it whenever the 32 MHz reference runs.

Every figure on this page names the run that made it, and whether it comes from transistors (the
schematic blocks with the drawn cells' extracted netlists), from the model, or from the logic. Rows that
are not met, and parts not yet built, are listed at the end as they stand in `signoff/pending`.

## Operating range

| | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.6 | 1.8 | 2.0 | V |
| temperature | 0 | 27 | 70 | C |
| process corners judged | slow: ss devices, R and C high, 1.6 V, 0 C | tt: 1.8 V, 27 C | fast: ff devices, R and C low, 2.0 V, 70 C | |
| reference for calibration | | 32 | | MHz |

## Pins

The oscillator macro (`spice/gartick.spice`, subcircuit `gartick`):

| pin | dir | level | function |
|---|---|---|---|
| vdd | supply | 1.6 to 2.0 V | the macro's supply (benches: the chip's rail through 10 Ohm of grid) |
| vss | supply | 0 V | ground |
| pd | in | CMOS on vdd | 1: power-down: clk held low, the bias and every branch off (supply current 0.30 / 0.26 / 0.45 nA at tt / slow / fast, start-up bench); 0: run |
| coarse0..3 | in | CMOS on vdd | coarse trim: charge current k I_R with k = (11 + coarse) / 12; f rises with the code |
| fine0..6 | in | CMOS on vdd | fine trim: a bit at 1 shorts its segment of the bias loop's resistor; f rises with the code |
| clk | out | CMOS, rail to rail | the oscillator's clock (rco of gt_cal), 50 % duty (50.03 % at tt, top bench) |

The code pins and pd are driven by the chip's always-on logic on the same vdd (the benches drive them
through a minimum kit inverter, 1 kOhm and 10 ns edges, with 5 fF of route). clk is loaded in the benches
by 15 fF of route and a minimum kit gate (gt_cal's synchroniser). A code may change at any time: the
oscillator has no forbidden code (the fine trim is monotonic at every code, `docs/linearity.md`), but the
first period after a large step is longer or shorter than the settled one (row step_first_period below).

The calibration logic (`rtl/gt_cal.sv`, module `gt_cal`, synchronous to clk_ref):

| pin | dir | function |
|---|---|---|
| clk_ref | in | 32 MHz reference |
| rst_n | in | asynchronous reset, active low; the code register takes the default code (4, 91) at once, with clk_ref running or stopped; the release is synchronised (two flops) |
| start | in | a rising edge while not busy starts a search; ignored while busy, and a level held through reset's release starts nothing |
| rco | in | the macro's clk (asynchronous: two-flop synchroniser; rising edges only) |
| coarse[3:0], fine[6:0] | out | the code register, to the macro's code pins |
| busy | out | high from the edge that takes start to the end of the search |
| done | out | set at the end of every search (converged or aborted), held until the next start |
| err | out | set with done when the search was aborted; the code held before the search is restored |

## Block diagram

```
            pd ──┬───────────────┬──────────────────────┬───────────────────────┐
                 │               │                      │                       │
  fine0..6 ─► gt_fine ── rtop ─► gt_bias ── vbp ──┬─► gt_coarse ◄── coarse0..3   │
             (7-bit R,    ▲      [drawn]          │   [drawn]                    │
              res_high_po)│      (self-biased,    │   (4-bit PMOS bank:          │
                          │       start-up, pd)   │    ichg = (11 + c)/12 I_R)   │
                          │        │ nref         │        │ ichg                │
                          │        ▼              │        ▼                     │
                          └──── gt_core ◄─────────┤    gt_tcap ◄──── q, qb ───┐  │
                                [drawn]           │    [drawn]                │  │
                                (MN1/MN4/MN9 trio,│    (C1, C2: MIM; steering │  │
                                 2 current        │     and discharge)        │  │
                                 comparators,     │        │ c1, c2           │  │
                                 clamped latch) ◄─┼────────┘                  │  │
                                   │ vclk, vclkb  │                           │  │
                                   ▼              ▼                           │  │
                                 gt_restore [drawn] (regenerative restorer) ──┴──┘
                                   │
                                   ▼ clk ──────────► gt_cal (rco) ◄── clk_ref 32 MHz, rst_n, start
                                                       │
                                      coarse[3:0], fine[6:0] ──► the macro's code pins; busy, done, err
```

How it works: the bias loop sets I_R = Vgs(MN1) / R with R the fine trim's resistor; the charge current
k I_R ramps one timing capacitor at a time; its sense transistor (MN4 or MN9, the same device as MN1 in one
common-centroid trio) trips its current comparator when V(C) reaches Vgs(MN1), so Vgs cancels and each
half period is R C / k plus a small delay t_d of the clamped latch and the restorer:

    f(coarse, fine) = k / (2 R_eff C + 2 k t_d)        (model/gartick_model.py)

## Calibration procedure and timing

1. Power the macro up (pd = 0) and wait for clk: the first whole period ends within 100 us of the pd
   release or of a 10 us supply ramp (rows startup_pd, startup_ramp; worst 63.9 us at slow).
2. Run clk_ref (32 MHz) and raise start. gt_cal waits for the first rising edge of rco, then every rco
   period is one iteration; the code changes 2 to 3 reference cycles (about 0.1 us) after an accepted rco
   edge, and the period that follows is counted in reference cycles (12-bit, saturating at 4095; a period
   of 32 us reads 1024).
3. The search (`rtl/gt_cal.sv`, header), 16 periods (512 us at 31.25 kHz):
   - periods 1-4: coarse bits 3..0 on one period each (fine at 0); a coarse bit is kept only when its
     count exceeds 1024 by the guard of 20 counts (design review C1);
   - period 5: the first fine trial (c, 64) settles (the bias loop's lag after the fine MSB's step);
   - periods 6-11: fine bits 6..1 on one period each (kept when the count is 1024 or more);
   - periods 12-16: a walk of one-LSB steps towards 1024;
   - the final fine code is the rounded mean of the last seven periods' estimates of the target code,
     n + (N - 1024) / 2 for a period at fine code n with count N (the trials of fine bits 2 and 1 and the
     five walk periods): one period's count carries 2 to 2.7 counts rms of jitter (the model), and the mean
     of seven brings the search within 5 counts (row calibration_error). It is in force one reference
     cycle after the last period's edge, when done rises and busy falls.
4. An rco edge sooner than 256 reference cycles after the last accepted one is a glitch, not a period. No
   accepted edge for 4095 cycles, or a saturated period, aborts the search: err and done rise and the code
   held before the search returns (rows logic_bench; design review R5, C3).

The code is held after done; the macro's frequency then drifts with temperature and supply only (rows
drift, supply). Recalibrate after a temperature change of more than a few degrees where 5 counts matter:
the drift over 0 to 70 C reaches 2.06 % (21 counts).

## Rows of the specification

Each row of the configurations in `signoff/` (the locked limits of the specification and the project's
own rows) with its figure at each corner. 'transistors' is the whole macro or a block on transistors:
gt_core, gt_tcap, gt_bias, gt_coarse and gt_restore as their extracted layouts, gt_fine schematic with
estimated wire loads.
'model' rows judge the Python model whose parameters come from block runs on those netlists at the same
corner; 'gt_cal' rows judge the logic. Stretch rows gate nothing.

<!-- rows: generated by tools/datasheet_table.py, do not edit -->
Figures of bash .ci/run in a clean clone of 13f7eb7, 2026-12-23; a corner with several values (temperatures, samples, codes) gives the least and the greatest and their count.

| row | limit | unit | tt | slow | fast | taken from | bench |
|---|---|---|---|---|---|---|---|
| function_tt | at most 5 | counts | 0.3367 | - | - | transistors (gt_core and gt_tcap extracted, other blocks schematic) | top |
| function | at most 5 | counts | 0.4588 to 0.6871 (2) | 0.04338 to 0.6743 (2) | 0.4194 to 0.7995 (2) | transistors (gt_core and gt_tcap extracted, other blocks schematic) | trim |
| fine_step | at most 0.4 | % | 0.1798 to 0.1905 (2) | 0.2058 to 0.2436 (2) | 0.1769 to 0.2213 (2) | transistors (gt_core and gt_tcap extracted, other blocks schematic) | trim |
| nearest_code | at most 0.25 | % | 0.04478 to 0.06706 (2) | 0.004236 to 0.0659 (2) | 0.04094 to 0.07802 (2) | transistors (gt_core and gt_tcap extracted, other blocks schematic) | trim |
| mc_start | at least 1 | 1 = starts | 1 to 1 (20) | 1 to 1 (20) | - | transistors (gt_core and gt_tcap extracted, other blocks schematic) | mc |
| mc_reach_low | at most 25 | kHz | 18.77 to 21.27 (20) | 15.3 to 17.29 (20) | - | transistors (gt_core and gt_tcap extracted, other blocks schematic) | mc |
| mc_reach_high | at least 40 | kHz | 53.22 to 57.97 (20) | 43.56 to 47.41 (20) | - | transistors (gt_core and gt_tcap extracted, other blocks schematic) | mc |
| startup_pd | at most 100 | us | 36.47 | 63.92 | 27.5 | transistors (gt_core and gt_tcap extracted, other blocks schematic) | startup |
| startup_ramp | at most 100 | us | 45.63 | 64.14 | 33.42 | transistors (gt_core and gt_tcap extracted, other blocks schematic) | startup |
| bias_startup | at most 30 | us | 12.79 | 14 | 10.16 | transistors (gt_core and gt_tcap extracted, other blocks schematic) | bias |
| bias_stability | at least 45 | degrees | 111.8 | 113.8 | 110.8 | transistors (gt_core and gt_tcap extracted, other blocks schematic) | loop |
| power | at most 400 | nW | 267.4 | - | - | transistors (gt_core and gt_tcap extracted, other blocks schematic) | power |
| supply | at most 3 | %/V | 1.75 | 2.191 | 1.224 | transistors (gt_core and gt_tcap extracted, other blocks schematic) | supply |
| drift | at most 8 | % | 1.946 | 1.901 | 2.062 | transistors (gt_core and gt_tcap extracted, other blocks schematic) | drift |
| drift_stretch (stretch) | at most 2 | % | 1.946 | 1.901 | 2.062 | transistors (gt_core and gt_tcap extracted, other blocks schematic) | drift |
| jitter_stretch (stretch) | at most 64 | ns rms | 72.42 | 70.49 | 63.89 | transistors (gt_core and gt_tcap extracted, other blocks schematic) | noise |
| model_agreement | at most 1.5 | % | 0.2253 | 0.1875 | 0.2708 | model from block runs, against transistors | model |
| calibration_error | at most 5 | counts | 3.039 | 3.62 | 3.053 | model with gt_cal (Icarus) | cal |
| calibration_iterations | at most 16 | periods | 16 | 16 | 16 | model with gt_cal (Icarus) | cal |
| logic_bench | at most 0 | cases | 0 | - | - | gt_cal (Icarus) | logic |
| logic_reset | at most 0 | outputs | 0 | - | - | gt_cal (Icarus) | logic |
| flow_routed | at most 0 | violations | 0 | - | - | gt_cal (OpenROAD, sky130hd) | flow |
| flow_setup | at least 0 | ns | 2.317 | - | - | gt_cal (OpenROAD, sky130hd) | flow |
| flow_hold | at least 0 | ns | 0.1164 | - | - | gt_cal (OpenROAD, sky130hd) | flow |
| restart_after_supply_loss | at most 100 | us | 40.19 | 55.82 | 30.8 | transistors (gt_core and gt_tcap extracted, other blocks schematic) | startup |
| bias_restart_after_supply_loss | at most 30 | us | 10.54 | 12.77 | 8.816 | transistors (gt_core and gt_tcap extracted, other blocks schematic) | bias |
| startup_clean | at most 0 | periods | 0 | 0 | 0 | transistors (gt_core and gt_tcap extracted, other blocks schematic) | startup |
| step_first_period (stretch) | at most 4 | counts | 15.36 | 16.61 | 15.44 | transistors (gt_core and gt_tcap extracted, other blocks schematic) | step |
| step_second_period (stretch) | at most 1 | counts | 0.002287 | 0.004171 | 0.004317 | transistors (gt_core and gt_tcap extracted, other blocks schematic) | step |
| fine_step_rises | at least 0.01 | % | 0.1652 to 0.1666 (2) | 0.1366 to 0.1666 (2) | 0.1635 to 0.1653 (2) | transistors (gt_core and gt_tcap extracted, other blocks schematic) | trim |
| mc_glitches | at most 0 | runts and glitch periods | 0 to 0 (20) | 0 to 0 (20) | - | transistors (gt_core and gt_tcap extracted, other blocks schematic) | mc |
| model_code_sense | at least 1 | % | 3.55 | 3.607 | 3.468 | model from block runs, against transistors | model |
| model_coarse_units | at most 5 | % | 0.4465 | 0.4771 | 1.236 | model from block runs, against transistors | model |
| restore_edges | at most 20 | ns | 3.405 | 5.266 | 2.577 | transistors (gt_core and gt_tcap extracted, other blocks schematic) | restore |
| restore_short_circuit | at most 0.2 | pC | 0.0753 | 0.06284 | 0.08291 | transistors (gt_core and gt_tcap extracted, other blocks schematic) | restore |
| restore_clean | at least 1 | 1 = clean | 1 | 1 | 1 | transistors (gt_core and gt_tcap extracted, other blocks schematic) | restore |
| restore_clean_mc | at least 1 | 1 = clean | - | 1 to 1 (20) | - | transistors (gt_core and gt_tcap extracted, other blocks schematic) | restore |
| restore_short_circuit_cold_2v0 | at most 0.2 | pC | - | - | 0.08473 | transistors (gt_core and gt_tcap extracted, other blocks schematic) | restore |
| restore_short_circuit_hot_2v0 | at most 0.2 | pC | - | 0.08975 | - | transistors (gt_core and gt_tcap extracted, other blocks schematic) | restore |
| core_delay | at most 0.5 | us | 0.2193 | 0.2476 | 0.1474 | transistors, gt_core extracted | core |
| tcap_charge | at most 1.5 | % | 1.093 | 0.9166 | 1.267 | transistors, gt_tcap extracted | tcap |
| crossing_reach_low | at most 31.25 | kHz | ss_rclow_cold (3sigma of 10 samples): 24.54 to 30.83 (2) | - | - | transistors (gt_core and gt_tcap extracted, other blocks schematic) | reach |
| crossing_start | at least 1 | 1 = starts | ss_rclow_cold: 1 to 1 (10) | - | - | transistors (gt_core and gt_tcap extracted, other blocks schematic) | reach |
| crossing_glitches | at most 0 | runts and glitch periods | ss_rclow_cold: 0 to 0 (10) | - | - | transistors (gt_core and gt_tcap extracted, other blocks schematic) | reach |
<!-- rows: end -->

## Curves

Made by `tools/datasheet_plots.py` from one run's bench outputs (`make datasheet-plots`; the run is named in
`docs/datasheet/README.md`).

- Frequency against code, model at each corner with the transistor points: `docs/datasheet/f_vs_code.png`
- Frequency at the default code against temperature and supply: `docs/datasheet/f_vs_temp_supply.png`
- Start-up from power-down release: `docs/datasheet/startup.png`
- A calibration trace, period by period (model with gt_cal, each corner's own part):
  `docs/datasheet/cal_trace.png`; every search of the cal bench, its final error and periods:
  `docs/datasheet/cal_searches.png`. A whole calibration on transistors at tt (gt_cal in d_cosim):
  `docs/cosim.md`
- The drawn core: `docs/gt_core.png` (gt_core) and `docs/gt_tcap.png` (gt_tcap), from `layout/png.py`

## Power and area

- Power: 267.4 nW analog at tt (1.8 V, 27 C, default code), start-up circuit included, averaged over whole
  periods (row power); the restorer's share 13.9 nW. Power-down: 0.30 / 0.26 / 0.45 nA at tt / slow / fast (power and startup
  benches of the same CI run).
  gt_cal's power is not estimated here (the flow's power report is not read).
- Area of the drawn cells (signoff's CELL.area_um2, `signoff run signoff/gt_core.toml` and
  `signoff/gt_tcap.toml` in the CI run of a clean clone of 13f7eb7, 2026-12-23): gt_core 2,125 um2, gt_tcap 1,447 um2. gt_bias,
  gt_fine, gt_coarse and gt_restore are not drawn yet, so the macro's area is not known; gt_cal on sky130hd
  sits on a 110 um square die (flow/config.mk).

## Full linearity

The model at all 2,048 codes of each corner (`make linearity`, `docs/linearity.md`): the fine trim is
monotonic at every coarse code, its largest step 0.211 / 0.211 / 0.212 % at tt / slow / fast (the
transistors' trim bench: 0.18 to 0.24 %, row fine_step), DNL under 0.05 LSB, and each coarse code's fine
range passes the next coarse code's bottom by 171 counts or more (the search's guard is 20).

## Not met or not built

As `signoff/pending` stands:

<!-- pending: copied from signoff/pending -->
```
step_first_period   own stretch row unmet: step.err1_counts 15.36 / 16.61 / 15.44 counts at tt / slow / fast (CI run of a clean clone of 13f7eb7, 2026-12-23) against 4, set by the fine MSB step up (0 to 64, about 11 % of R): the bias loop settles over a few us of a 32 us period; the model carries it (13.4 counts at tt against the step bench's 14.6 at 0.1 us) and gt_cal spends one settling period after the fine MSB step
td_budget       the plan's budget for the change of t_d over supply (at most 1 %/V) is not met: supply 1.75 / 2.19 / 1.22 %/V at tt / slow / fast at fixed code (the locked row, 3 %/V, is met); over 0 to 70 C drift 1.95 / 1.90 / 2.06 % against the plan's 2 % (CI run of a clean clone of 13f7eb7, 2026-12-23); the calibration absorbs the static part
drift_stretch   stretch row, gating nothing, unmet at fast: drift.max_pct 2.06 % against 2 % (1.95 / 1.90 at tt / slow; CI run of a clean clone of 13f7eb7, 2026-12-23; 1.96 at fast before the restorer's mend)
jitter_stretch  stretch row, printed and gating nothing, unmet: noise.jitter_ns 72.4 / 70.5 / 63.9 ns rms at tt / slow / fast against 64 (the plan's budget 40); from the CI run of a clean clone of 13f7eb7, 2026-12-23; slow since the bench took the single-pole bandwidth where the comparator's gain turns back up before -3 dB (fc_method 2, 2.40 MHz); the comparator term is 69 to 71 ns of it. The calibration meets its row with it (the final code averages seven periods)
ci_cpu_plan     CI over its plan on the machine of the last measures: `bash .ci/run` in clean clones of 13f7eb7 and 10f3bdc (2026-12-23, 8 cores) took 10,848 and 12,608 CPU s against the plan's 7,200, and 50 min 34 s and 59 min 1 s wall against the specification's aim of 30 minutes; the figures equal the run of 311f10f on a machine about three times faster a thread (3,979 CPU s, 19 min 16 s). On a 2-core machine this slow a run would take at least 105 of CI's 120 minutes. Where it goes and why: docs/ci-time.md
```
<!-- pending: end -->
