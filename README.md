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

The core is drawn: gt_core (the trio, the comparators, the clamped latch and the presets) and gt_tcap (the
two MIM timing capacitors and their switches) are Magic layouts built from the kit's device generators by
the scripts in `layout/`, with zero DRC errors and an LVS match, and every bench of the macro simulates
their extracted netlists. gt_bias, gt_fine, gt_coarse and gt_restore stay schematic, and the routes between
the blocks are estimated loads in the top (`gartick_wires`). The calibration logic, the model and the flow
are the next stage (see `signoff/pending`).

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
                                [drawn]           │    [drawn]                │  │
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
(clk low, no static current beyond leakage); f rises with both codes; the default code is coarse 4, fine 77.
[drawn]: the cell is a Magic layout (`layout/CELL.tcl`, pictures `docs/gt_core.png` and `docs/gt_tcap.png`,
made by `layout/png.py`), simulated as its extraction; the other blocks are schematics with estimated wire
loads.

## Results

RESULTS_PLACEHOLDER

## Use

Two commands do everything on a fresh machine with the sky130A kit under `$PDK_ROOT`:

```
make demo      # the main job: the whole macro at the typical corner (frequency, count error, power)
bash .ci/run   # the tests: installs what is missing, runs the unit tests, signoff run, the pending list
```

Other targets: `make layout` (batch Magic runs each `layout/CELL.tcl` into `build/layout/CELL.gds`),
`make crossings` and `make mc-long` (runs outside CI at the crossings of the ranges and long mismatch
runs, recorded in `docs/crossings.md`).

`bash .ci/run` installs make, ngspice, python3, Magic, Netgen and KLayout where missing and the pinned
Python packages, then runs `make test`: the pytest tests of the project's measurements, the layouts
(`make layout`), `signoff run` whole on each configuration in `signoff/` (`gartick.toml`, the macro's rows;
`gt_core.toml` and `gt_tcap.toml`, the drawn cells' DRC, LVS and block rows; `crossing_reach.toml`, the
reach at a crossing of passives against transistors), and the list `signoff/pending`.

The project needs **`signoff`**, the machine's tested sign-off command (`signoff help`). It runs the
benches in `signoff/gartick.toml` at the corners of the locked specification table
(`signoff/gartick.limits.toml`, an unedited copy) and ends with one verdict line. Only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which CI
prints: the rows not met yet, with their best figures, and the parts not built yet.

## Layout of the repository

- `spice/`: one block a file (`gt_bias`, `gt_fine`, `gt_core`, `gt_tcap`, `gt_coarse`, `gt_restore`); each
  schematic block's estimated wire loads in `gt_X_wires.spice`; `gartick.spice` is the top, wiring only,
  with the routes between the blocks in `gartick_wires.spice`.
- `layout/`: a Magic Tcl script for each drawn cell (`gt_core.tcl`, `gt_tcap.tcl`), placing the kit's
  device generators and wiring them by hand; `png.py` renders a built GDS to the PNGs in `docs/`.
- `benches/`: ngspice decks (`top`, `power`, `startup`, `supply`, `drift`, `step`, `mc`, `reach`, `bias`,
  `loop`, `noise`, and the block benches `core_tb`, `tcap_tb`, `restore_tb`, `coarse_tb`), the trim search
  (`trim.py`, a command bench) and `figures.py` (figures from the decks' waveforms); `benches/lib/`: pin
  drivers, loads and the step bench's state table.
- `signoff/`: the configurations CI runs; `crossings/`: the configurations of `make crossings` and
  `make mc-long`, which CI does not run.
- `gartick/measure.py`: clock measurements; `tools/`: the generators of the README's results table and of
  the CI time table; `tests/`: their tests, the trim search's arithmetic, the power bench's wiring, and the
  planted faults in `tests/faults/` (a start-up kick not re-armed; gt_tcap's MIM plates swapped).
- `docs/design-notes.md`: every design failure met, its cause and fix; `docs/review.md`: the design
  reviews' findings and what shows each handled; `docs/crossings.md`: the crossings and the long
  mismatch runs; `docs/ci-time.md`: the CI time budget; `doc/design_review.rst`: later review cases.
