# Crossings of the ranges and long mismatch runs

Runs outside CI, recorded with their command, date and every figure, failures too. The blocks are those
of the sources at the commit named; gt_core and gt_tcap are their extracted layouts (`make layout`), every
other block its schematic, the routes between the blocks `gartick_wires`.

## Each block's shortest bench at the crossings

Command: `make crossings` (that is `signoff run crossings/gartick.crossings.toml`), 2026-12-23, on the
sources of commit 8024027 (the merge of the schematic repairs; the default code (4,77)), 3 runs at a
time. Verdict: SIGNOFF FAIL, one row missed at two crossings (restore_short_circuit). The crossings: slow and cold (the locked slow
corner: ss, 1.6 V, 0 C, R and C high); fast and hot at 1.6 V (ff, 70 C, R and C low); fast and cold at 2.0 V
(ff, 0 C, R and C low); slow and hot at 2.0 V (ss, 70 C, R and C high); passives against transistors: ss
devices with R and C low (2.0 V, 0 C, the fastest part) and ff devices with R and C high (1.6 V, 70 C, the
slowest).

| crossing | top: f at (4,77), kHz | duty % | pd_us | ramp_us | short periods | bias start_us | bias I_R nA | loop pm_deg | restore edge_ns | restore qsc_pc | restore clean |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 25.686 | 50.06 | 63.9 | 64.1 | 0 | 14.0 | 22.8 | 113.8 | 5.07 | 0.100 | 1 |
| fast_hot_1v6 | 38.823 | 50.05 | 28.0 | 36.6 | 0 | 10.9 | 19.8 | 110.8 | 3.68 | 0.110 | 1 |
| fast_cold_2v0 | 40.275 | 50.06 | 28.5 | 35.7 | 0 | 12.8 | 26.6 | 111.8 | 5.08 | **0.458** | 1 |
| slow_hot_2v0 | 25.096 | 50.06 | 59.1 | 52.6 | 0 | 10.7 | 17.3 | 109.7 | 2.98 | **0.226** | 1 |
| ss_rc_low | 42.666 | 50.05 | 33.1 | 35.7 | 0 | 11.0 | 31.2 | 112.4 | 2.96 | 0.148 | 1 |
| ff_rc_high | 23.673 | 50.05 | 47.2 | 56.0 | 0 | 14.1 | 14.2 | 108.4 | 3.68 | 0.110 | 1 |

Limits as the locked and own rows: start-up 100 us, bias start 30 us, phase margin 45 degrees, restorer
edges 20 ns, short-circuit charge 0.2 pC an edge, clean 1. f at the default code is untrimmed here (the
trim search brings each part to 31.25 kHz); it lies inside the reach at every crossing.

Missed: the restorer's short-circuit charge at 2.0 V with the cold end (0.458 pC at ff) and with the hot
end (0.226 pC at ss). Kept as rows (`restore_short_circuit_cold_2v0` at the fast corner at 0 C,
`restore_short_circuit_hot_2v0` at the slow corner at 2.0 V and 70 C, in `signoff/gartick.toml`) and listed
in `signoff/pending` with these figures: not mended yet. The clock's edges and its cleanliness hold there.

## The reach at ss devices with R and C low (design review S7)

Command: `signoff run signoff/crossing_reach.toml` (CI runs it too), 2026-12-23, same sources as above
with the short bench `benches/reach.sp`: SIGNOFF PASS. Code (0,0) from pd release, 10 mismatch samples at
ss, R and C low, 2.0 V, 0 C: f_lo 27.765, 26.436, 27.841, 27.009, 28.257, 28.322, 28.199, 28.304, 26.021,
29.660 kHz (samples 1 to 10); mean plus three sigma 30.944 kHz against 31.25 (met, with 1 % to spare); every
sample starts, no runt or glitch period.

## Long mismatch runs

Command: `make mc-long` (that is `signoff run crossings/mc-long.toml --seed 7`, a draw of samples other
than CI's), 2026-12-23, on the sources of commit 8024027, 4 runs at a time; 3,605 s. Verdict: SIGNOFF FAIL:
one mc sample gave no figure (a glitch, below) and three start-up samples none (a bench window, below), so
signoff recorded no row's values; every figure below is read from the run's own post.log (mc) or, for the
start-up bench, by the corrected figures script (the window fix of `benches/figures.py`, commit after
8024027) from the run's saved waveforms.

**Glitch found (design review S6, reproduced).** Sample 70041 at tt, 1.6 V, 70 C, code (0,0): clk rises at
11.66 us, falls at 37.15 us, then gives two full-swing pulses of 0.09 and 0.32 us starting 1.1 us after
that falling edge (38.28 to 38.72 us), and again at 89.2 and 139.8 us: a double decision about 1.1 us after
every falling edge of clk, in one half period of two. The real period (51 us, 19.6 kHz) is intact; the
mc figure fails the sample, as designed, instead of reading a higher frequency. 1.1 us is the delay of the
restorer's state enables (qd, qbd: their edges take about 1 us, design notes, gt_restore), so the likely
cause is the restorer's armed feedback meeting a/b before they have reached the rails; not mended yet
(pending `glitch_mc_long`).


tt (1.6 V, 70 C), code (0,0) then (15,127):

| sample | started | glitches | f_lo_khz | f_hi_khz |
|---|---|---|---|---|
| 70001 | 1 | 0 | 20.196 | 56.440 |
| 70002 | 1 | 0 | 20.436 | 56.423 |
| 70003 | 1 | 0 | 20.672 | 57.372 |
| 70004 | 1 | 0 | 19.525 | 54.324 |
| 70005 | 1 | 0 | 20.378 | 57.000 |
| 70006 | 1 | 0 | 21.077 | 58.023 |
| 70007 | 1 | 0 | 20.425 | 57.458 |
| 70008 | 1 | 0 | 19.143 | 54.229 |
| 70009 | 1 | 0 | 19.191 | 54.028 |
| 70010 | 1 | 0 | 19.409 | 53.735 |
| 70011 | 1 | 0 | 19.523 | 54.624 |
| 70012 | 1 | 0 | 19.439 | 54.186 |
| 70013 | 1 | 0 | 19.522 | 55.082 |
| 70014 | 1 | 0 | 19.398 | 54.692 |
| 70015 | 1 | 0 | 20.006 | 55.848 |
| 70016 | 1 | 0 | 20.046 | 55.563 |
| 70017 | 1 | 0 | 19.604 | 55.247 |
| 70018 | 1 | 0 | 19.595 | 56.181 |
| 70019 | 1 | 0 | 20.306 | 55.953 |
| 70020 | 1 | 0 | 20.257 | 56.055 |
| 70021 | 1 | 0 | 19.049 | 53.295 |
| 70022 | 1 | 0 | 20.788 | 58.073 |
| 70023 | 1 | 0 | 19.919 | 55.383 |
| 70024 | 1 | 0 | 20.152 | 55.788 |
| 70025 | 1 | 0 | 20.695 | 57.770 |
| 70026 | 1 | 0 | 21.950 | 59.591 |
| 70027 | 1 | 0 | 19.956 | 54.826 |
| 70028 | 1 | 0 | 20.538 | 55.297 |
| 70029 | 1 | 0 | 19.726 | 55.300 |
| 70030 | 1 | 0 | 20.212 | 56.400 |
| 70031 | 1 | 0 | 19.877 | 55.560 |
| 70032 | 1 | 0 | 20.220 | 54.855 |
| 70033 | 1 | 0 | 19.716 | 55.349 |
| 70034 | 1 | 0 | 20.664 | 57.487 |
| 70035 | 1 | 0 | 19.379 | 53.209 |
| 70036 | 1 | 0 | 20.153 | 55.822 |
| 70037 | 1 | 0 | 20.016 | 55.326 |
| 70038 | 1 | 0 | 20.099 | 56.408 |
| 70039 | 1 | 0 | 19.605 | 54.537 |
| 70040 | 1 | 0 | 20.318 | 56.840 |
| 70041 | - | - | no figure: figures.py mc: cannot measure: 3 runt(s) or glitch period(s) between 3.82768e-05 s and inf s: a clock that a synchroniser would miscount has no freque | - |
| 70042 | 1 | 0 | 20.173 | 55.418 |
| 70043 | 1 | 0 | 20.028 | 55.306 |
| 70044 | 1 | 0 | 19.225 | 52.398 |
| 70045 | 1 | 0 | 19.796 | 55.035 |
| 70046 | 1 | 0 | 19.541 | 54.531 |
| 70047 | 1 | 0 | 20.080 | 55.691 |
| 70048 | 1 | 0 | 20.709 | 57.257 |
| 70049 | 1 | 0 | 19.956 | 56.734 |
| 70050 | 1 | 0 | 19.608 | 55.681 |

tt: 49 of 50 samples measured; f_lo 19.049 to 21.950 kHz (mean 20.006, sigma 0.555, mean plus three sigma 21.672); f_hi 52.398 to 59.591 kHz (mean 55.666, sigma 1.390, mean less three sigma 51.496)

slow (1.6 V, 70 C), code (0,0) then (15,127):

| sample | started | glitches | f_lo_khz | f_hi_khz |
|---|---|---|---|---|
| 70001 | 1 | 0 | 16.439 | 46.154 |
| 70002 | 1 | 0 | 16.634 | 46.139 |
| 70003 | 1 | 0 | 16.813 | 46.870 |
| 70004 | 1 | 0 | 15.919 | 44.513 |
| 70005 | 1 | 0 | 16.562 | 46.558 |
| 70006 | 1 | 0 | 17.148 | 47.443 |
| 70007 | 1 | 0 | 16.608 | 46.920 |
| 70008 | 1 | 0 | 15.602 | 44.385 |
| 70009 | 1 | 0 | 15.624 | 44.184 |
| 70010 | 1 | 0 | 15.803 | 43.925 |
| 70011 | 1 | 0 | 15.899 | 44.665 |
| 70012 | 1 | 0 | 15.840 | 44.380 |
| 70013 | 1 | 0 | 15.905 | 45.038 |
| 70014 | 1 | 0 | 15.800 | 44.769 |
| 70015 | 1 | 0 | 16.289 | 45.656 |
| 70016 | 1 | 0 | 16.318 | 45.446 |
| 70017 | 1 | 0 | 15.945 | 45.174 |
| 70018 | 1 | 0 | 15.964 | 45.938 |
| 70019 | 1 | 0 | 16.529 | 45.750 |
| 70020 | 1 | 0 | 16.471 | 45.808 |
| 70021 | 1 | 0 | 15.530 | 43.679 |
| 70022 | 1 | 0 | 16.887 | 47.432 |
| 70023 | 1 | 0 | 16.222 | 45.301 |
| 70024 | 1 | 0 | 16.410 | 45.650 |
| 70025 | 1 | 0 | 16.832 | 47.199 |
| 70026 | 1 | 0 | 17.823 | 48.632 |
| 70027 | 1 | 0 | 16.251 | 44.869 |
| 70028 | 1 | 0 | 16.704 | 45.223 |
| 70029 | 1 | 0 | 16.073 | 45.241 |
| 70030 | 1 | 0 | 16.453 | 46.148 |
| 70031 | 1 | 0 | 16.178 | 45.457 |
| 70032 | 1 | 0 | 16.462 | 44.907 |
| 70033 | 1 | 0 | 16.066 | 45.285 |
| 70034 | 1 | 0 | 16.808 | 46.978 |
| 70035 | 1 | 0 | 15.794 | 43.611 |
| 70036 | 1 | 0 | 16.400 | 45.648 |
| 70037 | 1 | 0 | 16.300 | 45.274 |
| 70038 | 1 | 0 | 16.355 | 46.091 |
| 70039 | 1 | 0 | 15.970 | 44.637 |
| 70040 | 1 | 0 | 16.537 | 46.474 |
| 70041 | 1 | 0 | 16.476 | 45.528 |
| 70042 | 1 | 0 | 16.431 | 45.350 |
| 70043 | 1 | 0 | 16.281 | 45.186 |
| 70044 | 1 | 0 | 15.683 | 42.951 |
| 70045 | 1 | 0 | 16.113 | 45.003 |
| 70046 | 1 | 0 | 15.905 | 44.607 |
| 70047 | 1 | 0 | 16.357 | 45.561 |
| 70048 | 1 | 0 | 16.854 | 46.827 |
| 70049 | 1 | 0 | 16.247 | 46.354 |
| 70050 | 1 | 0 | 15.967 | 45.533 |

slow: 50 of 50 samples measured; f_lo 15.530 to 17.823 kHz (mean 16.290, sigma 0.437, mean plus three sigma 17.599); f_hi 42.951 to 48.632 kHz (mean 45.527, sigma 1.092, mean less three sigma 42.252)

Start-up, 20 samples at the slow corner (ss, 1.6 V, 0 C, R and C high), `startup` bench: every sample
starts, no runt or short period. Three samples (70004, 70008, 70014) first gave no figure: their first
rising edge came about 30 us after the release, so the window from the first release to the pd pulse at
110 us held one whole period where the bench's figure asked for two (a bench fault: the window now asks for
one, a dead clock failing pd_us anyway).

| sample | short periods | pd_us | ramp_us |
|---|---|---|---|
| 70001 | 0 | 63.79 | 64.54 |
| 70002 | 0 | 63.43 | 63.32 |
| 70003 | 0 | 62.06 | 62.42 |
| 70004 | 0 | 68.90 | 65.09 |
| 70005 | 0 | 61.91 | 63.01 |
| 70006 | 0 | 66.71 | 62.70 |
| 70007 | 0 | 64.80 | 62.79 |
| 70008 | 0 | 70.04 | 67.42 |
| 70009 | 0 | 65.82 | 65.85 |
| 70010 | 0 | 65.65 | 65.88 |
| 70011 | 0 | 66.75 | 65.39 |
| 70012 | 0 | 65.35 | 65.21 |
| 70013 | 0 | 63.08 | 64.15 |
| 70014 | 0 | 71.44 | 67.28 |
| 70015 | 0 | 62.77 | 63.98 |
| 70016 | 0 | 65.84 | 64.60 |
| 70017 | 0 | 62.59 | 64.21 |
| 70018 | 0 | 66.76 | 64.96 |
| 70019 | 0 | 62.15 | 63.04 |
| 70020 | 0 | 61.40 | 62.10 |

pd_us 61.40 to 71.44 us, ramp_us 62.10 to 67.42 us (limit 100 us each).
