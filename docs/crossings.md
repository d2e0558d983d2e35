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
