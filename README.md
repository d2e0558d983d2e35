# Gartick: a 31.25 kHz wake-up timer for SKY130

Gartick is an always-on wake-up timer macro for a SKY130 sensor-node chip: a current-comparator RC
oscillator that keeps a 31.25 kHz clock at a few hundred nanowatts while the rest of the chip sleeps, with a
4-bit coarse and a 7-bit fine trim by which calibration logic brings it to within 5 cycles of a 32 MHz
reference in 1024. It is hand-written SPICE at transistor level on the sky130A kit, simulated in ngspice.

What sets it apart: each timing capacitor drives a sense transistor (MN4, MN9) that is the same device as
the bias loop's threshold transistor MN1, laid as one common-centroid trio. The bias sets
I_R = Vgs(MN1) / R; the comparator trips when the sense current reaches I_R, that is when V(C) = Vgs(MN1),
so Vgs cancels and the period follows R times C. The cross-coupled latch that the comparators feed has its
outputs clamped low (about 0.5 V), so its delay is a small charge moved by I_R.

This is the first cut: every analog block is transistors and runs in the whole macro at all three corners;
nothing is drawn yet, and the calibration logic, the model and the flow are still to come (see
`signoff/pending`).

## Block diagram

```
            pd ──┬───────────────┬──────────────────────┬───────────────────────┐
                 │               │                      │                       │
  fine0..6 ─► gt_fine ── rtop ─► gt_bias ── vbp ──┬─► gt_coarse ◄── coarse0..3   │
             (7-bit R,    ▲      (self-biased,    │   (4-bit PMOS bank:          │
              res_high_po)│       start-up, pd)   │    ichg = (11 + c)/12 I_R)   │
                          │        │ nref         │        │ ichg                │
                          │        ▼              │        ▼                     │
                          └──── gt_core ◄─────────┤    gt_tcap ◄──── q, qb ───┐  │
                                (MN1/MN4/MN9 trio,│    (C1, C2: MIM; steering │  │
                                 2 current        │     and discharge)        │  │
                                 comparators,     │        │ c1, c2           │  │
                                 clamped latch) ◄─┼────────┘                  │  │
                                   │ vclk, vclkb  │                           │  │
                                   ▼              ▼                           │  │
                                 gt_restore (regenerative level restorer) ────┴──┘
                                   │
                                   ▼ clk (31.25 kHz, full swing)
```

Ports of the macro (`spice/gartick.spice`): `vdd vss pd coarse0..3 fine0..6 clk`. pd = 1 powers down
(clk low, no static current beyond leakage); f rises with both codes; the default code is coarse 4, fine 64.

## Results (schematic, first cut)

Every figure is from the schematic (estimated wire loads, kit devices, no layout yet), made by
`signoff sim signoff/gartick.toml BENCH --corner C` on 2026-12-22, one ngspice thread a run, and made again
by the whole `signoff run` of `.ci/run` in a clean clone of the same sources (2026-12-22,
SIGNOFF OPEN, 913 s), which gave the same figures. Corners of the locked table: tt (1.8 V, 27 C), slow (ss, 1.6 V, 0 C, R and C high),
fast (ff, 2.0 V, 70 C, R and C low). `signoff run` in CI makes them all again.

Since then gt_tcap is drawn (`layout/gt_tcap.tcl`, picture `docs/gt_tcap.png`), and every bench of
`signoff/gartick.toml` simulates its extracted layout. Only the top bench has been run again with it:
`signoff sim signoff/gartick.toml top --corner tt` (2026-12-23) gives 31.114 kHz, count_err 4.47 counts
(function_tt met; 0.37 counts on the schematic). The other figures below are the schematic's.

| row (bench.figure) | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| function_tt (top.count_err), default code from pd release | <= 5 counts | 0.37 (31.261 kHz, duty 50.0 %) | - | - | met |
| function (trim.count_err), found code, 0 and 70 C | <= 5 counts | 0.49 / 0.19 | 0.46 / 0.44 | 0.24 / 0.007 | met |
| fine_step (trim.fine_step_pct), 0 and 70 C | <= 0.4 % | 0.12 / 0.13 | 0.18 / 0.12 | 0.11 / 0.12 | met |
| nearest_code (trim.nearest_pct), 0 and 70 C | <= 0.25 % | 0.060 / 0.019 | 0.045 / 0.022 | 0.013 / 0.001 | met |
| mc_start (mc.started), 20 samples, 1.6 V 70 C | all start | 20 of 20 | 20 of 20 | - | met |
| mc_reach_low (mc.f_lo_khz), 20 samples | <= 25 kHz | 20.25 to 22.25 | 16.53 to 18.10 | - | met |
| mc_reach_high (mc.f_hi_khz), 20 samples | >= 40 kHz | 51.34 to 56.76 | 42.02 to 46.34 | - | met |
| startup_pd (startup.pd_us), later of two releases | <= 100 us | 33.9 | 61.4 | 23.6 | met |
| startup_ramp (startup.ramp_us), later of two ramps | <= 100 us | 47.1 | 65.3 | 35.4 | met |
| bias_startup (bias.start_us), latest of three starts | <= 30 us | 12.7 | 14.4 | 11.0 | met |
| bias_stability (loop.pm_deg) | >= 45 degrees | 111.3 | 113.6 | 110.3 | met |
| power (power.analog_nw), tt only | <= 400 nW | 232.1 (restorer 18.0) | - | - | met |
| supply (supply.sens_pct_per_v) | <= 3 %/V | 1.94 | 2.26 | 1.43 | met |
| drift (drift.max_pct) | <= 8 % | 2.72 | 2.26 | 4.63 | met |
| drift_stretch (drift.max_pct), stretch | <= 2 % | 2.72 | 2.26 | 4.63 | missed (stretch) |
| jitter_stretch (noise.jitter_ns), an estimate from .noise | <= 64 ns rms | 29.2 | 29.5 | 33.4 | met (stretch) |
| model_agreement, calibration_*, logic_*, flow_* | see the table | - | - | - | not built (pending) |

The project's own rows (`signoff/gartick.toml`):

| row (bench.figure) | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| restart_after_supply_loss (startup.ramp2_us) | <= 100 us | 47.1 | 60.8 | 35.4 | met |
| bias_restart_after_supply_loss (bias.start4_us) | <= 30 us | 10.4 | 12.7 | 9.0 | met |
| startup_clean (startup.short_periods) | 0 | 0 | 0 | 0 | met |
| restore_edges (restore.edge_ns) | <= 20 ns | 3.6 | 5.1 | 2.5 | met |
| restore_short_circuit (restore.qsc_pc) | <= 0.2 pC | 0.12 | 0.10 | 0.16 | met |
| restore_clean (restore.clean_edges) | 1 | 1 | 1 | 1 | met |
| step_first_period (step.err1_counts), stretch | <= 4 counts | 4.41 | 2.70 | 5.89 | missed at tt and fast (stretch) |
| step_second_period (step.err2_counts), stretch | <= 1 count | 0.51 | 0.36 | 0.83 | met (stretch) |

## Use

Two commands do everything on a fresh machine with the sky130A kit under `$PDK_ROOT`:

```
make demo      # the main job: the whole macro at the typical corner (frequency, count error, power)
make layout    # the drawn cells: batch Magic runs each layout/CELL.tcl into build/layout/CELL.gds
bash .ci/run   # the tests: installs what is missing, runs the unit tests, signoff run, the pending list
```

`bash .ci/run` installs make, ngspice and python3 where missing and the pinned Python packages, then runs
`make test`: the pytest tests of the project's measurements, `signoff run` whole on each configuration in
`signoff/`, and the list `signoff/pending`.

The project needs **`signoff`**, the machine's tested sign-off command (`signoff help`). It runs the
benches in `signoff/gartick.toml` at the corners of the locked specification table
(`signoff/gartick.limits.toml`, an unedited copy) and ends with one verdict line. Only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which CI
prints: the rows not met yet, with their best figures, and the parts not built yet.

## Layout of the repository

- `spice/`: one block a file (`gt_bias`, `gt_fine`, `gt_core`, `gt_tcap`, `gt_coarse`, `gt_restore`), each
  not yet drawn with its estimated wire loads in `gt_X_wires.spice`; `gartick.spice` is the top, wiring only.
- `layout/`: a Magic Tcl script for each drawn cell (`gt_tcap.tcl`), placing the kit's device generators
  and wiring them by hand; `png.py` renders a built GDS to the PNG in `docs/`. `signoff/gt_tcap.toml`
  holds the drawn cell's DRC, LVS and its block bench (`benches/tcap_tb.sp`).
- `benches/`: ngspice decks (`top`, `power`, `startup`, `supply`, `drift`, `step`, `mc`, `bias`, `loop`,
  `noise`, block benches), the trim search (`trim.py`, a command bench) and `figures.py` (figures from
  the decks' waveforms); `benches/lib/drive.spice`: pin drivers and loads.
- `gartick/measure.py`: clock measurements; `tests/`: their tests, the trim search's arithmetic, the
  power bench's wiring, and the planted fault in `tests/faults/`.
- `docs/design-notes.md`: every design failure met, its cause and fix; `docs/review.md`: the design
  review's findings and what shows each handled; `docs/ci-time.md`: the CI time budget;
  `doc/design_review.rst`: later review cases.
