# Gartick: a 31.25 kHz wake-up timer for SKY130

Gartick is an always-on wake-up timer macro for a SKY130 sensor-node chip: a current-comparator RC
oscillator that keeps a 31.25 kHz clock at a few hundred nanowatts while the rest of the chip sleeps, with a
4-bit coarse and a 7-bit fine trim by which calibration logic brings it to within 5 cycles of a 32 MHz
reference in 1024. It is hand-written SPICE at transistor level on the sky130A kit, simulated in ngspice.

What sets it apart: each timing capacitor drives a sense transistor (MN4, MN9) that is the same device as
the bias loop's threshold transistor MN1, laid as one common-centroid trio. The bias sets
I_R = Vgs(MN1) / R; the comparator trips when the sense current reaches I_R, that is when V(C) = Vgs(MN1),
so Vgs cancels and the period follows R times C. The cross-coupled latch that the comparators feed has its
outputs clamped low (about 0.4 V), so its delay is a small charge moved by I_R.

All six analog blocks are drawn, and the macro is assembled whole: gt_core (the trio, the comparators,
the clamped latch and the presets), gt_tcap (the two MIM timing capacitors and their switches), gt_bias
(the self-biased current source and its start-up), gt_coarse (the coarse bank's unit array), gt_restore
(the level restorer) and gt_fine (the fine-trim res_high_po string and its switches) are Magic layouts
built from the kit's device generators by the scripts in `layout/`, and `layout/gartick.tcl` places them
and draws the routes between them, the supply straps and the pins by hand: 199.24 x 172.41 um (34,351 um2,
aspect 1.16), zero DRC errors, an LVS match of the whole macro against `spice/gartick.spice`, a LEF that
Magic writes and signoff checks. Every bench that instantiates the macro simulates the whole macro's
extraction, the routes included. The calibration logic `gt_cal`
(`rtl/gt_cal.sv`) times each period of clk against a 32 MHz reference and searches the code; a Python model
of frequency against code (`model/`), fitted from short block runs at each corner, carries it in the
calibration and logic benches (cocotb in Icarus), and `flow/run.sh` takes gt_cal through the stock
OpenROAD flow on sky130hd. The datasheet is `docs/datasheet.md` (pins, block diagram, calibration
procedure, every row with its figures, curves in `docs/datasheet/`).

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
                                   ▼ clk (31.25 kHz, full swing)
```

Ports of the macro (`spice/gartick.spice`): `vdd vss pd coarse0..3 fine0..6 clk`. pd = 1 powers down
(for at least 20 us; clk low, no static current beyond leakage); f rises with both codes; the default code
is coarse 4, fine 94 (its one source: gt_cal's reset parameters in `rtl/gt_cal.sv`), the code nearest
31.25 kHz at tt on the whole macro's extraction.
Pins of gt_cal (`rtl/gt_cal.sv`, synchronous to clk_ref): `clk_ref rst_n ref_ok start rco` in, `coarse[3:0]
fine[6:0] busy done err` out. The code pins show the trial code while busy, otherwise the committed code (a
register written only when a search converges). ref_ok is high while clk_ref runs (tie it high where the
reference never stops); its fall clears busy and the search asynchronously, with no clock edge, so the
committed code is on the pins at once for as long as clk_ref is stopped; its rise is released through two
flops, and a start is taken from the third clk_ref edge after it, beginning a fresh search (no stale count
resumes). rst_n clears every register asynchronously, its release synchronised the same way. The
datasheet's pin table and calibration procedure give the timing.
[drawn]: the cell is a Magic layout (`layout/CELL.tcl`, pictures `docs/CELL.png`, made by `layout/png.py`),
simulated as its extraction.

## The macro drawn

![the whole macro's layout](docs/gartick.png)

`docs/gartick.png` (generated by `layout/png.py` from `build/layout/gartick.gds`): gt_fine's 237 resistor
stripes fill the bottom; above the channel of lanes F, row A holds gt_tcap (its MIMs at the left), gt_core
and gt_restore; above channel M, row B holds gt_coarse and gt_bias. vss and vdd run on met4 straps along the
left and right edges, full height, for a chip's met5 grid. The timing nodes c1 and c2 run on met4 along the
tops of gt_tcap and gt_core, away from q, qb and clk; rtop runs in channel F's lowest lane, under row A.

Pin map (`build/layout/gartick.lef`, x and y in um from the lower left corner, 199.24 x 172.41):

| side | pins, in order | metal |
|---|---|---|
| left | vss: a 2 um strap, x 0 to 2, full height (in the LEF from y 101.16, the rest under its OBS) | met4 |
| right | vdd: a 2 um strap, x 197.04 to 199.04, full height (likewise); clk at y 121.09, from x 185.0 | met4; clk met3 |
| top, left to right | coarse0 (x 10.8), coarse1 (13.43), coarse2 (16.05), coarse3 (18.66), pd (133.7) | met3; pd met4 |
| bottom, left to right | fine6 (x 145.53), fine5 (147.33), fine4 (149.13), fine3 (150.93), fine2 (152.73), fine1 (154.53), fine0 (156.33) | met2 |

The views, each made by one command (nothing generated is committed but the PNGs and their generators):

| view | file | made by |
|---|---|---|
| SPICE (schematic) | `spice/gartick.spice` and `spice/gt_*.spice` | written by hand |
| GDS | `build/layout/gartick.gds` | `make layout` |
| LEF | `build/layout/gartick.lef` | `make layout` (Magic's `lef write -hide` in `layout/gartick.tcl`) |
| extracted netlist | `build/extracted/gartick.spice` | `signoff extract signoff/gartick_macro.toml gartick` |
| behavioural Verilog | `rtl/gartick_osc.sv` (with `rtl/gartick_osc_params.svh`) | by hand; its include by `make osc-model` |
| calibration logic | `rtl/gt_cal.sv` | by hand; through the flow by `make flow` |

## Results

Every figure below comes from one run: `bash .ci/run` in a clean clone (empty HOME) of commit 5ecba02,
2026-12-24 (32 min 6 s on 8 cores, 6,169 CPU seconds, not measured beside another commit; the comparison
of CI's CPU is in `docs/ci-time.md`), that run's `signoff run` of each configuration, tabled from its
`spec/values.csv` by `tools/results_table.py` (this table is generated). Every bench that instantiates the macro simulates the whole drawn macro's extraction
(`gartick` listed with its layout: the six drawn blocks and the routes between them); the block benches
simulate their block's extraction. The model, calibration and logic rows judge the Python model (its
parameters from block runs on the blocks' extractions with the drawn routes' loads, `gartick_wires`) with
gt_cal in Icarus; the flow rows judge gt_cal through the stock OpenROAD flow. Corners of the locked table:
tt (1.8 V, 27 C), slow (ss, 1.6 V, 0 C, R and C high), fast (ff, 2.0 V, 70 C, R and C low). Where a corner
has several values (the trim rows at 0 and 70 C, the 20 mismatch samples at 1.6 V, 70 C) the column gives
the least and the greatest and their count.

Verdicts of that run: `gartick.toml`, `gartick_macro.toml`, `gt_fine.toml`, `gt_tcap.toml`, `gt_bias.toml`,
`gt_coarse.toml`, `gt_restore.toml`, `crossing_reach.toml` and `brownout.toml` SIGNOFF PASS (gartick: 29
of 29 spec items, the three planted faults of its configuration caught; gartick_macro: DRC, LVS of the whole
macro, its LEF, area and rows); `gt_core.toml` SIGNOFF OPEN, its one open row the latch's offset at 70 C
(latch_offset_hot, 0.64 / 0.70 % of f against the plan's 0.5 %, on the pending list). The four planted
faults are caught: the start-up kick not re-armed (schematic and layout) fails bias_startup; gt_tcap's
plates swapped fail LVS; one coarse branch at half its units (schematic and layout) fails model_code_sense;
the fine bits' comparison turned round fails logic_bench. Every locked transistor row is met on the whole
macro's extraction at tt, slow and fast, and calibration_error (1.86 / 1.67 / 1.96 counts against 5, the
worst over 100 noise draws of each corner's three worst cases) with it.

| configuration | row | unit | tt | slow | fast | other |
|---|---|---|---|---|---|---|
| gartick | function_tt | counts | 0.5875 | - | - | - |
| gartick | function | counts | 0.7467 to 0.8048 (2) | 0.0005169 to 0.2204 (2) | 0.02844 to 0.5011 (2) | - |
| gartick | fine_step | % | 0.1926 to 0.1934 (2) | 0.1936 to 0.1945 (2) | 0.192 to 0.1981 (2) | - |
| gartick | nearest_code | % | 0.07297 to 0.07853 (2) | 5.047e-05 to 0.02153 (2) | 0.002777 to 0.04891 (2) | - |
| gartick | mc_start | 1 = starts | 1 to 1 (20) | 1 to 1 (20) | - | - |
| gartick | mc_reach_low | kHz | 18.36 to 20.79 (20) | 15.02 to 16.99 (20) | - | - |
| gartick | mc_reach_high | kHz | 49.92 to 55.34 (20) | 40.9 to 45.46 (20) | - | - |
| gartick | startup_pd | us | 52.37 | 78.22 | 41.69 | - |
| gartick | startup_ramp | us | 64.63 | 81.45 | 55.32 | - |
| gartick | bias_startup | us | 11.03 | 13.63 | 9.322 | - |
| gartick | bias_stability | degrees | 62.04 | 62.83 | 60.19 | - |
| gartick | power | nW | 271 | - | - | - |
| gartick | supply | %/V | 2.055 | 2.513 | 1.989 | - |
| gartick | drift | % | 1.916 | 1.828 | 1.948 | - |
| gartick | drift_stretch | % | 1.916 | 1.828 | 1.948 | - |
| gartick | jitter_stretch | ns rms | 27.22 | 23.29 | 36.34 | - |
| gartick | model_agreement | % | 0.4607 | 0.479 | 0.3325 | - |
| gartick | calibration_error | counts | 1.862 | 1.67 | 1.957 | - |
| gartick | calibration_iterations | periods | 16 | 16 | 16 | - |
| gartick | logic_bench | cases | 0 | - | - | - |
| gartick | logic_reset | outputs | 0 | - | - | - |
| gartick | flow_routed | violations | 0 | - | - | - |
| gartick | flow_setup | ns | 2.386 | - | - | - |
| gartick | flow_hold | ns | 0.0936 | - | - | - |
| gartick | restart_after_supply_loss | us | 56.35 | 62.82 | 55.32 | - |
| gartick | bias_restart_after_supply_loss | us | 10.8 | 13.63 | 8.94 | - |
| gartick | step_first_period | counts | 29.61 | 32.56 | 28.9 | - |
| gartick | step_second_period | counts | 0.003912 | 0.003821 | 0.004553 | - |
| gartick | fine_step_rises | % | 0.1649 to 0.1653 (2) | 0.1645 to 0.1649 (2) | 0.165 to 0.1654 (2) | - |
| gartick | mc_glitches | runts and glitch periods | 0 to 0 (20) | 0 to 0 (20) | - | - |
| gartick | model_code_sense | % | 3.419 | 3.474 | 3.327 | - |
| gartick | model_params_committed | % | 0 | 0 | 0 | - |
| gartick | model_coarse_units | % | 0.446 | 0.4777 | 1.228 | - |
| gartick_macro | macro_area | um2 | - | - | - | layout: 3.435e+04 |
| gartick_macro | macro_function_tt | counts | 0.5875 | - | - | - |
| gartick_macro | macro_model_agreement | % | -0.371 | -0.3617 | -0.4364 | - |
| gartick_macro | startup_clean | periods | 0 | 0 | 0 | - |
| gt_fine | fine_lsb | % | 0.2093 | 0.2092 | 0.2092 | - |
| gt_fine | fine_monotonic | % | 0.1653 | 0.1653 | 0.1653 | - |
| gt_core | core_delay | us | 0.3332 | 0.4062 | 0.2266 | - |
| gt_core | latch_offset_cold | % of f (sigma) | - | - | - | slow (sigma of 30 samples): 0.4651 |
| gt_core | latch_offset_hot | % of f (sigma) | - | - | - | tt (sigma of 30 samples): 0.6441; fast (sigma of 30 samples): 0.7037 |
| gt_tcap | tcap_charge | % | 1.093 | 0.9166 | 1.267 | - |
| gt_bias | bias_block_start | us | 2.964 | 7.754 | 1.921 | - |
| gt_coarse | coarse_units | % | 0.1214 | 0.1507 | 0.1541 | - |
| gt_restore | restore_edges | ns | 5.562 | 8.724 | 4.143 | - |
| gt_restore | restore_short_circuit | pC | 0.1406 | 0.1182 | 0.1663 | - |
| gt_restore | restore_clean | 1 = clean | 1 | 1 | 1 | - |
| gt_restore | restore_clean_mc | 1 = clean | - | 1 to 1 (20) | - | - |
| gt_restore | restore_short_circuit_cold_2v0 | pC | - | - | 0.1579 | - |
| gt_restore | restore_short_circuit_hot_2v0 | pC | - | 0.1659 | - | - |
| crossing_reach | crossing_reach_low | kHz | - | - | - | ss_rclow_cold (3sigma of 10 samples): 23.51 to 29.57 (2) |
| crossing_reach | crossing_start | 1 = starts | - | - | - | ss_rclow_cold: 1 to 1 (10) |
| crossing_reach | crossing_glitches | runts and glitch periods | - | - | - | ss_rclow_cold: 0 to 0 (10) |
| brownout | startup_clean | periods | - | - | - | fs_cold_1v6: 0 |
| brownout | restart_after_supply_loss | us | - | - | - | fs_cold_1v6: 71.19 |

crossing_reach_low gives the mean less and plus three sigma of its 10 samples (the limit holds the
latter). The latch offset rows give the sigma of the period's change over 30 samples. The macro's area is
34,351 um2 (199.24 x 172.41 um); its blocks (signoff's CELL.area_um2 in that run): gt_fine 19,981 um2,
gt_core 2,628 um2, gt_coarse 2,403 um2, gt_bias 1,490 um2, gt_tcap 1,447 um2, gt_restore 1,150 um2;
pictures in `docs/gartick.png` and `docs/gt_*.png`.

Limits: the locked table's (`signoff/gartick.limits.toml`) and the project's own rows in
`signoff/gartick.toml` and `signoff/*.toml`; stretch rows (drift_stretch, jitter_stretch,
step_first_period, step_second_period) gate nothing. Not met, and listed in `signoff/pending` with their
figures: the latch's offset at 70 C, the stretch row step_first_period, the plan's t_d budget over supply
(td_budget), the coarse bank's dumped current, CI's CPU (against half of af3b4fb's, ci_half_cpu, and
against stage 4's c53bed0: 127 % of it, ci_stage4_cpu), a minor layout item of the trio, and the part not
built (the crystal oscillator). The crossings of the ranges, the process skews and the long mismatch runs
are in `docs/crossings.md` (an earlier netlist: the blocks apart with estimated routes, not run again on the
whole extraction); the model at all 2,048 codes in `docs/linearity.md` (monotonic, largest fine step
0.210 %, coarse overlap 170.6 counts or more, on this stage's parameter sets); a whole calibration on
transistors at tt in `docs/cosim.md` (an earlier core: not run again); the calibration over 1000 noise
draws in `docs/cal-long.md` (an earlier parameter set: not run again).

## Use

Two commands do everything on a fresh machine with the sky130A kit under `$PDK_ROOT`:

```
make demo      # the main job: the whole macro at the typical corner (frequency, count error, power)
bash .ci/run   # the tests: installs what is missing, runs the unit tests, signoff run, the pending list
```

Other targets: `make layout` (batch Magic runs each `layout/CELL.tcl` into `build/layout/CELL.gds`),
`make crossings` and `make mc-long` (runs outside CI at the crossings of the ranges and long mismatch
runs, recorded in `docs/crossings.md`), `make linearity` (the model at all 2,048 codes,
`docs/linearity.md`), `make cosim` (a whole calibration on transistors with gt_cal in ngspice's d_cosim,
`docs/cosim.md`), `make osc-model` (the behavioural model's include regenerated and its bench run),
`make datasheet-plots` and `make datasheet` (the datasheet's curves and its table of rows
from a run folder).

`bash .ci/run` installs make, ngspice, python3, Magic, Netgen, KLayout and Icarus Verilog where missing
and the pinned Python packages (pytest, cocotb), checks that Yosys, OpenROAD and OpenROAD-flow-scripts
(`$FLOW_HOME`) are on the machine, then runs `make test`: the pytest tests of the project's measurements, the layouts
(`make layout`), `signoff run` whole on each configuration in `signoff/` (`gartick.toml`, the macro's rows
on its whole extraction; `gartick_macro.toml`, the whole macro's DRC, LVS, LEF, area and its frequency at
every corner against the model; `gt_core.toml`, `gt_tcap.toml`, `gt_bias.toml`, `gt_coarse.toml`,
`gt_restore.toml` and `gt_fine.toml`, the drawn blocks' DRC, LVS and block rows; `crossing_reach.toml`, the reach at a crossing of passives against transistors;
`brownout.toml`, a clean restart after a supply loss at the process skew fs, 1.6 V, 0 C), and the list `signoff/pending`.

The project needs **`signoff`**, the machine's tested sign-off command (`signoff help`). It runs the
benches in `signoff/gartick.toml` at the corners of the locked specification table
(`signoff/gartick.limits.toml`, an unedited copy) and ends with one verdict line. Only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which CI
prints: the rows not met yet, with their best figures, and the parts not built yet.

## Layout of the repository

- `spice/`: one block a file (`gt_bias`, `gt_fine`, `gt_core`, `gt_tcap`, `gt_coarse`, `gt_restore`);
  `gartick.spice` is the top, wiring only (drawn by `layout/gartick.tcl`); `gartick_wires.spice` holds the
  drawn routes' loads, taken from the macro's extraction, for the runs that wire the blocks apart (the power
  bench and the model's block runs).
- `layout/`: a Magic Tcl script for each drawn cell (`gt_core.tcl`, `gt_tcap.tcl`, `gt_bias.tcl`,
  `gt_coarse.tcl`, `gt_restore.tcl`, `gt_fine.tcl`), placing the kit's device generators and wiring them by
  hand, and `gartick.tcl`, the whole macro: the six blocks placed, the routes, straps and pins drawn by
  hand, the LEF written; `png.py` renders a built GDS to the PNGs in `docs/`.
- `benches/`: ngspice decks (`top`, `power`, `startup`, `supply`, `drift`, `step`, `mc`, `reach`, `bias`,
  `loop`, `noise`, `cosim`, `brownout`, and the block benches `core_tb`, `latch_tb`, `tcap_tb`, `restore_tb`,
  `coarse_tb`, `coarse_units_tb`, `bias_tb`), the noise bench's driver (`noise.py`, at each corner's code
  nearest 31.25 kHz), the trim search
  (`trim.py`, a command bench), the model bench (`model.py`, a command bench: block runs give the model's
  parameters, the macro on transistors at three other codes checks it) and `figures.py` (figures from the
  decks' waveforms); `benches/lib/`: pin drivers, loads, the step, mc and cosim benches' state tables and
  gt_cal's wrapper for d_cosim.
- `model/`: the Python model of frequency against code (`gartick_model.py`: R_eff per fine bit, units per
  coarse branch, C and t_d, the first period after a code step, the jitter estimate), its block runs
  (`blocks.py`), and its parameter sets at tt, slow and fast (`params/*.json`, generated by `make
  model-params` through `write_params.py`).
- `rtl/gartick_osc.sv`: the macro's behavioural model for a chip's digital simulation (not synthesisable; ports pd,
  coarse[3:0], fine[6:0], clk, and vdd, vss where `USE_POWER_PINS` is defined; parameter CORNER): the model's period
  equations at a corner's parameter set, the first period after a code step as the model gives it, clk low in
  power-down and the start-up bench's start time; its numbers in `rtl/gartick_osc_params.svh`, generated by
  `make osc-model` (`tools/osc_params.py`), which also runs its bench with gt_cal in Icarus (`gartick/oscsim.py`,
  `tests/logic/tb_gartick_osc.sv`; judged by `tests/test_osc_model.py` in the unit tests).
- `rtl/gt_cal.sv`: the calibration logic; `flow/`: its stock OpenROAD flow (`run.sh`, `config.mk`,
  `constraint.sdc`, `sta.tcl`, `flow_figures.py`); `benches/logic.py` and `benches/cal.py`: its cocotb
  benches around the model (cases in `tests/logic/`).
- `signoff/`: the configurations CI runs; `crossings/`: the configurations of `make crossings`,
  `make mc-long` and `make cosim`, which CI does not run.
- `gartick/measure.py`: clock measurements; `tools/`: the generators of the README's results table, the CI time
  table, the datasheet's table and curves, and docs/cosim.md's table of periods; `tests/`: their tests, the trim search's arithmetic, the power bench's wiring, and the
  planted faults in `tests/faults/` (a start-up kick not re-armed; gt_tcap's MIM plates swapped; a coarse branch at half its units; the fine bits' comparison of the count turned round).
- `docs/design-notes.md`: every design failure met, its cause and fix; `docs/review.md`: the design
  reviews' findings and what shows each handled; `docs/crossings.md`: the crossings and the long
  mismatch runs; `docs/cosim.md`: the calibration on transistors; `docs/ci-time.md`: the CI time budget; `doc/design_review.rst`: later review cases.
