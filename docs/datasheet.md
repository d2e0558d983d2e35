# Gartick wake-up timer: datasheet

Gartick is an always-on 31.25 kHz wake-up timer macro for the SKY130 kit (sky130A): a current-comparator
RC relaxation oscillator with a 4-bit coarse and a 7-bit fine trim, and its calibration logic `gt_cal`,
which times each period against a 32 MHz system reference and sets the trim to within 5 reference cycles
in 1024. The oscillator draws about 270 nW at 1.8 V and 27 C; it starts within 100 us of power-down
release or of a supply ramp. It is for a sensor-node chip that keeps only this clock while it sleeps and
recalibrates it whenever the 32 MHz reference runs.

Every figure on this page names the run that made it, and whether it comes from transistors (the whole
drawn macro's extracted netlist, or a drawn block's where a bench runs the block alone), from the model, or
from the logic. Rows that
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
| pd | in | CMOS on vdd | 1: power-down: clk held low, the bias and every branch off (supply current 0.36 / 0.32 / 0.51 nA at tt / slow / fast, start-up bench of the CI run of f6fa8ff); 0: run. Hold pd high for at least 20 us, the start-up bench's pulse. A much shorter pulse stops the bias without fully re-arming its start-up kick, and the first period after its release then fails startup_pd (later than 100 us at the slow corner). |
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
| clk_ref | in | 32 MHz reference; it may stop at any time (with ref_ok low) |
| rst_n | in | asynchronous reset, active low; every register, the committed code among them, takes its reset value at once (the default code (4, 94)), with clk_ref running or stopped; the release is synchronised (two flops) |
| ref_ok | in | high while clk_ref runs (the reference's detector; tie high where the reference never stops). Low: busy and the search's state clear at once, asynchronously, with no clock edge, so the pins show the committed code within a mux delay and hold it for as long as clk_ref is away. Its rise is released through two flops: the logic takes no start before the third clk_ref edge after ref_ok rises (a start taken on the second edge starts nothing). done, err and the committed code are not cleared by it |
| start | in | a rising edge while not busy (and ref_ok high for two clk_ref edges) starts a search; ignored while busy, and a level held through the release of rst_n or ref_ok starts nothing; a rising edge while ref_ok holds the search off starts nothing and clears done and err |
| rco | in | the macro's clk (asynchronous: two-flop synchroniser; rising edges only) |
| coarse[3:0], fine[6:0] | out | to the macro's code pins: the trial code while busy, otherwise the committed code (a register written only when a search converges; an aborted search, or one cut by ref_ok, leaves it as it was) |
| busy | out | high from the edge that takes start to the end of the search (three edges after its last period), or until ref_ok falls |
| done | out | set at the end of every search (converged or aborted), held until the next start; a search cut by ref_ok ends with done and err low |
| err | out | set with done when the search was aborted; the committed code stays the one held before the search |

## Block diagram

```
            pd ──┬───────────────┬──────────────────────┬───────────────────────┐
                 │               │                      │                       │
  fine0..6 ─► gt_fine ── rtop ─► gt_bias ── vbp ──┬─► gt_coarse ◄── coarse0..3   │
             [drawn]      ▲      [drawn]          │   [drawn]                    │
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
                                   ▼ clk ──────────► gt_cal (rco) ◄── clk_ref 32 MHz, rst_n, ref_ok, start
                                                       │
                                      coarse[3:0], fine[6:0] ──► the macro's code pins; busy, done, err
```

How it works: the bias loop sets I_R = Vgs(MN1) / R with R the fine trim's resistor; the charge current
k I_R ramps one timing capacitor at a time; its sense transistor (MN4 or MN9, the same device as MN1 in one
common-centroid trio) trips its current comparator when V(C) reaches Vgs(MN1), so Vgs cancels and each
half period is R C / k plus a small delay t_d of the clamped latch and the restorer:

    f(coarse, fine) = k / (2 R_eff C + 2 k t_d)        (model/gartick_model.py)

## Calibration procedure and timing

1. Power the macro up (pd = 0) and wait for clk: the first whole period ends within 100 us of a pd
   release that follows at least 20 us of power-down, or of a 10 us supply ramp (rows startup_pd,
   startup_ramp; worst 81.8 us at slow).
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
     five walk periods): one period's count carries 0.8 to 1.2 counts rms of jitter (the noise bench's
     estimate, 23.7 to 36.7 ns at each corner's code nearest 31.25 kHz), and the mean
     of seven brings the search within 5 counts (row calibration_error). The end takes three clk_ref
     edges after E, the edge that takes the last period (2 to 3 reference cycles after its rco edge): at
     E+1 the final code is on the pins (the trial code), at E+2 it is committed, at E+3 done rises and
     busy falls; done comes 5 to 6 reference cycles (about 0.2 us) after the last rco edge.
4. An rco edge sooner than 256 reference cycles after the last accepted one is a glitch, not a period. No
   accepted edge for 4095 cycles, or a saturated period, aborts the search: err and done rise and the code
   held before the search returns (rows logic_bench; design review R5, C3).
5. The reference may stop at any time (pd_xo, or the radio's reference stopping): drive ref_ok low while
   clk_ref is stopped. ref_ok's fall clears busy and the search asynchronously, so the committed code is
   on the pins at once, with no clock, for the whole sleep; when clk_ref runs again and ref_ok rises, the
   logic stays idle (no stale search resumes) and takes a start from the third clk_ref edge after ref_ok's
   rise; that start begins a fresh search of 16 periods. A loss from E+1 of a search's end on still writes
   its result (the committed code at E+2, done at E+3, on the first edges after the clock runs again); a
   loss before E+1 leaves the committed code as it was, with done and err low (logic bench: clk_ref
   stopped in each state of a search for 1 us, 100 us and 10 ms; design review X2).

The code is held after done; the macro's frequency then drifts with temperature and supply only (rows
drift, supply). Recalibrate after a temperature change of more than a few degrees where 5 counts matter:
the drift over 0 to 70 C reaches 1.95 % (20 counts; CI run of f6fa8ff).

## Rows of the specification

Each row of the configurations in `signoff/` (the locked limits of the specification and the project's
own rows) with its figure at each corner. 'transistors' is the whole macro or a block on transistors:
the whole drawn macro's extraction (the six blocks and the routes between them) or a block's own extraction.
'model' rows judge the Python model whose parameters come from block runs on the blocks' extractions, with
the drawn routes' loads, at the same corner; 'gt_cal' rows judge the logic. Stretch rows gate nothing.

<!-- rows: generated by tools/datasheet_table.py, do not edit -->
Figures of the CI run of a clean clone of 5ecba02, 2026-12-24; a corner with several values (temperatures, samples, codes) gives the least and the greatest and their count.

| row | limit | unit | tt | slow | fast | taken from | bench |
|---|---|---|---|---|---|---|---|
| function_tt | at most 5 | counts | 0.5875 | - | - | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | top |
| function | at most 5 | counts | 0.7467 to 0.8048 (2) | 0.0005169 to 0.2204 (2) | 0.02844 to 0.5011 (2) | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | trim |
| fine_step | at most 0.4 | % | 0.1926 to 0.1934 (2) | 0.1936 to 0.1945 (2) | 0.192 to 0.1981 (2) | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | trim |
| nearest_code | at most 0.25 | % | 0.07297 to 0.07853 (2) | 5.047e-05 to 0.02153 (2) | 0.002777 to 0.04891 (2) | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | trim |
| mc_start | at least 1 | 1 = starts | 1 to 1 (20) | 1 to 1 (20) | - | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | mc |
| mc_reach_low | at most 25 | kHz | 18.36 to 20.79 (20) | 15.02 to 16.99 (20) | - | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | mc |
| mc_reach_high | at least 40 | kHz | 49.92 to 55.34 (20) | 40.9 to 45.46 (20) | - | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | mc |
| startup_pd | at most 100 | us | 52.37 | 78.22 | 41.69 | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | startup |
| startup_ramp | at most 100 | us | 64.63 | 81.45 | 55.32 | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | startup |
| bias_startup | at most 30 | us | 11.03 | 13.63 | 9.322 | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | bias |
| bias_stability | at least 45 | degrees | 62.04 | 62.83 | 60.19 | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | loop |
| power | at most 400 | nW | 271 | - | - | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | power |
| supply | at most 3 | %/V | 2.055 | 2.513 | 1.989 | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | supply |
| drift | at most 8 | % | 1.916 | 1.828 | 1.948 | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | drift |
| drift_stretch (stretch) | at most 2 | % | 1.916 | 1.828 | 1.948 | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | drift |
| jitter_stretch (stretch) | at most 64 | ns rms | 27.22 | 23.29 | 36.34 | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | noise |
| model_agreement | at most 1.5 | % | 0.4607 | 0.479 | 0.3325 | model from block runs, against transistors | model |
| calibration_error | at most 5 | counts | 1.862 | 1.67 | 1.957 | model with gt_cal (Icarus) | cal |
| calibration_iterations | at most 16 | periods | 16 | 16 | 16 | model with gt_cal (Icarus) | cal |
| logic_bench | at most 0 | cases | 0 | - | - | gt_cal (Icarus) | logic |
| logic_reset | at most 0 | outputs | 0 | - | - | gt_cal (Icarus) | logic |
| flow_routed | at most 0 | violations | 0 | - | - | gt_cal (OpenROAD, sky130hd) | flow |
| flow_setup | at least 0 | ns | 2.386 | - | - | gt_cal (OpenROAD, sky130hd) | flow |
| flow_hold | at least 0 | ns | 0.0936 | - | - | gt_cal (OpenROAD, sky130hd) | flow |
| restart_after_supply_loss | at most 100 | us | 56.35 | 62.82 | 55.32 | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | startup |
| bias_restart_after_supply_loss | at most 30 | us | 10.8 | 13.63 | 8.94 | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | bias |
| step_first_period (stretch) | at most 4 | counts | 29.61 | 32.56 | 28.9 | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | step |
| step_second_period (stretch) | at most 1 | counts | 0.003912 | 0.003821 | 0.004553 | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | step |
| fine_step_rises | at least 0.01 | % | 0.1649 to 0.1653 (2) | 0.1645 to 0.1649 (2) | 0.165 to 0.1654 (2) | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | trim |
| mc_glitches | at most 0 | runts and glitch periods | 0 to 0 (20) | 0 to 0 (20) | - | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | mc |
| model_code_sense | at least 1 | % | 3.419 | 3.474 | 3.327 | model from block runs, against transistors | model |
| model_params_committed | at most 0.1 | % | 0 | 0 | 0 | model from block runs, against transistors | model |
| model_coarse_units | at most 5 | % | 0.446 | 0.4777 | 1.228 | model from block runs, against transistors | model |
| macro_area | at most 35000 | um2 | layout: 3.435e+04 | - | - | transistors, gartick_macro extracted | gartick |
| macro_function_tt | at most 5 | counts | 0.5875 | - | - | transistors, gartick_macro extracted | top |
| macro_model_agreement | at most 1.5 | % | -0.371 | -0.3617 | -0.4364 | transistors, gartick_macro extracted | top |
| startup_clean | at most 0 | periods | 0 | 0 | 0 | transistors, gartick_macro extracted | startup |
| fine_lsb | at most 0.4 | % | 0.2093 | 0.2092 | 0.2092 | transistors, gt_fine extracted | fine |
| fine_monotonic | at least 0.05 | % | 0.1653 | 0.1653 | 0.1653 | transistors, gt_fine extracted | fine |
| core_delay | at most 0.5 | us | 0.3332 | 0.4062 | 0.2266 | transistors, gt_core extracted | core |
| latch_offset_cold | at most 0.5 | % of f (sigma) | slow (sigma of 30 samples): 0.4651 | - | - | transistors, gt_core extracted | latch |
| latch_offset_hot | at most 0.5 | % of f (sigma) | tt (sigma of 30 samples): 0.6441; fast (sigma of 30 samples): 0.7037 | - | - | transistors, gt_core extracted | latch |
| tcap_charge | at most 1.5 | % | 1.093 | 0.9166 | 1.267 | transistors, gt_tcap extracted | tcap |
| bias_block_start | at most 30 | us | 2.964 | 7.754 | 1.921 | transistors, gt_bias extracted | bias |
| coarse_units | at most 0.5 | % | 0.1214 | 0.1507 | 0.1541 | transistors, gt_coarse extracted | units |
| restore_edges | at most 20 | ns | 5.562 | 8.724 | 4.143 | transistors, gt_restore extracted | restore |
| restore_short_circuit | at most 0.2 | pC | 0.1406 | 0.1182 | 0.1663 | transistors, gt_restore extracted | restore |
| restore_clean | at least 1 | 1 = clean | 1 | 1 | 1 | transistors, gt_restore extracted | restore |
| restore_clean_mc | at least 1 | 1 = clean | - | 1 to 1 (20) | - | transistors, gt_restore extracted | restore |
| restore_short_circuit_cold_2v0 | at most 0.2 | pC | - | - | 0.1579 | transistors, gt_restore extracted | restore |
| restore_short_circuit_hot_2v0 | at most 0.2 | pC | - | 0.1659 | - | transistors, gt_restore extracted | restore |
| crossing_reach_low | at most 31.25 | kHz | ss_rclow_cold (3sigma of 10 samples): 23.51 to 29.57 (2) | - | - | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | reach |
| crossing_start | at least 1 | 1 = starts | ss_rclow_cold: 1 to 1 (10) | - | - | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | reach |
| crossing_glitches | at most 0 | runts and glitch periods | ss_rclow_cold: 0 to 0 (10) | - | - | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | reach |
| startup_clean | at most 0 | periods | fs_cold_1v6: 0 | - | - | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | brownout |
| restart_after_supply_loss | at most 100 | us | fs_cold_1v6: 71.19 | - | - | transistors (gartick, gt_fine, gt_tcap, gt_core, gt_bias, gt_coarse and gt_restore extracted, other blocks schematic) | brownout |
<!-- rows: end -->

## Curves

Made by `tools/datasheet_plots.py` from one run's bench outputs (`make datasheet-plots`; the run is named in
`docs/datasheet/README.md`).

- Frequency against code, model at each corner with the transistor points: `docs/datasheet/f_vs_code.png`
- Frequency at the default code against temperature and supply: `docs/datasheet/f_vs_temp_supply.png`
- Start-up from power-down release: `docs/datasheet/startup.png`
- A calibration trace, period by period (model with gt_cal, each corner's own part):
  `docs/datasheet/cal_trace.png`; every search of the cal bench (both passes), its final error
  and periods: `docs/datasheet/cal_searches.png`. A whole calibration on transistors at tt (gt_cal in d_cosim):
  `docs/cosim.md`
- The whole macro and the drawn cells: `docs/gartick.png`, `docs/gt_fine.png`, `docs/gt_core.png`,
  `docs/gt_tcap.png`, `docs/gt_bias.png`, `docs/gt_coarse.png`, `docs/gt_restore.png`, from `layout/png.py`
- The curves of docs/datasheet come from the run folder of `signoff run signoff/gartick.toml` in the CI run
  of a clean clone of f6fa8ff, 2026-12-24 (the whole macro's extraction; docs/datasheet/README.md); each
  figure's footer names it

## Power and area

- Power: 271.0 nW analog at tt (1.8 V, 27 C, default code), start-up circuit included, averaged over whole
  periods (row power; the power bench wires the blocks' extractions apart with the drawn routes' loads, to
  sense the restorer's supply apart); the restorer's share 30.6 nW. Power-down: 0.36 / 0.32 / 0.51 nA at
  tt / slow / fast (power and startup benches of the CI run of a clean clone of f6fa8ff, 2026-12-24).
  gt_cal's power is not estimated here (the flow's power report is not read).
- Area: the whole macro 199.24 x 172.41 um, 34,351 um2, aspect 1.16 (`signoff run
  signoff/gartick_macro.toml`, row macro_area, at most 35,000 um2, 2026-12-24). Its blocks (signoff's
  CELL.area_um2, same run): gt_fine 19,981 um2, gt_core 2,628 um2, gt_coarse 2,403 um2, gt_bias 1,490 um2,
  gt_tcap 1,447 um2, gt_restore 1,150 um2; the rest is the channels, straps and gaps. gt_cal on sky130hd
  sits on a die of its own, 123.34 x 123.6 um (flow/config.mk).

## Layout and pin map

![the whole macro's layout](gartick.png)

The macro as drawn (`layout/gartick.tcl`; picture `docs/gartick.png` by `layout/png.py`): gt_fine's
resistor string along the bottom; above it row A (gt_tcap, gt_core, gt_restore) and row B (gt_coarse,
gt_bias), each under a channel of lanes. vss and vdd are met4 straps along the left and right edges, full
height, for the chip's met5 grid. The LEF (`build/layout/gartick.lef`, written by Magic with its
obstructions hiding the inside: no chip routing over the macro on met1 to met4) gives:

| side | pins, in order (x or y in um from the lower left corner) | metal |
|---|---|---|
| left | vss: strap x 0 to 2 (the LEF's pin from y 101.16 to 172.21; the strap runs full height) | met4 |
| right | vdd: strap x 197.04 to 199.04 (likewise); clk at y 121.09, from x 185.0 to the edge | met4; clk met3 |
| top, left to right | coarse0 (x 10.8), coarse1 (13.43), coarse2 (16.05), coarse3 (18.66), pd (133.7) | met3; pd met4 |
| bottom, left to right | fine6 (x 145.53), fine5 (147.33), fine4 (149.13), fine3 (150.93), fine2 (152.73), fine1 (154.53), fine0 (156.33) | met2 |

Views: SPICE `spice/gartick.spice` (by hand); GDS and LEF `build/layout/gartick.gds` and `.lef` (`make
layout`); the extracted netlist `build/extracted/gartick.spice` (`signoff extract signoff/gartick_macro.toml
gartick`); the behavioural Verilog `rtl/gartick_osc.sv` (its include by `make osc-model`).

## Full linearity

The model at all 2,048 codes of each corner (`make linearity`, `docs/linearity.md`): the fine trim is
monotonic at every coarse code, its largest step 0.211 % at tt, slow and fast (the transistors' trim
bench: 0.19 to 0.20 %, row fine_step), DNL under 0.05 LSB, and each coarse code's fine range passes the next
coarse code's bottom by 172 counts or more (the search's guard is 20).

## Not met or not built

As `signoff/pending` stands:

<!-- pending: copied from signoff/pending -->
```
gt_core:spec:latch_offset_hot   the plan's budget for the trip's offset (sigma at most 0.5 % of f) is not met at 70 C: latch.off_pct sigma 0.64 % (tt) and 0.70 % (fast) over 30 samples at 1.6 V, 70 C (met at slow, 1.6 V, 0 C: 0.47 %; `signoff run signoff/gt_core.toml`, 2026-12-24). Tried: the latch of one unit (w 0.5, l 1, clamp 1 : cross 3) from 1.05 to 1.14 % with the old bench; the unit's area doubled (w 0.7, l 1.4): 1.07 % and core_delay 0.534 us at slow (over its 0.5); the latch devices are not the main part, and core_delay binds (docs/design-notes.md, the latch that decides by itself)
step_first_period   own stretch row unmet: step.err1_counts 29.61 / 32.56 / 28.90 counts at tt / slow / fast against 4 (CI run of a clean clone of f6fa8ff, 2026-12-24, the whole macro's extraction), set by the search's first trial, the default code (4,94) to (8,0), which the step bench makes: its first period reads 29 to 33 counts short (a coarse trial read short can only drop bit 3, which the coarse codes' overlap of 170 counts or more covers); the fine MSB up (0 to 64) reads 17.3 / 18.5 / 17.5 counts long (the bias loop settles over a few us); the model carries both and gt_cal spends one settling period after the fine MSB step
td_budget       the plan's budget for the change of t_d over supply (at most 1 %/V) is not met: supply 2.06 / 2.51 / 1.99 %/V at tt / slow / fast at fixed code (the locked row, 3 %/V, is met); over 0 to 70 C drift 1.92 / 1.83 / 1.95 %, within the plan's 2 % (CI run of a clean clone of f6fa8ff, 2026-12-24); the calibration absorbs the static part
coarse_dump_power   the coarse bank's off units still carry their current to the dump node ((15 - c) I_R / 12: about 37 nW at the default code, power 271.0 nW at tt, CI run of a clean clone of f6fa8ff, 2026-12-24); no clean step without it was found in this stage (design notes: gt_coarse)
pierce_xo       part not built: the specification's later work, the 32 MHz Pierce crystal oscillator with power-down and fast start
ci_half_cpu     CI's CPU not yet halved: `bash .ci/run` in clean clones on one 8-core machine, one after the other (2026-12-24): af3b4fb 6,188 CPU s (31 min 3 s), 554615b 4,627 CPU s (25 min 1 s), 75 % of it (later runs of the same netlists and benches: 600431c 4,895, 79 %; 2bf227d 5,432, 88 %, the machine slower) against the aim of 50 %, with three more drawn blocks and the new rows in it. Three cuts made (mc, start-up, brown-out and reach decks at 50 ns where no figure resolves 0.1 %, the latch bench at 100 ns; the trim search at 37 % of its CPU; the restorer's rows judged once); what is left is the decks that resolve 0.1 % (step 606 s, trim 591 s, drift and supply 351 s at 20 ns) and the 40 mismatch transients (952 s); docs/ci-time.md
ci_stage4_cpu   CI's CPU not at or under stage 4's: `bash .ci/run` in clean clones on one 8-core machine, one after the other, nothing else running (2026-12-24): c53bed0 3,677 CPU s (19 min 40 s), f6fa8ff 4,673 CPU s (24 min 45 s), 127 % of it; longest run the step bench at slow, 240 s. The drawn gt_fine costs each macro simulation about 30 % (237 stripes of the kit's four-element model: drift bench at tt 60.3 against 78.1 CPU s); tried: the blocks wired apart with the routes' loads (78.9 s, the same), fewer stripes (not possible within the area: R_fix needs at least 171 stripes of res_high_po at the macro's width), the cal bench from the committed parameter sets (signoff refuses a command bench's figures that do not read the run's netlist, rightly; about 30 s a corner at most); docs/design-notes.md, CI's CPU with gt_fine drawn; docs/ci-time.md
trio_gate_side  design review minor item not done: MN1's gate contact is still drawn below its fingers and the sense devices' above (a small asymmetry in the trio); moving it puts the rtop strap beside the c1/c2 straps, against the shielding of design review S5
```
<!-- pending: end -->
