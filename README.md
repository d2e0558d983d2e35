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

Five of the six analog blocks are drawn: gt_core (the trio, the comparators, the clamped latch and the
presets), gt_tcap (the two MIM timing capacitors and their switches), gt_bias (the self-biased current
source and its start-up), gt_coarse (the coarse bank's unit array) and gt_restore (the level restorer) are
Magic layouts built from the kit's device generators by the scripts in `layout/`, each with zero DRC errors,
an LVS match and a configuration of its own, and every bench of the macro simulates their extracted
netlists. gt_fine (the fine-trim resistor string) stays schematic, and the routes between the blocks are
estimated loads in the top (`gartick_wires`); the whole macro's layout is not drawn yet. The calibration logic `gt_cal`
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
                                   ▼ clk (31.25 kHz, full swing)
```

Ports of the macro (`spice/gartick.spice`): `vdd vss pd coarse0..3 fine0..6 clk`. pd = 1 powers down
(clk low, no static current beyond leakage); f rises with both codes; the default code is coarse 4, fine 91
(its one source: gt_cal's reset parameters in `rtl/gt_cal.sv`).
[drawn]: the cell is a Magic layout (`layout/CELL.tcl`, pictures `docs/CELL.png`, made by `layout/png.py`),
simulated as its extraction; gt_fine is a schematic with estimated wire loads.

## Results

Every figure below comes from one run: `bash .ci/run` in a clean clone (empty HOME) of commit 13f7eb7,
2026-12-23 (50 min 34 s on 8 cores, 10,848 CPU seconds; see `docs/ci-time.md`), that run's `signoff run` of
each configuration, tabled from its `spec/values.csv` by `tools/results_table.py` (this table is
generated). gt_core and gt_tcap are their extracted layouts in every bench (DRC clean, LVS matched);
gt_bias, gt_fine, gt_coarse and gt_restore are schematics with estimated wire loads, and `gartick_wires`
holds the routes between the blocks. The model, calibration and logic rows judge the Python model (its
parameters from block runs on those netlists) with gt_cal in Icarus; the flow rows judge gt_cal through the
stock OpenROAD flow. Corners of the locked table: tt (1.8 V, 27 C), slow (ss, 1.6 V, 0 C, R and C high),
fast (ff, 2.0 V, 70 C, R and C low). Where a corner has several values (the trim rows at 0 and 70 C, the 20
mismatch samples at 1.6 V, 70 C) the column gives the least and the greatest and their count.

Verdicts of that run: `gartick.toml`, `gt_core.toml`, `gt_tcap.toml` and `crossing_reach.toml` all SIGNOFF
PASS (gartick: 35 of 35 spec items; the stretch rows that miss are notes and gate nothing); all four
planted faults caught (the start-up kick not re-armed fails bias_startup, 59 us; gt_tcap's plates swapped
fail LVS; one coarse branch at half its units fails model_code_sense, -15.7 %; the fine bits' comparison of
the count turned round fails logic_bench, 99 cases). Every locked transistor row is met on the extracted
core at tt, slow and fast, and calibration_error (3.04 / 3.62 / 3.05 counts against 5) with it.

| configuration | row | unit | tt | slow | fast | other |
|---|---|---|---|---|---|---|
| gartick | function_tt | counts | 0.3367 | - | - | - |
| gartick | function | counts | 0.4588 to 0.6871 (2) | 0.04338 to 0.6743 (2) | 0.4194 to 0.7995 (2) | - |
| gartick | fine_step | % | 0.1798 to 0.1905 (2) | 0.2058 to 0.2436 (2) | 0.1769 to 0.2213 (2) | - |
| gartick | nearest_code | % | 0.04478 to 0.06706 (2) | 0.004236 to 0.0659 (2) | 0.04094 to 0.07802 (2) | - |
| gartick | mc_start | 1 = starts | 1 to 1 (20) | 1 to 1 (20) | - | - |
| gartick | mc_reach_low | kHz | 18.77 to 21.27 (20) | 15.3 to 17.29 (20) | - | - |
| gartick | mc_reach_high | kHz | 53.22 to 57.97 (20) | 43.56 to 47.41 (20) | - | - |
| gartick | startup_pd | us | 36.47 | 63.92 | 27.5 | - |
| gartick | startup_ramp | us | 45.63 | 64.14 | 33.42 | - |
| gartick | bias_startup | us | 12.79 | 14 | 10.16 | - |
| gartick | bias_stability | degrees | 111.8 | 113.8 | 110.8 | - |
| gartick | power | nW | 267.4 | - | - | - |
| gartick | supply | %/V | 1.75 | 2.191 | 1.224 | - |
| gartick | drift | % | 1.946 | 1.901 | 2.062 | - |
| gartick | drift_stretch | % | 1.946 | 1.901 | 2.062 | - |
| gartick | jitter_stretch | ns rms | 72.42 | 70.49 | 63.89 | - |
| gartick | model_agreement | % | 0.2253 | 0.1875 | 0.2708 | - |
| gartick | calibration_error | counts | 3.039 | 3.62 | 3.053 | - |
| gartick | calibration_iterations | periods | 16 | 16 | 16 | - |
| gartick | logic_bench | cases | 0 | - | - | - |
| gartick | logic_reset | outputs | 0 | - | - | - |
| gartick | flow_routed | violations | 0 | - | - | - |
| gartick | flow_setup | ns | 2.317 | - | - | - |
| gartick | flow_hold | ns | 0.1164 | - | - | - |
| gartick | restart_after_supply_loss | us | 40.19 | 55.82 | 30.8 | - |
| gartick | bias_restart_after_supply_loss | us | 10.54 | 12.77 | 8.816 | - |
| gartick | startup_clean | periods | 0 | 0 | 0 | - |
| gartick | step_first_period | counts | 15.36 | 16.61 | 15.44 | - |
| gartick | step_second_period | counts | 0.002287 | 0.004171 | 0.004317 | - |
| gartick | fine_step_rises | % | 0.1652 to 0.1666 (2) | 0.1366 to 0.1666 (2) | 0.1635 to 0.1653 (2) | - |
| gartick | mc_glitches | runts and glitch periods | 0 to 0 (20) | 0 to 0 (20) | - | - |
| gartick | model_code_sense | % | 3.55 | 3.607 | 3.468 | - |
| gartick | model_coarse_units | % | 0.4465 | 0.4771 | 1.236 | - |
| gartick | restore_edges | ns | 3.405 | 5.266 | 2.577 | - |
| gartick | restore_short_circuit | pC | 0.0753 | 0.06284 | 0.08291 | - |
| gartick | restore_clean | 1 = clean | 1 | 1 | 1 | - |
| gartick | restore_clean_mc | 1 = clean | - | 1 to 1 (20) | - | - |
| gartick | restore_short_circuit_cold_2v0 | pC | - | - | 0.08473 | - |
| gartick | restore_short_circuit_hot_2v0 | pC | - | 0.08975 | - | - |
| gt_core | core_delay | us | 0.2193 | 0.2476 | 0.1474 | - |
| gt_tcap | tcap_charge | % | 1.093 | 0.9166 | 1.267 | - |
| crossing_reach | crossing_reach_low | kHz | - | - | - | ss_rclow_cold (3sigma of 10 samples): 24.54 to 30.83 (2) |
| crossing_reach | crossing_start | 1 = starts | - | - | - | ss_rclow_cold: 1 to 1 (10) |
| crossing_reach | crossing_glitches | runts and glitch periods | - | - | - | ss_rclow_cold: 0 to 0 (10) |

crossing_reach_low gives the mean less and plus three sigma of its 10 samples (the limit holds the
latter).

Limits: the locked table's (`signoff/gartick.limits.toml`) and the project's own rows in
`signoff/gartick.toml` and `signoff/gt_*.toml`; stretch rows (drift_stretch, jitter_stretch,
step_first_period, step_second_period) gate nothing. Not met, and listed in `signoff/pending` with their
figures: the stretch rows step_first_period, drift_stretch (at fast) and jitter_stretch, the plan's t_d
budget (td_budget) and the plan's CI budget in CPU seconds on the machine of the last measure
(ci_cpu_plan). The crossings of the ranges and the long mismatch runs are in `docs/crossings.md`; the model
at all 2,048 codes (monotonic, DNL under 0.05 LSB) in `docs/linearity.md`; a whole calibration on
transistors at tt (gt_cal through d_cosim: final code (6,14), 0.147 counts, 16 periods) in `docs/cosim.md`.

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
`docs/cosim.md`), `make datasheet-plots` and `make datasheet` (the datasheet's curves and its table of rows
from a run folder).

`bash .ci/run` installs make, ngspice, python3, Magic, Netgen, KLayout and Icarus Verilog where missing
and the pinned Python packages (pytest, cocotb), checks that Yosys, OpenROAD and OpenROAD-flow-scripts
(`$FLOW_HOME`) are on the machine, then runs `make test`: the pytest tests of the project's measurements, the layouts
(`make layout`), `signoff run` whole on each configuration in `signoff/` (`gartick.toml`, the macro's rows;
`gt_core.toml`, `gt_tcap.toml`, `gt_bias.toml`, `gt_coarse.toml` and `gt_restore.toml`, the drawn cells' DRC,
LVS and block rows; `crossing_reach.toml`, the reach at a crossing of passives against transistors;
`brownout.toml`, a clean restart after a supply loss at the process skew fs, 1.6 V, 0 C), and the list `signoff/pending`.

The project needs **`signoff`**, the machine's tested sign-off command (`signoff help`). It runs the
benches in `signoff/gartick.toml` at the corners of the locked specification table
(`signoff/gartick.limits.toml`, an unedited copy) and ends with one verdict line. Only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which CI
prints: the rows not met yet, with their best figures, and the parts not built yet.

## Layout of the repository

- `spice/`: one block a file (`gt_bias`, `gt_fine`, `gt_core`, `gt_tcap`, `gt_coarse`, `gt_restore`); the
  schematic block's estimated wire loads in `gt_fine_wires.spice`; `gartick.spice` is the top, wiring only,
  with the routes between the blocks in `gartick_wires.spice`.
- `layout/`: a Magic Tcl script for each drawn cell (`gt_core.tcl`, `gt_tcap.tcl`, `gt_bias.tcl`,
  `gt_coarse.tcl`, `gt_restore.tcl`), placing the kit's
  device generators and wiring them by hand; `png.py` renders a built GDS to the PNGs in `docs/`.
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
