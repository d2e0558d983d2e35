# The long calibration run (make cal-long)

Outside CI. The cal bench's search (benches/cal.py: gt_cal in Icarus around the model) at each corner's
committed parameter set (model/params/CORNER.json, not the CI bench's own block runs), its first pass of
286 cases (one draw each), then its three worst cases drawn 1000 times each (CI: 100, whose seeds are the
first 100 of these). Each period carries the model's jitter at the code in force, scaled with the part's
period. The error steps by whole codes (about 2 counts a fine LSB): each line gives the final codes that
the draws reached, their errors in counts of 1024 and how many draws ended on each.

Command: `make cal-long CAL_CORNERS=C` (`python3 benches/cal.py --params model/params/C.json --draws 1000`),
2026-12-24, one thread.

## tt (model/params/tt.json, regenerated 2026-12-24 on the re-sized latch): err_counts 2.421, limit 5

    draws of case c7_at1030: 1000, worst 2.421 counts; final code, error, draws: (6, 34) -1.17 x 10, (6, 33) +0.63 x 971, (6, 32) +2.42 x 19
    draws of case c4_at1054: 1000, worst 1.971 counts; final code, error, draws: (4, 17) +0.23 x 877, (4, 16) +1.97 x 123
    draws of case c13_at1054: 1000, worst 1.971 counts; final code, error, draws: (13, 17) +0.23 x 912, (13, 16) +1.97 x 88
    pass 1: 286 cases, worst 2.421; pass 2: 3 cases x 1000 draws, worst 2.421; iterations 16

293 CPU s.

## slow (model/params/slow.json, regenerated 2026-12-24 on the re-sized latch): err_counts 2.033, limit 5

    draws of case c11_at1038: 1000, worst 2.033 counts; final code, error, draws: (10, 32) +0.18 x 833, (10, 31) +2.03 x 167
    draws of case c13_at1054: 1000, worst 1.974 counts; final code, error, draws: (13, 17) +0.23 x 955, (13, 16) +1.97 x 45
    draws of case c6_at1038: 1000, worst 1.829 counts; final code, error, draws: (5, 40) -0.02 x 646, (5, 39) +1.83 x 354
    pass 1: 286 cases, worst 2.033; pass 2: 3 cases x 1000 draws, worst 2.033; iterations 16

About 320 s wall.

## fast: not run

model/params/fast.json is the set made before the latch was re-sized (its comparator noise is the old
latch's: the noise bench finds it stale), and `make model-params` could not regenerate it (the loop run's
first period after pd release at (15,64) fails its glitch check; design notes, "The noise bench's code and
the cal bench's noise"). A run on the old set would not be the circuit's.
