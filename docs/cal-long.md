# The long calibration run (make cal-long)

Outside CI. The cal bench's search (benches/cal.py: gt_cal in Icarus around the model) at each corner's
committed parameter set (model/params/CORNER.json, not the CI bench's own block runs), its first pass of
286 cases (one draw each), then its three worst cases drawn 1000 times each (CI: 100, whose seeds are the
first 100 of these). Each period carries the model's jitter at the code in force, scaled with the part's
period. The error steps by whole codes (about 2 counts a fine LSB): each line gives the final codes that
the draws reached, their errors in counts of 1024 and how many draws ended on each.

Command: `make cal-long CAL_CORNERS=C` (`python3 benches/cal.py --params model/params/C.json --draws 1000`),
2026-12-24, one thread each, sources of 554615b (parameter sets of that tree).

## tt (model/params/tt.json, make model-params on this core, 2026-12-24): err_counts 2.419, limit 5

    draws of case c7_at1030: 1000, worst 2.419 counts; final code, error, draws: (6, 34) -1.18 x 11, (6, 33) +0.63 x 963, (6, 32) +2.42 x 26
    draws of case c4_at1054: 1000, worst 1.971 counts; final code, error, draws: (4, 17) +0.23 x 882, (4, 16) +1.97 x 118
    draws of case c13_at1054: 1000, worst 1.971 counts; final code, error, draws: (13, 17) +0.23 x 908, (13, 16) +1.97 x 92
    pass 1: 286 cases, worst 2.419; pass 2: 3 cases x 1000 draws, worst 2.419; corner tt

## slow (model/params/slow.json, make model-params on this core, 2026-12-24): err_counts 2.151, limit 5

    draws of case c11_at1040: 1000, worst 2.151 counts; final code, error, draws: (10, 33) +0.36 x 968, (10, 32) +2.15 x 32
    draws of case c11_at1038: 1000, worst 2.032 counts; final code, error, draws: (10, 32) +0.18 x 829, (10, 31) +2.03 x 171
    draws of case c6_at1038: 1000, worst 1.831 counts; final code, error, draws: (5, 40) -0.02 x 650, (5, 39) +1.83 x 350
    pass 1: 286 cases, worst 2.151; pass 2: 3 cases x 1000 draws, worst 2.151; corner slow

## fast (model/params/fast.json, make model-params on this core, 2026-12-24): err_counts 2.518, limit 5

    draws of case c11_at1040: 1000, worst 2.518 counts; final code, error, draws: (10, 33) -1.13 x 10, (10, 32) +0.65 x 921, (10, 31) +2.52 x 69
    draws of case c12_at1044: 1000, worst 2.510 counts; final code, error, draws: (11, 34) -1.08 x 5, (12, 12) -0.80 x 298, (11, 33) +0.72 x 159, (12, 11) +0.95 x 525, (11, 32) +2.51 x 13
    draws of case c6_at1040: 1000, worst 2.224 counts; final code, error, draws: (5, 41) -1.44 x 17, (5, 40) +0.38 x 846, (6, 9) +0.47 x 1, (5, 39) +2.22 x 136
    pass 1: 286 cases, worst 2.518; pass 2: 3 cases x 1000 draws, worst 2.518; corner fast

Each corner on one thread (fast first, then tt and slow side by side; about 5 minutes wall each). The worst errors equal the CI
bench's (100 draws: 2.419 / 2.151 / 2.518, CI run of a clean clone of 554615b): no further draw of these
cases reached a worse code.
