# Design review: the project's table

Each finding of the design review of the plan (R1 to R11), what in the project shows it handled, its
figure and the run that made it. Figures are schematic runs of `signoff sim signoff/gartick.toml BENCH
--corner C` (one thread a run, fixed seeds), on 2026-12-22, unless a line says otherwise, made again
by the `signoff run` of `.ci/run` in a clean clone (SIGNOFF OPEN, 913 s) with the same figures; "tt / slow / fast" give the three corners of the locked table (tt 1.8 V 27 C; slow ss 1.6 V
0 C, R and C high; fast ff 2.0 V 70 C, R and C low). The whole `signoff run` of CI makes them again.

| id | finding | shown handled by | figure (tt / slow / fast) | status |
|---|---|---|---|---|
| R1 | A power-down does not re-arm the start-up | gt_bias: MRST re-arms the kick capacitor in pd, NMS opens the kick path so nothing flows in sleep. Bias bench: release, pd pulse, second release (start2_us); startup bench: macro A released twice (pd_us is the later). The planted fault `kick_not_rearmed` (MRST left out) fails `bias_startup` (bias bench at tt on a patched copy: event 2 has no start in its window, bias_startup reads 59 us against 30; the faults check of the CI run passes) | bias start_us 12.7 / 14.4 / 11.0 us (limit 30); startup pd_us 33.9 / 61.4 / 23.6 us (limit 100); supply current in pd (pd_na) 0.22 / 0.18 / 0.34 nA | handled |
| R2 | The trim reach misses 31.25 kHz at fast and cold | trim bench at 0 C and 70 C at every corner (locked `at`): a search on transistors finds the nearest code; mc bench reach at 1.6 V, 70 C | trim nearest_pct 0.060 / 0.045 / 0.013 % worst of 0 and 70 C (limit 0.25), function count_err 0.49 / 0.46 / 0.24 counts (limit 5); mc f_lo 22.3 (tt) / 18.1 (slow) kHz at most, f_hi 51.3 / 42.0 kHz at least | handled |
| R3 | Code changes while running were never simulated | step bench: coarse 0 to 8 and fine 63 to 64 stepped on the pins just after a rising edge, the period holding the step timed against the settled one (err1), and the next (err2); own stretch rows | err1 4.41 / 2.70 / 5.89 counts (coarse step: the largest), err2 0.51 / 0.36 / 0.83 counts | measured; the model and the cal bench that must carry it are not built (pending `model`, `gt_cal`) |
| R4 | The start-up budget overran at the slow corner | bias start <= 30 us (locked row) at every corner; pd_us and ramp_us to the end of the first whole full-swing period at every corner; own row `startup_clean` (no period under 3/4 of the median) | pd_us 33.9 / 61.4 / 23.6 us, ramp_us 47.1 / 65.3 / 35.4 us (limit 100); short_periods 0 / 0 / 0 | handled |
| R6 | A slow restorer edge crowbars CMOS gates and lengthens t_d | gt_restore: regenerative input stage with tail-limited hold, set/reset latch, NOR outputs; restorer bench (own rows `restore_edges`, `restore_short_circuit`, `restore_clean`); power bench puts the restorer on its own ammeter; supply bench | edge_ns 3.6 / 5.1 / 2.5 ns (limit 20), qsc_pc 0.12 / 0.10 / 0.16 pC (limit 0.2), restore_nw 18.0 nW at tt (of analog_nw 232.1 nW), delay td 184 / 504 / 107 ns | handled; the delayed enables' edges (edge_en_ns, about 1 us) are slow by design, see the design notes |
| R7 | The bias loop's stability was not shown | loop bench: the loop broken at rtop with a Tian probe, return ratio from .ac; MC = 0.35 pF at nref | pm_deg 111.3 / 113.6 / 110.3 degrees (limit 45), unity gain 102 / 112 / 81 kHz | handled |
| R7b | The loop bench read the probe current's sign turned round | tests/test_loop_measure.py: known loops; sign mended, margin taken from -180 degrees | pm_deg 62.0 / 62.8 / 60.2 degrees (loop bench, f792bd5); earlier pm_deg figures here are not margins | handled |
| R8 | The fine-trim sense contradicted itself | gt_fine: a 1 bit shorts its segment (R = R_fix + sum((1 - b_i) 2^i R_u) + switch), so f rises with the code; the trim bench measures R at the carry codes | R(0 / 64 / 127) = 19.6 / 18.4 / 17.3 MOhm, read by the trim bench's bias run at tt, 70 C (an earlier run of this stage; the R figures are printed by every trim run) | shown on transistors; the model test and the model agreement are not built (pending `model`) |
| R9 | The jitter estimate left out the ramp noise | noise bench: comparator term (.noise at the static trip over the ramp slope), charge-current term integrated over the period, kT/C reset term, in power; an estimate, labelled so | jitter_ns 29.2 / 29.5 / 33.4 ns rms (budget 40, stretch row 64); ramp_ns 14.4 / 15.2 / 15.6 ns | handled; the model's jitter in the cal bench is not built (pending `model`) |
| R10 | The mismatch bench cost three start-ups a sample and CI time was unplanned | mc bench: one transient a sample, codes stepped by the pin drivers; `docs/ci-time.md` | 20 samples a corner at tt and slow, 1.6 V 70 C: all start | handled |
| R11 | t_d of 2% is not reachable | t_d carried: C sized with the measured delay (top bench at the default code); supply and drift benches bound its change | top count_err 0.37 counts at tt; supply 1.94 / 2.26 / 1.43 %/V (limit 3); drift 2.72 / 2.26 / 4.63 % (limit 8; stretch 2 missed); trim td_us 0.70 (0 C) / 0.91 (70 C) us at tt | handled for the locked rows; the budget's <= 1 %/V and <= 2 % over temperature are not met (supply 1.4 to 2.3 %/V, drift 2.3 to 4.6 %), listed in pending |

The figures of R1 to R11 above are the first cut's (2026-12-22). The same rows on the drawn core (CI run
of a clean clone, 2026-12-23; tt / slow / fast): bias start_us 12.8 / 14.0 / 10.2; startup pd_us 36.4 / 63.9 /
27.4 and ramp_us 45.6 / 64.1 / 33.3; pm_deg 111.8 / 113.8 / 110.8; power 274.4 nW at tt (restorer 22.0; 232.1 in
the first cut, the coarse bank's dumped current, about 20 nA at the default code, being most of the rise); supply 1.74 / 2.16 / 1.29 %/V; drift 1.94 / 1.86 / 1.96 %;
restorer edges 3.6 / 5.1 / 2.7 ns, short-circuit 0.12 / 0.10 / 0.17 pC; the jitter estimate 72.5 ns at tt
and 65.4 at fast, not measured at slow (pending jitter_stretch).
After the restorer's mend (the completion of the latch's decision and the cut-off of its set/reset latch;
CI run of a clean clone of 311f10f, 2026-12-23): restorer edges 3.41 / 5.27 / 2.58 ns, short-circuit charge
0.075 / 0.063 / 0.083 pC (0.085 and 0.090 at the 2.0 V crossings' rows), power 267.4 nW at tt; supply 1.75 /
2.19 / 1.22 %/V, drift 1.95 / 1.90 / 2.06 %; the jitter estimate 72.4 ns at tt and 63.9 at fast.

R5 (the logic hangs on a stopped oscillator, reset needs the reference) and the cases C1 and C3 of
`doc/design_review.rst`, against the calibration logic gt_cal (`rtl/gt_cal.sv`); the logic bench's cases
are named in its output (`benches/logic.py`, around the model at tt, `model/params/tt.json`):

| id | finding | shown handled by | figure | status |
|---|---|---|---|---|
| R5 | The logic hangs on a stopped oscillator; its reset needs the reference | gt_cal: no accepted rco edge for 4095 reference cycles, or a saturated 12-bit count, aborts the search (err set, the code held before the search restored); the code register and all state reset asynchronously to the default code (4,79), released synchronously; logic bench cases rco_stuck_low, rco_stuck_high, rco_stops_high_in_fine, rco_too_slow, first_edge_late, first_edge_too_late, and the reset test with clk_ref running, stopped and from power-up | logic.failures 0 of 114 cases, logic.reset_x 0 (`signoff sim signoff/gartick.toml logic`, 2026-12-23; the same in the CI run of a clean clone of 13f7eb7) | handled |
| C1 | A coarse bit kept on an unsettled period cannot be undone | gt_cal keeps a coarse bit only when its count exceeds 1024 by a guard of 20 counts (a parameter), which the fine range's overlap covers; the cal bench sweeps the part's frequency in steps of 2 counts across every coarse boundary (286 searches a corner), the logic bench puts parts 4 counts either side of each boundary's guard (boundary_cN_guard-4/+0/+4) | logic bench: every boundary case passes; cal bench: err_counts 3.04 / 3.62 / 3.05 at tt / slow / fast, none of 286 searches a corner over 5 counts, with the final code the mean of seven periods' estimates (the cal bench with its own block runs in the CI run of a clean clone of 13f7eb7, 2026-12-23, iterations 16, as benches/cal.py on model/params/*.json; the search with a one-period walk before it: 5.32 / 5.91 / 5.08, its misses at the fine end of the search, none at a wrongly kept coarse bit) | handled |
| C3 | An aborted search leaves a trial code in force and reports nothing | gt_cal's err output, set by any aborted search, and the code register restored to the code held before the search; logic bench cases pd_in_coarse, pd_in_fine, pd_in_walk, pd_from_trimmed_code, restart_after_abort | logic.failures 0 (as R5); the planted logic fault fine_keep_sign (the fine bits' comparison turned round) fails 99 cases (benches/logic.py on a patched copy, 2026-12-23, and signoff's faults check in the CI run of a clean clone of 13f7eb7; walk_step_sign, the walk's step turned round, failed 96 before the final average of attempt 4 made the walk's direction harmless) | handled |

## Review of the first cut (S1 to S7)

The findings of the review of the first cut, what in the project answers each, its figure and the run
that made it. "Extracted" figures simulate the drawn gt_core and gt_tcap (their extracted layouts) with
every other block on its schematic and the routes between the blocks in `gartick_wires`.

| id | finding | shown handled by | figure | status |
|---|---|---|---|---|
| S1 | The step bench never steps the bias current | step bench: one macro under a bench state machine that steps what the search steps, (0,0) to (8,0), fine MSB up (4,0) to (4,64) and down (4,64) to (4,32), the carry (4,63) to (4,64) with skewed bits, each 0.1 us and 0.3 us after a rising edge of clk, each printed under its own name | first period after the step, counts, worst of 0.1 and 0.3 us, tt / slow / fast (CI run of a clean clone, 2026-12-23): fine MSB up +15.6 / +16.6 / +15.5, down -8.2 / -9.2 / -7.9, carry -2.4 / -2.4 / -3.2; second period within 0.44 everywhere | measured; the fine MSB's first period is far over the own stretch row of 4 counts (pending `step_first_period`), for the model and the search to carry (next stage) |
| S2 | The coarse step's first-period error is understated and its cause unknown | cause measured on the coarse bench: an off unit's drain rose to vdd, and when its bit turned on the drain fell about 1 V, its junction and gate-drain charge going into ichg and vbp (5.1 fC, a 4.8 mV vbp kick, first cut at tt); fix at the cause: off units steered to a dump node held near V(ichg) (design notes, "Review of the first cut: code steps, reach, glitch") | coarse bench after the fix: vbp kick 0.024 / 0.016 / 0.029 mV; step bench coarse err1 +2.95 / +2.99 / +2.27 counts at 0.1 us and +5.64 / +5.67 / +5.54 at 0.3 us (was -7.41 at tt, 0.1 us, first cut); a current step 0.1 or 0.3 us late alone costs 1.35 or 4.0 counts (CI run of a clean clone, 2026-12-23) | handled at the cause; what remains is the step's own lateness and ichg's node charge |
| S3 | Clock pulses that don't swing rail to rail are invisible | `gartick.measure.mid_crossings`, `runts` and `glitches`: every mid-supply crossing counts, a runt is one that turns back before the far rail; `frequency` fails a window that holds a runt or a glitch period; `short_periods` adds the runts; tests with a 60 % pulse (counted) and a 40 % one (not); the step bench fails a step whose periods hold a runt or a glitch period (test with a 0.7 vdd runt in a step's window) | the start-up bench then found a clk pulse during the supply ramp below 1 V (design notes); startup_clean 0 / 0 / 0 (CI run of a clean clone, 2026-12-23) | handled |
| S4 | Extraction will move function_tt and the top of the reach | the routes between blocks moved from the blocks' wire files into `spice/gartick_wires.spice`, a `gartick_wires` instance of the top (kept: the top is never drawn); gt_core and gt_tcap drawn, their own wire files gone; default code re-centred on the extracted macro from (4,75) to (4,77) | top at tt, extracted: 31.145 kHz, 3.45 counts at (4,75); 31.273 kHz, 0.76 counts (CI run of a clean clone, 2026-12-23) at (4,77); mc_reach_high 43.9 to 47.7 kHz at slow, 53.6 to 58.4 at tt, 20 samples each (CI run of a clean clone, 2026-12-23) | handled |
| S5 | Coupling between the timing nodes and the bias reference is not modelled | the estimated couplings of the planned row (c1/c2 to rtop 0.2 fF across a vss shield, vclk and vclkb to nref 1.4 fF, vclk to vclkb 0.3 fF) were put in gt_core's wire loads first: they lowered f by 0.32 % at tt (top bench with drawn gt_tcap, 31.129 to 31.030 kHz); the drawn trio row then has vss shields between the c1/c2 straps and rtop, c1/c2 away from rtop/nref, and its extraction replaces the estimates | extracted couplings (signoff extract signoff/gt_core.toml gt_core, second floorplan): c1-rtop 0.030 fF, c2-rtop 0.029 fF, vclk-vclkb 2.5 fF; supply and drift on the extracted core: supply 1.74 / 2.16 / 1.29 %/V, drift 1.94 / 1.86 / 1.96 % (CI run of a clean clone, 2026-12-23) | handled |
| S6 | A full-swing glitch on clk under mismatch, counted as a period | measurement: a period under 3/4 of each neighbour, or a runt, fails every whole-macro frequency figure (test with a 1.5 ns pulse 20 ns before an edge); own row `mc_glitches` (0 in every sample); the restorer's bench driven by a copy of the core's latch whose ramps are emptied as gt_tcap empties them, its first decisions on slow ramps, 20 mismatch samples at slow, 1.6 V, 70 C (own row `restore_clean_mc`); the cause found at the latch (its cross pair carries only 1.4 to 1.7 times the clamp's current, so its new low output hung near 0.3 V after a decision) and mended in the restorer, which pulls that input to vss for about 1 us after each decision (design notes, "The double decision and the restorer's short-circuit charge mended") | the double decision reproduced by the long mismatch run on the sources before the mend (seed 7, tt, 1.6 V, 70 C, sample 70041 of 50: pulses 1.1 us after each falling edge) and by the new restorer bench (1 of 20 samples at fast, 1.6 V, 70 C); after the mend: sample 70041 clean, `make mc-long` SIGNOFF PASS with no glitch in 100 samples (tt and slow, 2026-12-23, sources of dfe087f), restorer bench clean in all runs and all 60 samples at tt, slow and fast (`signoff sim signoff/gartick.toml restore --corner C`, 2026-12-23) | handled |
| S7 | The bottom of the reach misses 31.25 kHz at a crossing of passives against transistors | the 6 % term measured: the kit's res_high_po takes the device corner's poly CD, -3.3 % R at ss and +3.3 % at ff at one R corner; the mirror's Vds, DIBL and t_d move f by under 1 % (design notes); the fine range widened from R(0)/R(127) = 1.13 to 1.27, the fine step kept under the row; `signoff/crossing_reach.toml` holds the reach at ss devices with R and C low, 2.0 V, 0 C (10 samples, mean plus or less three sigma against 31.25 kHz), and CI runs it | f at (0,0), ss, R and C low, 2.0 V, 0 C, 10 samples: mean plus three sigma 30.94 kHz against 31.25 (CI run of a clean clone, 2026-12-23); mc reach at 1.6 V, 70 C: f_lo at most 21.4 (tt) and 17.4 kHz (slow), f_hi at least 53.6 (tt) and 43.9 kHz (slow), 20 samples; 50 samples on another seed in docs/crossings.md | handled |

Minor findings of the same review: the pd and kick switches of gt_bias on vbp, nref and kick are l = 1
(were 0.15); the own row `fine_step_rises` holds that every fine step raises f (the bias loop's R_eff falls
at 0->1 and at every binary carry, trim bench; the smallest fall 0.137 % or more at every corner and temperature (CI run of a clean clone, 2026-12-23, with the bias run's steps of 30 us)); the stale comments of gt_tcap (C1 in pd) and
gt_coarse are rewritten; the restorer's bench is driven by a copy of the latch at each corner's real levels
(0.33 to 0.43 V high with the drawn core's clamp); ichg and the steering n-well float in pd, argued safe in
gt_tcap's comment (no junction can be forward biased; a run held ichg at 0.37 V at fast, 0.48 V at tt
through 200 us of pd).

## Review of the built specification (B1 to B6)

What shows each finding handled, its figure and the run. "CI run" is `bash .ci/run` in a clean clone of
554615b, 2026-12-24 (every drawn block extracted: gt_core, gt_tcap, gt_bias, gt_coarse, gt_restore; gt_fine
schematic); tt / slow / fast are the locked corners.

| id | finding | shown handled by | figure | run | status |
|---|---|---|---|---|---|
| B1 | A short first period after a brown-out at a process skew | gt_core's preset: pre driven to vdd by MPC while prb is low (prb low in pd and after any supply return until the bias runs; CPB, MPU), CPO's coupling kept as the second path; `signoff/brownout.toml` (fs, 1.6 V, 0 C; losses of 3 and 20 us) in CI; `crossings/skews.toml` (sf and fs at 1.6 and 2.0 V, 0 and 70 C, start-up and brown-out benches) in `make crossings` | brownout: startup_clean 0, restart 71.6 us (before: 2 to 4 short periods, the first 0.59 of the median); skews: no short period at any of the eight corners, restarts 46.6 to 81.1 us | CI run; `signoff run crossings/skews.toml`, 2026-12-24 (docs/crossings.md) | handled |
| B2 | The core's latch does not finish its decision | clamp and cross pair of one unit (nfet w 0.5 l 1), clamp 1 : cross 3, so the ratio holds by geometry; nine of twelve reference units on (the trip's lead, nVt ln 2); the held-low output at about 10 mV; the restorer's completion pairs removed (restore bench without them: clean at every corner and in 20 mismatch samples) | jitter estimate at each corner's code nearest 31.25 kHz 27.5 / 23.7 / 36.7 ns (budget 40; was 72.4 / 70.5 / 63.9 at the default code); core_delay 0.333 / 0.406 / 0.227 us (limit 0.5) | CI run | handled |
| B3 | The trip set by an unmatched pair | the latch bench (benches/latch_tb.sp: extracted gt_core, MN1 diode-connected, 30 samples) in CI as rows latch_offset_cold and latch_offset_hot; the reach at the crossing on 30 samples in `make mc-long` | sigma of the period's change 0.47 % (slow, 1.6 V, 0 C), 0.64 % (tt, 1.6 V, 70 C), 0.70 % (fast, 1.6 V, 70 C) against the plan's 0.5 %; crossing_reach 29.91 kHz (10 samples, CI), 29.04 kHz (30 samples, seed 7), limit 31.25 | CI run; `signoff sim crossings/mc-long.toml reach --seed 7`, 2026-12-24 | met at 0 C, not at 70 C (pending; core_delay binds, design notes) |
| B4 | The calibration error is understated: the default code's jitter in every period, one noise draw a case | `calsim.Part.jitter_s(code)`: the model's jitter at the code in force, scaled with the part's period (test: `tests/test_calsim.py`, the jitter follows the code and the period); cal bench: the 286 cases once, then its three worst cases 100 draws each, err_counts the worst of all; `make cal-long`: 1000 draws each (`docs/cal-long.md`); the error steps by whole codes | calibration_error 2.42 / 2.15 / 2.52 counts (limit 5), iterations 16 | CI run; make cal-long (docs/cal-long.md) | handled |
| B5 | The jitter stretch row is measured at the wrong code | noise bench (benches/noise.py) at each corner's code nearest 31.25 kHz from the model's committed set (make model-params, this core), printed; the deck's slope and jitter held against the set (a stale set fails) | jitter_ns 27.51 at (5,60), 23.71 at (10,32), 36.70 at (3,4) (tt / slow / fast; stretch 64, budget 40) | CI run | handled |
| B6 | CI's CPU doubles on a slower machine of the same kind | both commits measured side by side on one machine; decks that resolve no 0.1 % at 50 ns, the trim search from operating points, the restorer's rows once (docs/ci-time.md) | af3b4fb 6,188 CPU s, 554615b 4,627 (75 %), longest run 221 s | both clean-clone runs, 2026-12-24 | not met: 75 % against 50 % (pending) |

Minor findings of the same review: the default code has one source (gt_cal's reset parameters, read by
`gartick/defaults.py`; the SPICE literal held to it by a test) and moved to (4,91) on the drawn macro
(function_tt 0.12 counts), then to (4,94) on the whole macro's extraction with its routes drawn (0.59
counts; docs/design-notes.md, gt_fine drawn and the macro assembled); the search's first trial, the default code to (8,0), is the step bench's first
step (its first period 26.5 / 29.1 / 26.2 counts short, a coarse trial read short, which can only drop bit 3);
the device comments of gt_core and gt_restore give a reason a device, the sizes tried in the design notes;
not done: the coarse bank's dumped current (about 37 nW) and MN1's gate contact on the sense devices' side
(both in signoff/pending).

## Review of the plan beyond the specification (X2)

What shows the finding handled, its figure and the run. The other findings of that review (X1, X3 to X5)
belong to the stages not built yet.

| id | finding | shown handled by | figure | run | status |
|---|---|---|---|---|---|
| X2 | gt_cal hangs when its reference stops during a search | gt_cal: a committed code register written only at the end of a converged search, the trial code on the pins only while busy (one mux on busy), a ref_ok input that clears busy and the search's state asynchronously, its release through two flops; the end of a search in three edges, the result written only when ref_ok held through E+1. Logic bench: clk_ref stopped with ref_ok low in each state of a search (the wait for the first edge, a coarse trial, the settling period, a fine trial, the walk, and after E, E+1 and E+2 of the end) for 1 us, 100 us and 10 ms, the pins checked with no clock (committed code, busy low), then restarted: nothing moves for 17 rco periods and a start begins a fresh search of 16 periods from (8, 0) that converges (ref_stop_*); ref_ok with no clock at all (ref_ok_low_no_clock), after done (ref_stop_idle_after_done), a start while it is low (start_while_ref_ok_low), a start on the second and third edges of its release (start_edges_after_ref_ok) | logic.failures 0 of 142 cases (28 of them these), reset_x 0; deliberate test bugs on copies of gt_cal: ref_ok left out of the clear fails 26 cases, the coarse pins without the mux 23, the release without its two flops 1, the end's write not held by ref_ok 3, the search's state not cleared by ref_ok 31; cal bench at tt unchanged (calibration_error 2.419 counts, iterations 16); flow_routed 0, flow_setup 2.379 ns, flow_hold 0.139 ns (on a die of 123.34 x 123.6 um; on the 110 um die 0, 2.259 and 0.117 in 19 min 40 s, design notes) | `signoff sim signoff/gartick.toml logic`, `... cal --corner tt`, `... flow`, 2026-12-24; the test bugs by `python3 benches/logic.py --rtl COPY`, 2026-12-24 | handled in the logic; the squarer's xo_ok and the clock-gate latch of the fix belong to the XO's stage (not built) |
