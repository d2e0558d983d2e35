# CI time

The budget: the whole `.ci/run` within 30 minutes on 8 cores, each ngspice run on one thread. The table
gives, for each bench, its runs (corners x temperatures x samples), the simulated time of a run, and the
measured CPU seconds per simulated microsecond. Source: the wall times of `signoff sim
signoff/gartick.toml BENCH --corner C` on this machine (8 cores, 2026-12-22), one ngspice thread a run,
with up to 9 other single-thread runs beside it (so the figures include some sharing of the cores); for a
single run CPU time and wall time agree within a few percent. Simulated time counts the deck's transient
length once, whatever the number of macros in it (the per-macro cost is given where a deck holds several).

| bench | runs | simulated a run (us) | wall a run, tt / slow / fast (s) | CPU s per simulated us |
|---|---|---|---|---|
| top | 1 (tt) | 280 | 27 | 0.10 |
| power | 1 (tt) | 280 | 27 | 0.10 |
| startup | 3 | 290 (2 macros) | 158 / 122 / 151 | 0.42 to 0.54 (0.21 to 0.27 a macro) |
| supply | 3 | 320 (3 macros) | 375 / 453 / 334 | 1.04 to 1.42 (0.35 to 0.47 a macro) |
| drift | 3 | 3 x 320 | 92 / 92 / 168 | 0.10 to 0.18 |
| step | 3 | 130 + 400 (2 macros each) | 157 / 225 / 349 | 0.30 to 0.66 |
| mc | 2 corners x 20 samples | 510 | 208 s wall for 20 samples at tt, 8 at a time (about 80 s a sample) | about 0.16 |
| trim | 3 corners x 2 temperatures | about 3,500 to 5,000 (bias run, span, 2 to 5 verification runs, 4 step runs) | 602 at tt (both temperatures side by side) | about 0.15 |
| bias | 3 | 280 (2 bias copies) | 11 / 10 / 9 | 0.04 |
| loop | 3 | .op, .ac and 100 us | 3 / 3 / 2 | - |
| noise | 3 | .op search, .ac, .noise | 2 / 4 / 2 | - |
| restore | 3 | 130 (block) | 5 / 5 / 4 | 0.04 |

Sum of CPU time, from the table: top and power 54 s, startup 430 s, supply 1,160 s, drift 350 s, step
730 s, mc about 3,200 s, trim about 3,600 to 5,000 s, the block benches about 70 s: about 9,600 to 11,000
CPU seconds, 20 to 23 minutes on 8 cores if they share them evenly. The longest single thread is a trim
run (10 to 14 minutes), which sets a floor but fits. The planted fault simulates the bias row on a patched
copy (seconds). The pytest tests take under a second.

Measured: `.ci/run` in a clean clone (empty HOME), 2026-12-22, 913 s wall (15.2 minutes) in all: the
unit tests under a second, `signoff run` 903 s for the benches and 8 s for the planted fault, on 8 cores;
SIGNOFF OPEN. Within the 30 minute budget with about half to spare. This table is renewed when a bench
changes its length.
