# Design notes

Each design failure met on the way: what was seen, its cause and its fix. Changes to the plan's cells,
ports, code senses or budgets are recorded here too, with their reason. Figures are schematic runs of
`signoff sim signoff/gartick.toml BENCH --corner C` unless a line says otherwise.

## Changes to the plan

- **Timing capacitors: about 1.0 pF, not 1.3 pF.** The plan sized C for Vgs1 near 0.5 V. The trio at
  w = 2, l = 2 and 22.5 nA runs in weak inversion with Vgs1 = 0.41 V (tt), so R = Vgs1 / I_R is 18 MOhm
  at fine 64, and 1024 counts at coarse 4 need C' = 1.0 pF a capacitor (cap_mim_m3_1 w = l = 22.35 um).
- **gt_restore has an extra internal net `nb`** in its wire-load cell (the footer bias of the delayed
  enables, below). Ports of the block itself are those of the plan.
- **gt_core has an internal node `pre`** that keeps the latch preset after pd release until the bias
  has started (below). Ports unchanged.

## Bias and fine trim (gt_bias, gt_fine)

- **Ringing in the current-sense transient.** The bias loop's sense current rang at the latch kicks in
  a trapezoidal run; the ringing was numerical (it changed with the time step). Cause: trapezoidal
  integration on the stiff rtop node. Fix: `method=gear` for every simulation (`[spice] options`).
- **Fast corner fell back after the kick.** At ff the loop crawled up for 50 us after the kick. Cause:
  NM11, which ends the kick, was gated by nref and turned on at nref = Vth, before the loop held itself.
  Fix: NM11 gated by rtop (ends the kick as rtop reaches Vgs1), NM12 at l = 8 to limit the kick current,
  C3 = 0.1 pF.
- **Start time overshoot.** The start measure took the first 90% crossing, but the current overshoots
  and comes back. Fix: the start is the last rising crossing of 90% in the window, or the last falling
  crossing of 110% after it when the current overshoots.
- **Compensation oversized.** The first MC estimate from design-review R7's pole position gave a far
  larger capacitor than the measured loop needs. Fix: MC = 0.35 pF at nref, sized from the loop bench
  (phase margin 60 to 63 degrees at tt, slow and fast, every block's extraction; the loop bench's runs of
  f792bd5, 2026-12-24).

## Core and timing capacitors (gt_core, gt_tcap)

- **Cross pair too large, then too weak.** The first cross-coupled pair made the comparator delay
  1.2 us; a minimum pair did not hold the latch against the reference current. Fix: sized between,
  delay 0.29 to 0.42 us (core bench over corners, 0 and 70 C).
- **C1 left charged in sleep.** After pd the timing capacitor kept its charge, and the first half
  period after release was short. Fix: MRC1/MRC2 empty both capacitors in pd.
- **Runt clock pulse at pd release (0.9 us).** MRC1/MRC2 were gated by pd only; at release the bias
  kick overshoot charged C1 before the latch held, and the latch flipped once early. Fix: MRC1/MRC2 gated
  by node `pre`, which stays high until rtop is up, so both capacitors stay empty until the bias runs.
- **Bench stand-in too fast.** The core bench first drove the capacitor node from an ideal ramp; the
  comparator looked faster than in the macro. Fix: the kit capacitor charged by a PMOS mirror branch.
- **Steering PMOS body at vdd.** With the steering switches' body at vdd, body effect raised their
  threshold and V(ichg) sat at 1.0 V at slow, eating the branch bank's headroom. Fix: the steering pair
  in its own n-well tied to ichg (source and body on ichg).
- **Timing capacitor did not fit the plan's 1.3 pF** (see Changes to the plan).
- **Frequency 12.6 counts fast at the default code.** After the core and bias came together the top
  ran fast at tt. Cause: C sized from the block estimate of t_d. Fix: MIM w = l = 22.35 um; top at tt:
  31.268 kHz, 0.61 counts.

## Coarse trim and restorer (gt_coarse, gt_restore)

- **Slow first-stage edges.** The first restorer idea amplified the latch's 0.5 V swing with a single
  current-starved stage; its edge took microseconds. Fix: a regenerative latch stage with a starved
  bias, full-swing edges <= 5 ns.
- **Leakage at fast, 70 C.** At ff, 70 C, 2.0 V a pfet_01v8 of l = 0.15 leaks 2 nA (w = 0.42) to
  30 nA (w = 0.84), a tenth of the restorer's budget. Fix: every restorer PMOS at l >= 0.35 (under
  10 pA off), its lvt input NMOS at l = 0.5 (20 pA off).
- **Edge turned back at tt, 70 C.** The restorer's output went high and fell back once. Cause: its
  enables arrived before the latch stage had decided. Fix: delayed enables.
- **False latch flip in a hand run.** A block bench run by hand with ngspice's default settings showed
  a latch flip that the same deck under `signoff sim` (the project's simulator settings and the kit's
  spiceinit) did not. Fix: block benches run through `signoff sim` only.
- **Ringing supply current** in the power figure: averaged over whole periods only.
- **Measure lines read as figures.** signoff reads every `name = value` line of a run; a bench's
  intermediate `meas` lines that failed were read as broken figures. Fix: intermediate measures that
  may fail are kept out of the printed output.
- **Coarse bench settling.** The first bench timed the branch current before the mirror settled. Fix:
  longer steps.
- **Bounce of q after an edge (3 ns and 34 ns runts, one edge in nine).** Cause: the restorer's enables
  qbd/qd followed q through plain inverters, faster than the latch stage settled. Fix: enables from two
  current-starved inverters (header of 4 vbp units, footer of 4 x nb from one vbp unit; pd overrides
  them); no runt in the top, step and supply runs.

## Noise bench

- **Comparator noise dominates the jitter estimate** (25 to 29 of 29 to 33 ns; noise bench, three
  corners), where the plan expected the charge current's shot noise to. The vclk node's pole near 1 MHz
  passes 0.35 to 0.4 uV/rtHz at the sense gate (MN4, its clamp and reference at about 20 nA). Kept: the
  estimate is within the 40 ns budget, and the static bandwidth it uses overstates the noise that the
  latch integrates while it decides.
- **The review's shot-noise figure is sqrt(2) high.** 28 nA over 16 us gives 9.6 ns a half period and
  13.5 ns a period (one-sided S T/2, not S T). The kit's charge-current noise is 1.2 to 1.8 times full shot
  noise (the bias loop adds to it): ramp_ns 14 to 16 ns.
- **First operating point in the wrong state.** With the restorer driving q, the .op fell back to a
  transient op and came up with q = 1, 31 uA running from the c1 hold into the discharge switch. Fix: q and
  qb held by pins, nodesets.
- **First deck took 9 minutes.** Newton failed at every point of a DC sweep (nodes between two off
  devices in the restorer's stacks and the coarse bank's off branches) and fell into gmin stepping. Fix:
  rshunt 1 TOhm, itl1 = 300, a nodeset for vbp relative to vdd, and a search over single .op runs: 3 s a
  corner.

## Benches

- **Step figure skipped the period holding the step.** The first step measure started at the first
  edge after the step; the calibration times the period that starts at the edge just before it. Fix:
  `step_errors` takes the period that starts at the last rising edge before the step, and fails if the
  step is not within a tenth of a period after it.
- **Trim bench missed cells.** Its `cell` named the top only; signoff hands a command bench only the
  cells it names. Fix: the list of all twelve leaf cells.
- **Supply and drift benches at slow: two whole periods only.** 260 us of transient leave 140 us after
  settling, 3.5 periods at 25 kHz. Fix: 320 us.
- **Restorer bench reported a bounce that was not there (slow).** `clean_edges` counted the crossings
  of q as mean(crossing) x count, which is not an exact integer in floating point; at slow it came out
  below 4 and the clean waveform (eight crossings, read from the run's data) was reported as bouncing.
  Fix: the count is rounded.
- **Restorer edge figure took in the delayed enables.** After the enables were made current-starved, the
  edge figure (10-90% of every net driving a CMOS gate) read 1.16 us at tt: that of qbd/qd, slow by
  design. They drive only enable gates in series with a boost whose gate is at a rail, and the next
  starved stage, so no crowbar path opens; they are printed apart (`edge_en_ns`), and their charge stays
  in the short-circuit bound `qsc_pc`.
- **Loop bench read its current probe's sign turned round.** In ngspice i(Vz) of `Vz b a` is the part of
  Iz that enters the return side; the bench negated it. Fix: Tian's ratio without the minus, the margin
  taken from -180 degrees modulo 360; tests/test_loop_measure.py runs the bench's lines on known loops.

## Whole macro

- **False latch flip at fast, 27 C (drift bench).** The frequency at 27 C read 45.6 kHz against 40.4 and
  38.0 kHz at 0 and 70 C. The run's data showed one clk runt in 320 us: in one 8 ns time step the
  restorer's m/mb latch and q jumped to the other state while its set device was still on, and jumped
  back a step later; the wrong qb meanwhile dumped half of C2. Cause: a Newton solution on the other
  state of a bistable stage at ngspice's default reltol (1e-3); the same deck at reltol 1e-4 is clean
  and costs 10% more time. Fix: `reltol=1e-4` for every run (`[spice] options`, and the trim decks).
- **clk chattered during a supply ramp with pd low (slow).** About ten full-swing pulses of 0.3 to
  0.7 us, 10 to 15 us into the ramp; the start-up figure read 9.9 us because the measure took the
  chatter for the first period. Cause: only pd charged the preset node `pre`, so on a ramp nothing held
  the latch or emptied the timing capacitors while the bias kicked (several times I_R). Fix: CPO, a
  25 fF MIM from vdd to pre, couples pre up with the ramp, and MCLP empties it on a supply collapse (as
  MCL does for the kick); MNR doubled (w = 1) so that pre's larger charge still falls within the
  start-up budget (a 60 fF CPO with the old MNR held pd release to 99 us at slow). New figure and row:
  `startup.short_periods`, periods under 3/4 of the median from the first event on, at most 0. Slow:
  pd_us 61.4, ramp_us 65.3 us, no short period (startup bench, slow).
- **mc at slow: 12 of 20 samples unmeasured.** The high code (about 42 to 46 kHz at slow, 1.6 V, 70 C)
  had 80 us after its settling time, two whole periods in most samples. Fix: 510 us of transient.
- **Bias bench: a loop that never started voided the run.** With the planted fault (kick not re-armed)
  the second release left the loop at zero current, the bench printed an error and no figure, and the
  row read "no value" rather than a miss. Fix: an event whose final current stays under 5 nA reports its
  window's length as its start time (a lower bound, so the 30 us row fails: 59 us with the fault at tt),
  and is not timed by measures that would find nothing; a current that is up but not settled still
  voids the figures.
- **Trim search did not settle at slow.** Moving the window one fine code a run, then scaling the
  prediction by the median of measured over predicted, wandered between coarse codes 7 and 8 for five
  runs (slow, 0 C): the fit's error differs from one coarse code to the next, and its fine step was 30 %
  off. Fix: after the first run the search stays in the measured best code's coarse range and takes the
  next code from a straight line through the measured periods against the fine code.

## Drawn timing capacitors (gt_tcap layout)

Figures: `signoff extract signoff/gt_tcap.toml gt_tcap`, `signoff sim signoff/gt_tcap.toml tcap --corner C
[--schematic]` and `signoff sim signoff/gartick.toml top --corner tt`, 2026-12-23.

- **The kit's `_draw` procedures paint at the origin, not at the box.** `sky130::..._draw` resets the box
  to 0 0 0 0 before it paints, so two devices drawn flat land on each other. Fix: each device is a
  `magic::gencell` subcell, which lands with its lower left corner at the box, moved to its centre and
  flipped (`sideways`) by the script.
- **Magic counts the MIM's own plates twice.** With the generator's default contact (mimcc and met4 over
  the whole top plate), the extracted timing node carried 47.5 fF to vss beside the MIM device (4.7 % of
  C; 44.5 fF on a bare MIM alone): Magic's sky130A extraction takes met4 over met3 (84 aF/um2, and
  71 aF/um along met4's edges) as wiring capacitance, although the capm between them is the top plate,
  whose capacitance the kit's model already holds. Fix: the top plate is contacted by a strip along its
  edge (`ccov -2`, 0.44 um wide), which leaves about 4 fF of the double count; the timing node then
  carries 5.8 fF to vss. At 31 kHz the strip's series resistance does not matter. The rest (about 0.4 %
  of C on each node) stays in every extracted figure.
- **DRC in Magic's full rules.** via2 and via3 may not overlap (stacks placed side by side); met3 not on
  the MIM keeps 1.34 um from the capm (capm.11), and 0.4 um from the wide bottom plate (met3.3d); a
  0.065 um notch between a gate contact and a route on met1 (met1.2).
- **Block bench: C2's charge 1 % short at fast.** The first bench started from the operating point with
  C2 on ichg at vdd; the first ramp then ended at 0.87 V, and in the next both-low interval (both
  steering switches on) the charged capacitor shared charge with the new one through the two switches.
  Fix: the bench starts as the macro does (pre holds both capacitors at vss while the charge current
  already flows), and each measured ramp follows a ramp of the other capacitor of the same 19.5 us
  from vss: C1 and C2 then agree within 0.001 % at every corner.
- **Drawn gt_tcap moves the macro's frequency.** The extracted block adds 0.72 / 0.63 / 0.98 % of the
  MIM to each timing node over the schematic's devices at tt / slow / fast (tcap bench: 1.09 / 0.92 /
  1.27 % extracted against 0.37 / 0.29 / 0.28 %), where the schematic had carried an estimated 2 fF
  (0.2 %). Whole macro at tt with the drawn gt_tcap and every other block schematic: 31.114 kHz,
  count_err 4.47 counts (31.261 kHz, 0.37 counts before): function_tt still met, with 0.5 count left
  for the drawn gt_core. The default code (or the MIM) is to be re-centred on the extracted macro once
  gt_core is drawn (design review S4).
- **gt_tcap_wires removed.** Its estimates (ichg's leg to gt_coarse, q/qb's legs to gt_restore, c1/c2's
  via stacks and the n-well) are replaced by the extraction inside the cell; the legs between blocks
  (about 3 fF on ichg, 3 fF on q and qb, 2 fF on c1 and c2) stand in the top's own wire loads,
  `gartick_wires` (design review S4).

## The first cut's review repaired (whole macro, measurements, CI time)

Figures: `signoff sim signoff/gartick.toml BENCH --corner C`, 2026-12-23, unless a line says otherwise.

- **A clk pulse while the supply ramps, found once runts were counted (design review S3).** With every
  mid-supply crossing of clk counted (a runt is one that turns back before the far rail), the start-up
  bench's second case (pd low, a fresh 10 us ramp) showed one runt at tt: clk follows the rising supply
  up to about 0.9 V, 7.1 us into the run (5 us into the ramp, vdd about 0.9 V), and falls 0.6 us later,
  when the power-on preset (CPO, pre) takes hold. The full-swing edge count of the first cut never saw
  it. Cause: below about 1 V the restorer's output simply follows vdd until the preset has charge to act.
  It is no clock edge for the logic: the chip's power-on reset holds that logic until the supply is up.
  Fix: the bench's clean-run figure (`startup.short_periods`) counts runts and short periods while the
  macro runs, from each time the supply is up (90 % of its level) and from each pd release; the pulse
  is stated in the datasheet's start-up conditions (clk is valid once vdd is up).
- **A pd pulse cut a period short.** With the pd pulse moved to 110 us, the period in which pd was
  asserted counted as a short period (clk forced low 0.3 us after a rising edge). Fix: the windows of
  `short_periods` end at the pd assertion and start at each release.
- **Decks with two or three macros in one transient cost more than their parts.** The supply deck (three
  macros) took about 1,780 CPU seconds over the three corners, against about 0.13 CPU s a simulated
  microsecond for one macro alone; every macro's edges set the time step of all. Fix: one macro a
  transient: supply by `alterparam vdd` (three transients), start-up by `alterparam case` (two).
- **The trim search took 16 minutes for one corner and temperature (tt, 70 C, loaded machine).** Cause:
  every fine step had its own run from pd release, each code four periods after 60 us of settling, a
  span run, a repeated run of the found code. Fix: the step codes follow the first verification run in
  the same transient, two periods a code timed from the second period after each step, the found code's
  own segment gives count_err: 4 min 48 s for the same case (same machine, similar load). The timing's
  resolution sets the floor: at the 20 ns step a period varies by about one count (30 ns) from the
  next, so a one-LSB frequency step (0.1 %) read from two periods is uncertain by about 0.05 %; the
  monotonic fine code is shown by the bias loop's R_eff at every carry instead (`fine_step_rises`).

- **The trim search cost 1,392 CPU seconds over tt, slow and fast (0 and 70 C each).** Cause: the bias
  run stepped a transient 30 us a code, and the verification runs timed the predicted code, its
  neighbours and four fine-step codes (two at 25 kHz, two at 40 kHz) in one transient of about 880 us,
  then more runs; the found code's count_err came from a stepped segment. Fix: R_eff by an operating
  point a code (the same R to five digits at tt, 0 C); one span run holds (15, 64) for one period and the
  worst transition's two codes at coarse 0 (at or below 25 kHz, where a step's share of f is largest;
  the old runs read the same step at 25 and 40 kHz, 0.19016 %, tt, 0 C); each searched code is run alone
  from pd release, the first being the coarse code whose predicted fine code lies nearest 64 (the fit's
  error there is 0.04 to 0.21 %, against 0.6 to 1.3 % at fine 0 to 40), so count_err comes from a run of
  the found code from pd release. fine_step_pct is the largest of the measured step, the largest step of
  R and the fit's prediction, and the measured step must lie within what the step of R allows. A share
  of the charge current measured a coarse bit at a time did not mend the fit's error (0.64 % against
  0.56 %, tt, 70 C). `/usr/bin/time signoff sim signoff/gartick.toml trim --corner C -j 1`, 2026-12-24,
  one after the other on the shared machine: tt 466 -> 163 s, slow 496 -> 209 s, fast 430 -> 141 s;
  1,392 -> 513 s (37 %). Found codes and errors (old / new): tt 0 C (5,54) 0.023 / (5,54) 0.006 %;
  tt 70 C (6,41) 0.056 / (5,71) 0.029 %; slow 0 C (10,32) 0.009 / (9,56) 0.077 %; slow 70 C (11,28)
  0.030 / (9,74) 0.015 %; fast 0 C (0,109) 0.031 / (1,67) 0.070 %; fast 70 C (2,42) 0.100 / (1,83)
  0.083 %. The search keeps to one coarse code and the coarse ranges overlap, so at slow and fast, 0 C,
  the new code lies in another coarse code with a larger error than the old one's (still under a third
  of the 0.25 % limit). At 70 C a step timed over two periods a code scatters by about 0.04 % (the same
  pair read 0.161 and 0.232 % at tt, 70 C, in two runs whose segment times differed by nanoseconds).

## Layout (gt_core)

- **The kit's flat device generators draw at the origin.** `sky130::sky130_fd_pr__nfet_01v8_draw` and
  the MIM generator set the box to the origin before they paint, whatever box was set, so every device
  landed on the same spot. Fix: layout/gt_core.tcl keeps the cell right of x = 20 um, draws each device
  at the origin and moves it to its place (`select area`, `move`); the MIM's FIXED_BBOX property is
  removed.
- **The latch outputs carried 60 fF of drawn wiring.** First cut: the 24 reference units in two rows
  of 12 (5 um pitch) with their own strap stacks, the clamps and cross pair in a row of their own under
  the trio, every signal strap shielded at 0.3 um. Extracted (`signoff extract signoff/gt_core.toml
  gt_core`, 2026-12-23): 63 fF on vclk, 61 fF on vclkb, against 7.5 fF in the wire-load estimate; the
  comparator delay is that charge moved by I_R, so the core bench read about 1 us. Fix: the clamps,
  cross pair and MPR as fingers of the trio row; the reference units turned upright (l vertical) in one
  row of 24 at 1.45 um pitch right under the trio's drain straps, so vclk and vclkb are one strap each;
  straps only as long as their risers; 0.2 um latch-output straps with wider gaps: 26 fF on vclk and
  27 fF on vclkb (same command). Not enough: t_d is 0.69 to 0.84 us against the 0.5 us row (below).
- **Core delay on the extracted core over the row.** `signoff run signoff/gt_core.toml` (2026-12-23):
  td_us 0.75 (tt), 0.84 (slow), 0.69 (fast) us against 0.5 us; the schematic without wire loads gives
  0.21 us at tt (`signoff sim signoff/gt_core.toml core --corner tt --schematic`). Its trip error is
  19 mV (4 mV on the schematic): the sense current must exceed I_R by a factor of about 1.7 before the
  latch output has moved its 26 fF plus device charge. The whole macro runs 30.105 kHz, 38.9 counts
  from 1024, at the default code (`signoff sim signoff/gartick.toml top --corner tt`), against
  31.261 kHz on the schematic. The extracted m1 risers (about 110 um a net: the trio's drain risers
  cross rtop, nref, the presets' and the shields' straps) dominated; repaired by the second floorplan
  and a stronger clamp (below). The default code is still to be re-centred (design review S4).
- **Core bench predated the preset.** The core bench assumed C1 left charged in pd; MRC1 now empties it,
  so the first release never flipped the latch and every measure found nothing, on the schematic too.
  Fix: the bench waits for the preset to let go (ramp 1 within 88 us), toggles q at 90 and 120 us, pulses
  pd at 150 us, and runs gt_core alone with gt_tcap's kit devices as a stand-in.
- **Start-up with the drawn preset node.** The drawn pre carries 26 fF of wiring (1 fF estimated), so MNR
  empties it later: pd_us 75.8 us, ramp_us 65.9 us, ramp2_us 49.8 us, no short period
  (`signoff sim signoff/gartick.toml startup --corner slow`, extracted gt_core, 2026-12-23), within the
  100 us rows; 61.4 us for pd_us on the schematic.
- **Second floorplan: what the first one cost.** Extracted wiring (`signoff extract signoff/gt_core.toml
  gt_core`, Magic's sky130A rules, 2026-12-23), first floorplan / second floorplan, fF: vclk 25.7 / 14.7,
  vclkb 26.7 / 15.3, vclk to vclkb 4.55 / 2.51, pre 26.0 / 14.3, c1 14.6 / 10.6, c2 13.5 / 11.1, rtop 16.0
  / 14.7, nref 10.6 / 10.5; c1 and c2 to rtop 0.030 and 0.029 fF (0.038 and 0.032), with the vss shields
  of the review's S5 kept. Without the vss strap right under the trio (rtop first in the stack) c1 and c2
  took 0.13 and 0.16 fF to rtop; with it back, 0.03 fF: it stays. Causes in the first one: the latch
  devices at the trio row's far end and the presets' straps (pre, pd, pdb) in the trio's strap stack, so
  every latch-output riser crossed about ten straps; every signal strap beside a met2 shield 0.3 to 0.65
  um away, which in Magic's rules costs more than the strap itself (two parallel 40 um met2 strips 0.3 um
  apart: 3.3 fF between them, against 3.2 fF from one such strip to the substrate alone; a met3 strip 0.7
  um aside from a met2 one: 0.35 fF; a met1 riser crossing a met2, met3 or met4 strap: 36 to 56, 30 to 35
  and 13 to 15 aF; a via stack from met1 to met3: 50 aF, to met4 with via3 beside via2: 126 aF; throw-away
  Magic extractions of test strips, 2026-12-23). A higher metal is no cure by itself there: the fringe to
  the substrate is 37 to 41 aF/um an edge on every metal. Fix: the trio's sources go up into the sense
  stack on met2, so below the trio run only rtop, nref and their shields, then vclk (met2, 1.1 um clear of
  its shield) and vclkb (met3, right above the reference drains, no strap of its layer near it); the
  reference units and the latch devices (upright, drains up) sit right under them, the presets (MIP, MPC,
  MIN, MCLP, MNR, MPR) at the reference row's left end with their own pd, pdb straps at the latch outputs'
  height, clear of them, and pre reaches the MRC gates by one met3 link. The c1 and c2 straps are
  narrower, 0.8 um clear of their shields, and run over one length (c2 - c1 = 0.5 fF; c1 - c2 = 1.0 fF
  before). Not reached: vclk/vclkb under 10 fF (about 9.2 and 8.3 fF of it to vss: a 43 um strap each and
  the 12 PR1 risers crossing vclkb), their coupling under 1 fF (0.8 fF of the 2.5 fF comes from the latch
  devices and their risers, found by extracting the cell with that group cut out; the rest, from the
  straps and the trio's and references' risers, was not located further; 0.5 um more between the two
  straps took 0.23 fF off it and added as much to vss), pre under 10 fF, c1 and c2 under 8 fF.
- **The second floorplan alone missed the delay row.** Core bench on the extracted cell, clamp w=0.5 l=2:
  td_us 0.545 / 0.617 / 0.468 at tt / slow / fast (`signoff sim signoff/gt_core.toml core --corner C`,
  2026-12-23), against 0.5 us. With about 15 fF a side the high node's charge holds the crossing long
  after the sense current has passed I_R (trip error 13.9 mV). Fix: clamps MC1/MC2 w=1 l=2 (W/L 0.5
  from 0.25; script and schematic together): the high level falls to 0.43 to 0.54 V, the swing to 0.33
  to 0.40 V (0.41 to 0.51 V before), and with the cross pair now 6 times the clamp the held side lets go
  at a lower sense current. `signoff run signoff/gt_core.toml` (2026-12-23): SIGNOFF PASS, td_us 0.219 /
  0.248 / 0.147 us at tt / slow / fast, trip error 5.6 mV at most. On the schematic without wiring (`signoff
  sim signoff/gt_core.toml core --corner C --schematic`) the clamp change moves the crossing from 0.209 /
  0.264 / 0.121 us after V(rtop) to 0.172 / 0.170 / 0.258 us before it (trip error 5.3 / 6.0 / 3.2 mV to
  4.3 / 3.9 / 6.5 mV). w=0.75 l=2 gave 0.48 us at slow on the extracted cell. The restorer sees the
  lower swing: 0.33 V at fast (0.41 V before), 0.43 V high level.
- **Whole macro with the second floorplan.** `signoff sim signoff/gartick.toml top --corner tt`
  (2026-12-23, gt_core and gt_tcap extracted, the rest schematic, default code not re-centred): 31.155
  kHz, count_err 3.11 counts, duty 50.05 % (30.105 kHz, 38.9 counts with the first floorplan). Start-up
  with pre at 14 fF (`signoff sim signoff/gartick.toml startup --corner slow`): pd_us 64.1, ramp_us 64.0,
  ramp2_us 55.7 us, no short period (75.8, 65.9, 49.8 us with the first floorplan).

## Layout (gt_restore)

Figures: `signoff extract signoff/gt_restore.toml gt_restore` (Magic's sky130A extraction, wiring only) and
`signoff run signoff/gt_restore.toml -j 1` or `signoff sim signoff/gt_restore.toml restore --corner C
[--schematic]`, 2026-12-24. The schematic figures are without wire loads (gt_restore_wires is gone).

- **A move of a generated device cut the vss risers.** First LVS: 28 nfets against 26, vss short of 4
  sources: the rail-side sources of every NMOS pair column were open. Cause: each device, drawn at the
  origin, was moved east to its column and then north to its row; a Magic move erases what the selection
  covers at the place it leaves, and its intermediate place (the row of the vss rail) lay on the risers
  already drawn there. Fix: north first (in the generator's clear column at the origin), then east.
- **DRC of the first cut (Magic's full rules and the kit's KLayout deck).** The met1 links that join the
  drains of the long (l = 4) units ran 0.05 um from the ends of the units' gate strips (met1.2): fix, the
  links 0.1 um off the contacts towards the channel. A PMOS and an NMOS riser of one net landing side by
  side on one strap left notches between their pads (met1.2, met2.2, via.2): fix, one pad and one via area
  over both. The n-tap ran to the n-well's edge (diff/tap.10): fix, the taps end 0.3 um inside.
- **The first floorplan's wiring was ten times the estimate on a and b.** Extracted: a 14.2 fF, b 13.3 fF
  (4.5 fF of it a to b: adjacent tracks and parallel risers), qd 15.8 fF, qbd 17.8 fF, vclk 3.0 fF, vclkb
  2.5 fF (0.9 fF vclk to vclkb, 0.56 fF vclk to pd), against the estimates of 1.5, 1.5, 1, 1, 1, 1 fF.
  Block bench at tt, extracted against schematic: td 322 / 173 ns, a/b edges 210 / 133 ns, qsc 0.166 /
  0.064 pC (the bench's bound holds the internal nodes' CV), restorer current 17.2 / 9.3 nA. qd, beside q,
  took spikes of more than 0.18 V at q's edges (while its track lay beside q's), and the bench's measure of the enables' edges found the
  spike and printed no edge_en_ns. Fix: XPDA (on a) out of the matched core to the latch's group; vclk and
  vclkb one track apart with nets beside them that start right of the core; a and b apart; qd and qbd
  between static nets (vbp, pd, pdb); signal risers 0.14 um and straps 0.2 um wide; the core's enabled
  pull-downs moved out until their risers clear the PMOS risers. Extracted then: vclk 2.32, vclkb 1.88,
  a 12.6, b 12.8, q 12.2, qb 8.6, m 8.3, mb 8.1, qd 13.3, qbd 15.2 fF. Block bench, tt / slow / fast: edges
  4.20 / 6.53 / 3.15 ns (row: 20 ns), qsc 0.149 / 0.126 / 0.176 pC, td 308 / 386 / 251 ns, current 15.7 /
  13.5 / 18.3 nA (`signoff run signoff/gt_restore.toml -j 1`: SIGNOFF PASS, area 1,239.7 um2).
- **Not reached: the delayed enables are slower than designed.** qd and qbd run from the starved stages
  at the right end to the completion pairs at the left end (about 40 um) and are driven by 7.5 nA: their
  10-90 % edges take 4.7 / 4.2 / 5.6 us at tt / slow / fast (edge_en_ns, the same runs) against 1.24 us on
  the schematic at tt, so qd settles several microseconds after a decision rather than the schematic's
  1.2 us. The completion pair on vclkb stays on until qd falls; a half period at the top of the reach is
  about 9 us. Not yet run: the reach and mismatch rows of the macro on this layout. The cell is also
  larger than it need be (1,240 um2): the l = 4 units set both rows' height at 6 um and every net crosses
  a channel of 13 tracks. Next: the long units out of the rows (the enables' qd and qbd short), the
  completion group's wiring gone when the core's latch holds its low side by itself.
- **Open: the drawn restorer misses function_tt.** The whole macro at tt with gt_core, gt_tcap and this
  cell extracted (`signoff sim signoff/gartick.toml top --corner tt -j 1`, 2026-12-24): 30.993 kHz,
  count_err 8.48 counts against 5 (31.260 kHz, 0.34 counts with the schematic restorer and its wire-load
  estimates). Cause: the restorer's decision waits for the input NMOS (tens of nA) to pull a or b about
  0.6 V down against the tail, so its delay follows C(a), C(b): about 13 fF of wiring each against the 1.5
  fF estimated, td 308 ns against 173 ns on the schematic without loads, about 135 ns more in each half
  period (0.85 % of f). Of the 12.6 fF on a, 3.0 fF is to b (their risers run side by side in the core and
  the latch) and most of the rest is the risers' crossings of the 13-track channel. Not fixed in this
  cut: a and b need short local wiring (the core and the set/reset gates of a and b drawn together, off
  the shared channel), or the default code re-centred on the drawn macro. The restorer's own rows pass on
  it (`signoff sim signoff/gartick.toml restore --corner tt -j 1`: edge_ns 4.20 ns, qsc_pc 0.149 pC,
  clean_edges 1; 0.145 and 0.176 pC at the rows' 0 C and 2.0 V 70 C points, at tt).

## Review of the first cut: code steps, reach, glitch (schematic)

- **Coarse step: first period 7.4 counts short (step 0.1 us after a rising edge of clk, tt).** Cause,
  measured: an off code unit of gt_coarse had its drain switch open, so its drain rose to vdd and the unit
  sat in triode at Vds = 0. When the bit turned on, the drain fell about 1 V: its junction and the unit's
  gate-drain charge went into ichg (shortening the half period that held the step) and into vbp, which dipped
  4.8 mV (about 13 % more current in every vbp mirror for microseconds). Coarse bench (ichg now loaded by a
  copy of the steering switch, so that it sits at its macro level of 0.77 to 0.86 V), step (0,0) to (8,0),
  tt: 5.1 fC beyond the settled current in 2 us and a 4.8 mV vbp kick (first cut, run by hand with the
  signoff header and the first cut's netlist, 2026-12-23). Fix at the cause: the off units are steered, not
  stopped. Each code unit has a second switch to a dump node that a copy of the steering switch holds at
  about V(ichg), so every unit stays saturated at the same drain voltage whatever its bit. Coarse bench after
  the fix (`signoff sim` with a configuration that adds `benches/coarse_tb.sp` as bench `coarse`, tt / slow /
  fast): vbp kick 0.024 / 0.016 / 0.029 mV, injected -3.07 / -3.16 / -3.03 fC. What remains is ichg's own
  node charge: ichg rises about 30 mV when the current rises (the steering switch's Vsg), and no switch
  arrangement removes that. The unit steps also became even: step_err_lsb 0.021 became 0.0005 LSB. Cost:
  (15 - c) I_R/12 of dumped current, about 20 nA at the default code. Step bench at tt (2026-12-23, by hand
  with the signoff header): coarse err1 +2.30 counts at 0.1 us and +5.08 at 0.3 us. A step of the current
  alone, made 0.1 or 0.3 us into the period, lengthens it by 1.35 or 4.0 counts, so about 1 count is left
  over from the step itself.
- **The fine MSB moves the bias current, and the first period lags it.** The step bench now makes the
  steps that the search makes: fine MSB up (4,0) to (4,64) and down (4,64) to (4,32), beside the coarse
  step and the carry, at 0.1 and 0.3 us. At tt with the widened fine range below, the first period after
  MSB up is 14.8 / 15.5 counts long, and after MSB down 7.6 / 8.9 counts short. That is about 1.45 counts
  per % of R step. Its cause is the bias loop's settling (nref's compensation and vbp's pF of mirror
  gates, a few us) against a 32 us period. The second period is within 0.6 counts. These errors belong to
  the model and the search. A search that keeps the fine MSB on the period that holds the step can be 15
  counts wrong, more than its five closing one-LSB steps undo, so the first period after a fine MSB step
  should not be the one that decides. gt_bias is not changed here.
- **Step bench cost.** Two macros in one transient, two passes (130 + 400 us) cost 157 to 349 s. Now one
  macro runs, and a state machine in the bench (XSPICE d_state, table `benches/lib/step.states`) advances
  at each rising edge of clk and sets the code `lat` after it. The sequence runs once at 0.1 us and once at
  0.3 us (alterparam), and each run stops when the table's last state is reached. tt: 2 x 634 us simulated,
  309 s CPU with the machine shared (the top bench took 88 s on it at the same time, against 27 s in
  the CI time table), so about 100 s on that table's scale.
- **gt_fine cost a third of every simulation.** It had 143 res_high_po instances (strings of 2^i units).
  The top bench at tt ran 56 s with an ideal resistor against 88 s with the string (shared machine, same
  time). Each segment is now one instance, with a length that carries its single head: L_i = (2^i R_u -
  R_head)/(body per um) - 0.247 um. The head's corner (+-12.5 %) follows the body's (+13.8/-14.8 %) within
  2 %, so a carry stays within 0.1 LSB of an LSB. Measured by .op at tt, 27 C: R(63) - R(64) = 1.04 LSB.
- **Reach at ss devices with R and C low (2.0 V, 0 C): f(0,0) 29.99 kHz against 28.27 kHz at ff.** The 6 %
  term is measured, and it is not the transistors. Scratch runs of the macro at code (0,0) with ammeters in
  R and in ichg (ss / ff, R and C low, 2.0 V, 0 C): I_R 29.87 / 25.49 nA at V(rtop) 0.4659 / 0.4252 V, so
  R = 15.60 / 16.69 MOhm; k = I_chg / I_R 0.922 / 0.924; V_trip / V(rtop) 1.0288 / 1.0234; t_d 0.28 / 0.24
  us; C_eff 0.942 / 0.945 pF. R differs by 7 % at the same R corner. The kit's res_high_po takes the FET
  corner's poly CD (sw_polycd +5.5 nm at ss, -5.5 nm at ff): its body width is w + (-0.001 + 2e6 x
  sw_polycd) um, which is +-11 nm on weff = 0.326 um, i.e. -3.3 % R at ss and +3.3 % at ff. The mirror's
  Vds, DIBL between MN1 and the sense devices, and t_d together move f by under 1 %. So the widest R spread
  that the kit models at one R corner is ss against ff. The fastest part is ss with R and C low and cold;
  the slowest is ff with R and C high and hot. Fix: the fine range is widened from R(0)/R(127) = 1.13 to
  1.27: R(127) is 16.24 MOhm (was 16.89), R(0) is 20.59 (was 19.16), LSB R_u = 34.3 kOhm (0.17 to 0.21 %
  of R, limit 0.4 %). The coarse formula k = (11 + c)/12 stays, so the trim search's model holds. The top of
  the reach rises about 4 %, where the mismatch run of the design review (S7) put mean less three sigma at 39.8 kHz against
  40 at slow, 1.6 V, 70 C. The bottom falls 7 %: f(0,0) at the crossing is 27.93 kHz (scratch run, same
  point; was 29.99), 11.9 % under 31.25 kHz, which holds three sigma for a sigma up to 4 %. The design review's 20
  samples spread 28.3 to 31.7 kHz, about 3 %. The cost is in the steps: the fine MSB is now about 11 % of
  R (was 6 %), and its first-period error grows with it (above). A 20-sample scratch run at slow, 1.6 V,
  70 C, code (15,127), seed 2, mostly on the first cut's fine range, gave f from 41.98 to 46.62 kHz, mean
  44.43 and sigma 1.05 kHz. Kept as rows: `signoff/crossing_reach.toml` (that crossing as its one corner,
  10 samples, mean plus or less three sigma against 31.25 kHz).
- **Default code re-centred** to (4,75) for the new fine range: top at tt 31.256 kHz, count_err 0.19
  (`signoff sim signoff/gartick.toml top --corner tt`, 2026-12-23).
- **Restorer bench drove ideal edges.** It drove 0 to 0.45 V ramps of 200 ns, where the latch's high
  level is 0.45 to 0.57 V and its falling side has a slow tail. It now drives the restorer from a copy of
  gt_core's latch: references, clamps, cross pair, preset device and the vclk/vclkb wire loads, each a
  separate instance. The latch's sense devices sit on slow ramps (35 mV/us, the slope at slow with code
  (15,127)), so every input edge is the latch's own decision.
- **Step figures after the changes** (`signoff sim signoff/gartick.toml step --corner C`, 2026-12-23, counts,
  0.1 us / 0.3 us after the edge, positive = long). tt: coarse +2.30 / +5.08, fine MSB up +14.8 / +15.5,
  fine MSB down -7.58 / -8.90, carry -2.09 / -2.07. Slow: coarse +3.26 / +5.97, up +15.5 / +16.3, down
  -8.60 / -9.01, carry -2.40 / -2.39. Fast: coarse +3.44 / +6.19, up 15.58 at the worse latency, down -7.96
  at the worse, carry -3.29 at the worse. The second period is within 0.6 counts everywhere (err2_counts
  0.59 / 0.002 / 0.009). CPU 277 / 273 / 244 s on a shared machine where the top bench took 71 s (27 s in
  the CI time table). For comparison, the same bench on the first cut's netlist (by hand, tt) gave coarse
  -6.50 / -4.74, up +7.83 / +8.22, down -3.94 / -4.16, carry -0.62 / -0.61: the coarse error changed sign
  and shrank to the step's own lateness plus about 1 count. The fine MSB errors doubled with the fine range.
  The carry grew from -0.6 to -2.1 to -3.3 counts: while the skewed bits pass through their mid codes, R
  briefly moves by up to 63 LSB, now 11 % where it was 6 %.
- **Mismatch at slow, 1.6 V, 70 C after the changes** (`signoff sim signoff/gartick.toml mc --corner slow
  --samples 20`): f_hi 43.87 to 48.60 kHz, mean 46.0, sigma about 1.0 kHz, so mean less three sigma is
  about 43 kHz (limit 40). f_lo is 15.0 to 17.0 kHz (limit 25). Every sample started. In 2 samples the mc
  bench's (0,0) window (120 to 340 us) held only 2 whole periods of up to 66 us, so the bench printed no
  figure there. Their values above were read from the runs' waveforms with the same measure. The bench's
  window needs lengthening; it was already marginal at the first cut's 18 kHz.
- **Full-swing glitch on clk under mismatch (Gartick design review, Review of the first cut, S6: slow, 1.6 V, 70 C, code (15,127)): not reproduced.**
  Checked: 30 whole-macro samples at code (15,127) from pd release (seeds 2 and 3 of `signoff sim`, 20
  and 10 samples, scratch deck, about 10 periods each), the 20 samples of the mc run above, and 60 samples of the restorer bench with
  its latch copy at tt, slow and fast, 1.6 V, 70 C (`signoff sim signoff/gartick.toml restore --corner
  tt,slow,fast --samples 20`). None had a period under 3/4 of its neighbours, a high pulse under 1 us, or
  a second crossing of q. Ruled out with figures:
  (1) The core's latch letting go when q flips and the timing capacitor is emptied: in the 20 macro samples
  the held side stays at least 0.14 V above the other in the microsecond after q moves (falling side at
  0.15 to 0.27 V, rising side at 0.41 to 0.44 V when q crosses).
  (2) A slow creep of the restorer's inputs: a 4 us rise of vclkb (an ideal-source scratch bench, tt and
  slow) gives one clean edge, 3.3 us late.
  (3) The set/reset overlap of m/mb: a and b are both above 0.6 V for 0.3 to 2.5 ns in each decision
  (20 bench samples), but the m/mb latch flips only once b has fallen (a near 0 V, b at 1.45 V at slow),
  and the enabled feedback holds a/b for 0.6 us after q moves.
  The review's sample cannot be drawn again: the netlist has changed, so the same seed draws different
  mismatch. No change was made to gt_restore or to the latch for this finding.
- **Reach at the crossing after the changes** (`signoff sim signoff/crossing_reach.toml mc --samples 10`,
  2026-12-23; ss, R and C low, 2.0 V, 0 C). f_lo at (0,0) is 25.88 to 29.52 kHz, sigma 1.05 kHz (3.8 %),
  so mean plus three sigma is 31.005 kHz against 31.25: met, with 0.8 % to spare. f_hi is 75.7 to 82.2
  kHz. Mismatch at this crossing is wider than at slow, 70 C (2.2 %), and ten samples leave about 25 %
  uncertainty on sigma, so the margin is thin. A further few % at the bottom would cost fine-MSB step
  error again. CPU 1,175 s for the 10 samples on the shared machine.
- **Mismatch at tt, 1.6 V, 70 C** (`signoff sim signoff/gartick.toml mc --corner tt --samples 20`): f_lo
  18.43 to 20.95 kHz (was at most 22.3), f_hi 53.58 to 59.55 kHz (was at least 51.3), every sample started,
  no short period. Power at tt (`power --corner tt`): analog_nw 270.0 nW (was 232.1; the steered coarse
  units' dumped current), restore_nw 18.6 nW.
- **Trim rows on the widened fine range** (`signoff sim signoff/gartick.toml trim --corner tt`, 2026-12-23,
  0 C / 70 C): fine_step_pct 0.2055 / 0.2001 % (limit 0.4), smallest step 0.175 / 0.094 %, nearest_pct
  0.038 / 0.036 % (limit 0.25), count_err 0.39 / 0.008 counts; R(0 / 64 / 127) = 20.32 / 18.16 / 16.03
  MOhm at 0 C. The slow and fast corners were not run.

## Found by the long runs (make mc-long, make crossings)

- **A double decision of the restorer under mismatch (design review S6), reproduced; mended below.** mc-long
  (seed 7), tt, 1.6 V, 70 C, sample 70041, code (0,0): two short full-swing pulses on clk 1.1 us after
  each falling edge, in one half period of two (docs/crossings.md).
- **The start-up bench's first window held one period at the slow corner.** Three of the 20 mismatch
  samples at slow had their first rising edge about 30 us after the release, so the window up to the pd
  pulse at 110 us held one whole period and the figure, which asked for two, was not measured. Fix: the
  windows that end at a pd assertion or a supply fall ask for one period (a dead clock fails pd_us and
  ramp_us anyway).
- **The restorer's short-circuit charge at 2.0 V and 0 C (ff) and 70 C (ss).** 0.458 and 0.226 pC an edge
  against the 0.2 pC budget (make crossings; 0.07 to 0.12 pC at the locked corners). Kept as rows at the
  locked corners nearest them; mended below.
- **A fine carry read as a rise at slow, 70 C: the trim search's bias run had not settled.** CI's run of
  the trim bench (clean clone, 2026-12-23) read R_eff rising 0.121 % at the 63->64 carry at the slow corner
  at 70 C (fine_step_rises missed), and every other corner and temperature 0.14 to 0.24 %. The bias run
  stepped the code every 12 us; the loop's settling has a slow tail there. The same run's deck with steps
  of 20, 30 and 40 us read +0.218, +0.195 and +0.195 %. Fix: 30 us steps. The row's figure had a fault of
  its own: it took the signed fall of the transition with the smallest size, not the smallest signed fall
  (a rise of 0.12 % outranked a fall of 0.008 %); it is now the smallest signed fall, with a test.
- **The jitter estimate rose and its slow corner stopped measuring.** CI's run of a clean clone
  (2026-12-23): noise.jitter_ns 72.5 ns at tt and 65.4 ns at fast (the first cut's 29.2 / 33.4 ns; stretch
  row 64 ns, budget 40), and at slow the bench's .ac of the comparator's gain finds no -3 dB point (f_c =
  0), so no figure. The same happens with Sparse 1.3 in place of KLU (`signoff sim ... noise --corner
  slow`, both solvers). The change came with the drawn core (its stronger clamp and its wiring) and the
  repairs of the same stage; the estimate's terms are not yet split by cause. Listed in
  `signoff/pending` (jitter_stretch).

## The double decision and the restorer's short-circuit charge mended

Runs of this section: the sample's own deck (the run folder of `signoff sim crossings/mc-long.toml mc
--corner tt --samples 2 --seed 7 --at vdd=1.6 --at temp=70`, its seed set to 70041 and ngspice started
beside the run folder's `.spiceinit`), `signoff sim signoff/gartick.toml restore --corner C` at tt, slow and
fast (each with its rows' points and 20 mismatch samples at 1.6 V, 70 C), and `signoff run
signoff/gt_core.toml` for the cross-pair trials; 2026-12-23.

- **Cause of the double decision: the core's latch, not the restorer's enable delay alone.** In sample
  70041 the latch's outputs sit at 0.36 / 0.36 V when the restorer decides, and after the decision the low
  output (vclkb) rises again to 0.35 V and takes 3 us to fall below 0.2 V. The cross pair is weak: at the
  clamp's voltage an nfet w = 1.5, l = 0.5 carries 1.4 to 1.7 times what the clamp w = 1, l = 2 carries (a DC
  run at tt, ss, ff, 0 and 70 C), not the 6 times that W/L gives, because the short device's threshold is
  higher. So the held side lets go when the sense device takes only about a fifth of I_R (3.6 of 17 nA in
  that sample), and once q has changed gt_tcap empties the capacitor whose sense device was doing the work:
  the latch falls back towards the middle and completes slowly. The restorer's input NMOS at 0.33 V then
  draws more than its 3.7 nA tail, the held node b sagged once the completing feedback was released (qbd,
  0.6 us), and the boost armed at 1.2 us (qd) took it over. The same weakness makes the trip's voltage
  depend on the cross pair's mismatch (the sample's two half periods differ by 1.5 us once the glitch is
  gone): the calibration trims that, the mc rows see it.
- **A stronger cross pair was tried and not kept.** w = 2.5, 3, 4 and 6 (l = 0.5) on the drawn cell:
  core_delay 0.55 to 0.67, 0.65 to 0.77, 0.81 to 0.92 and 1.01 to 1.11 us against its 0.5 us row (the trip
  moves towards V(rtop) and the regeneration at I_R is slow); a weaker clamp (w = 0.5, l = 1) with the same
  pair reached 0.4997 us at slow, no margin. Both widths 4 and 6 removed the glitch in sample 70041.
- **Fix in the restorer: it completes the decision that it has made.** Two series NMOS pairs pull the input
  that the decision made low to vss while the state is new (vclk while q = 1 and qbd is still high, about
  0.6 us; vclkb while q = 0 and qd is still high, about 1.2 us). Sample 70041: vclkb at 0 V 50 ns after the
  edge, b stays at the rail, no glitch in 425 us; the hidden part of it is gone too: before the fix a
  partial runt on q had discharged C1 by about 1.7 us of ramp every q = 0 half period.
- **The restorer's bench did not show it: its ramps ran on after the decision.** The latch copy's sense
  gates were driven by PWL ramps that kept rising to 0.63 V, so the sense device finished the latch's flip;
  in the macro gt_tcap empties that capacitor as q changes. The bench's discharge stand-ins (gated by q
  and qb) now empty c1 and c2 (through 100 kOhm from the PWL), and the first four decisions ride slow ramps
  (0.25 to 0.53 V in 17 us, about the bottom code's slope) while the measured ones keep the 35 mV/us ramp.
  With that bench and the old restorer, 1 of 20 samples at fast, 1.6 V, 70 C bounced (q pulse 0.8 us after
  the falling edge, the macro's mechanism).
- **The short-circuit misses at 2.0 V were two things.** At ff, 2.0 V, 0 C the 0.458 pC came from the time
  step: the old bench's deck with a 2 ns maximum step gave 0.134 pC (its m/mb latch began a false flip at
  10 ns). At ss, 2.0 V, 70 C the 0.226 pC was real (0.227 at 2 ns) and came from the m/mb latch being
  ratioed: the reset NMOS had to overpower a full-strength PMOS, and at that crossing m hung near 1 V for
  about 1.5 ns at 75 uA. A PMOS in series with each latch pull-up, gated by the node that resets or sets it
  (b for m, a for mb), removes the fight. Restorer bench after both changes, 10 ns step (2 and 5 ns gave the
  same figures within 1 %): qsc_pc 0.075 / 0.063 / 0.083 at tt / slow / fast, 0.085 at ff 2.0 V 0 C, 0.090
  at ss 2.0 V 70 C, 0.060 to 0.072 over the 20 samples at each corner's 1.6 V, 70 C; every run clean; the
  restorer's current 10.1 nA at tt (was 13.4).
- **Default code.** The top at tt moved from 31.273 to 31.151 kHz at (4,77) (3.26 counts; the partial runt
  no longer lengthens a half period); re-centred to (4,79): 31.260 kHz, 0.34 counts (`signoff sim
  signoff/gartick.toml top --corner tt`).


## Calibration logic (gt_cal)

Figures in this section come from gt_cal in Icarus (cocotb 2.0.1) around a small stand-in of the model
(`tests/logic/standin_model.py`: round figures typed in from the notes above, jitter 40 ns rms unless a
line says otherwise), since the project's model (`model/gartick_model.py`) was not there yet. They say how
the search behaves on those figures, not what it does on the model of record; the benches of record import
the model and its parameter sets.

- **Changes to the plan.** (1) One period after the fine MSB's step is spent on settling: 4 coarse
  periods, 1 settling period, fine bits 6 to 1 on one period each, then a walk of up to five periods in
  which bit 0's decision is the first one-LSB step and up to four more follow, 16 periods at most (the
  plan had five steps after seven decisions and no settling period). (2) done rises at the end of every
  search, with err at an abort, and both hold until the next start. (3) A search starts on a rising edge of
  start seen while idle; a level held through the reset's release starts nothing. (4) An rco edge sooner
  than 256 reference cycles after the last accepted one is a glitch, not a period (design review S6). (5)
  The rco synchroniser resets to 1, so an rco that is high when the reset lets go makes no false edge.
- **The fine MSB decided on the period that holds its step.** With no settling period (SETTLE_BITS = 0)
  a sweep of 572 parts across the whole reach at tt left 2 codes over 5 counts, the worst 8.32 counts at
  (7, 59), where (7, 54) is 0.84 counts off (the coarse search had dropped bit 3 on the first trial);
  the logic bench's `fine_msb_c0_f56` and `fine_msb_c1_f54` ended at (0, 59) and (1, 59), 5.56 and 9.22 counts off. Cause: the first period after fine 0 to 64
  reads about 15 counts long (the bias loop's lag, step bench), so a target up to 8 LSB under 64 keeps the
  MSB, and the walk's six steps do not bring it back. Fix: one settling period (SETTLE_BITS = 1): the same
  sweep's worst is 3.48 counts, none over 3.5 but 5 over 3. Two settling periods (bits 6 and 5) gave a worst
  of 5.65 counts there (the walk then has one step less), so one it is.
- **The walk stopped on a count of exactly 1024.** One period's count is uncertain by the jitter (about
  1.3 counts rms at 40 ns) and a count of quantisation, so a stop there ended one part of the sweep 4.02
  counts off. Fix: 1024 counts as slow, and the walk goes on to the crossing, where it keeps the nearer of
  the two codes.
- **Jitter beyond the budget.** With 72 ns rms (the noise bench's estimate at tt, against a budget of 40)
  the same sweep had 2 of 572 parts over 5 counts (worst 5.15, 46 over 3); two settling periods gave 1 over
  5 (worst 5.07). A one-period measurement cannot hold 5 counts with that jitter in every part; the search
  cannot average within 16 periods. Open until the model's jitter is known.
- **The first trial reads short.** From the default code (4, 79) the trial (8, 0) steps R up by 15 %, and
  its first period reads about 22 counts short (the lag, towards a drop). A wrong drop is harmless (the
  fine range of the code below holds the target), so the guard need not cover it; a wrong keep is not,
  and the guard covers the coarse step's own error (+2.3 to +3.4 counts) and one period's jitter.
- **Coarse guard.** On the stand-in's figures the logic bench still passes with the guard removed (the
  coarse step reads only 2 to 3 counts long, so a wrong keep costs under 5 counts); the guard stays for the
  larger errors that the review's first cut measured (C1), and the cal bench sweeps every coarse boundary
  finely around it.

Runs: the sweep is a scratch cocotb module (572 parts, scales from count(0,0) = 1000 to count(15,127) =
1050, one seed each, not committed); the logic bench `python3 benches/logic.py --model
tests/logic/standin_model.py --params FILE` with the stand-in's default parameters written to FILE; yosys
`read_slang rtl/gt_cal.sv; synth -top gt_cal; check -assert`: 68 flip-flops, all with asynchronous reset,
no latch, no warning but ABC's note on a combinational network.

## Calibration logic's flow (gt_cal on sky130hd, flow/run.sh)

Runs of the stock OpenROAD-flow-scripts flow on the gt_cal RTL of the calibration logic, 2026-12-23, on 2
cores; each a fresh run from synthesis.

- **Pins beside the edge's power strap.** With CORE_UTILIZATION = 40 the core came out 108.6 um wide, and
  sky130hd's met4 straps (12.77 um + n x 13.57 um from the core's left edge) put one on its right edge. Its
  met1-to-met4 via stacks stand at every rail, and the met3 pins on that edge met them: four met3 spacing
  faults (fine[2], fine[6] against VDD) that the detailed router took 27 iterations and 443 s to clear
  (509 s for the whole flow). Fix: a fixed die and core (flow/config.mk), sized so that the last strap lies
  7.7 um inside the core.
- **A met1 short that the router would not leave.** On a 105 um die with no placement padding, one short
  of the clock's root net against a VSS rail, beside a clkbuf_16's input, stayed through the router's
  stubborn iterations: 161 s of detailed route (221 s for the flow). Fix: one empty site on each side of
  every cell in placement (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and _DETAIL_PLACEMENT = 1); the same netlist
  then routed clean in 4 iterations (53 s of detailed route), and so did the 110 um die that the
  configuration keeps (45 s; the whole flow bench 109 s).

## The model (model/gartick_model.py, model/blocks.py, benches/model.py)

Figures of this section: the model bench at tt, slow and fast (`make model-params MODEL_CONFIG=C JOBS=2`,
C a configuration that includes `signoff/gartick.toml` and adds the model bench, extracted gt_core and
gt_tcap, the rest schematic, 2026-12-23), and the step bench at tt (`signoff sim signoff/gartick.toml step
--corner tt`, same day, same netlist), unless a line says otherwise.

- **A delay fixed over the fine codes missed the transistors by up to 0.95 %.** With f = k / (2 R_eff C +
  2 k t_d), C and t_d fitted at coarse 15 and 0 (fine 64), the model at tt was 0.69 % fast at (2,0) and
  0.95 % slow at (8,127) (agree_pct 0.95, within 1.5 but the error followed the fine code). Cause: t_d is
  charge moved by currents mirrored from I_R (the comparator's references, the restorer's tails), so it
  scales with 1 / I_R, and I_R moves by 27 % over the fine range. A least-squares fit of t_0 + R_eff c_d
  to the five transistor periods of that run left t_0 = 48 ns of a 1.12 us delay. Fix: t_d(f) = t_d,def
  R_eff(f) / R_eff(f_def) in the model; agree_pct 0.225 / 0.188 / 0.271 % at tt / slow / fast.
- **The model's C is below the timing node's.** C from the loop run is 1.044 / 1.171 / 0.921 pF at tt /
  slow / fast, the node's capacitance over the ramp (.ac at five hold voltages) 1.076 / 1.201 / 0.959 pF:
  the ramp reaches the trip about 3 % before V(rtop) at every slope. The noise run's static trip (the
  latch's held side letting go) lies 34.4 / 33.9 / 36.0 mV below V(rtop); what the latch needs after it is
  in t_d (1.09 / 1.15 / 1.04 us at the default code, 7 % of a half period at tt, above the plan's 5 %).
- **The first period after a step, model against transistors (tt, counts, 0.1 us / 0.3 us after the
  edge).** Coarse (0,0) to (8,0): model 2.90 / 5.60, step bench 2.97 / 5.66. Fine MSB up (4,0) to (4,64):
  13.38 / 14.06 against 14.62 / 15.36. Fine MSB down (4,64) to (4,32): -7.13 / -7.52 against -7.80 / -8.22.
  Carry (4,63) to (4,64): -2.69 / -2.68 against -2.68 / -2.67. The model is within 1.3 counts, short at the
  fine MSB: its lag comes from the held loop (c1 held at 0.2 V), where the macro's latch kicks vbp every
  half period; not traced further. The carry's -2.7 counts is not the lag (one LSB of lag is +0.2): the
  lag run shows a charge of -0.33 fC per fine switch turned off (k = 1) and -0.06 fC per switch turned on,
  so a carry that turns six switches off gives the ramp about 3 fC more; the model carries it as its own
  term.
- **Jitter estimate of the model's block run, and the noise bench.** 68.2 / 85.0 / 62.2 ns rms at tt /
  slow / fast (comparator 66.4 / 83.4 / 60.0, charge current 15.1 / 15.8 / 15.9, reset 3.3 / 3.3 / 3.7 ns),
  against the noise bench's 72.5 and 65.4 ns at tt and fast (CI run of a clean clone, Results of the
  README), which finds no -3 dB point at slow. The block run finds one at slow (3.76 MHz): it holds c1
  and vclkb through 1 kOhm, the bench directly; why that moves the .ac's -3 dB point was not traced. The
  block run falls back to a single-pole estimate from the gain's 0.9 point where the gain turns back up
  before 3 dB (fc_method 2); no corner needed it here.
- **Cost.** CPU seconds per corner (block runs + check run), two runs side by side: tt 35.2 + 37.0, slow
  40.2 + 40.3, fast 27.5 + 28.4; 209 s for the three corners.
- **Planted fault coarse_branch_half (tests/faults/coarse_branch_half.patch, coarse3 with 4 of its 8
  units).** At tt: the transistors move ((8,127) from 42.81 to 34.41 kHz) and the block runs measure the
  short branch (units3 4.015), so the model still agrees (agree_pct 0.218 %, met); the bench's figures of
  the coarse bank against the plan catch it: units_err_pct 49.8 % (0.45 % without the fault) and
  coarse_step_min_pct -15.5 % (f falls from code 7 to 8; 3.55 % without it). At slow / fast (same copy,
  `signoff sim ... model -j 2 --corner slow,fast`): agree_pct 0.185 / 0.250 %, units_err_pct 50.2 / 49.4 %,
  coarse_step_min_pct -15.7 / -15.3 % (without it 0.48 / 1.24 % and 3.61 / 3.47 %). The model agreement row
  cannot catch a fault inside a block, since the model is measured from the blocks. By construction (the
  block runs wire the blocks themselves, the check run takes the top) it sees the top's wiring and what
  the model's form leaves out; no such fault was run.

## Calibration error against the model from block runs (cal bench, first results)

Runs: `python3 benches/cal.py --params model/params/C.json` (C = tt, slow, fast; the committed parameter
sets of the model bench's block runs) and `signoff sim signoff/gartick.toml cal --corner tt` (its own block
runs), 2026-12-23.

- **Attempt 1 (the search as built): 5.32 / 5.91 / 5.08 counts at tt / slow / fast against 5.** 1 / 5 / 1
  of 286 searches a corner over 5 counts; iterations 16 at every corner. 5 of the 7 misses end at fine code
  32 of a coarse code with the target 3 to 4 LSB higher: the walk met a crossing at its first or second
  period that one period's jitter made (the model's jitter is 62 to 85 ns rms, 2 to 2.7 counts of one
  period, against the 40 ns of the stand-in the search was tuned on) and kept the nearer of two codes that
  both lay below the target. The coarse guard held in every case (no miss at a wrongly kept coarse bit).
- **Attempt 2, not kept: the walk runs all its periods and decides at the last crossing.** Same runs with
  the walk going on after a crossing: 5.50 / 6.71 / 5.52 counts, 1 / 5 / 2 misses, and the logic bench
  failed one case (fine_msb_c1_f53, +5.59 counts): stepping on after a crossing lets a late noisy period
  move the code away again. RTL left as in attempt 1; calibration_error stays in `signoff/pending`.
- **Attempt 3, not kept: a crossing counts only when the count lies more than 2 counts beyond TARGET.**
  Same runs: 5.50 / 6.71 / 5.52 counts, 2 / 7 / 3 misses, and the same logic bench case failed. Both
  changes of the walk do worse than the walk as built. **Cause, by analysis:** one period's count carries
  2 to 2.7 counts rms of jitter (the model's estimate by the noise bench's method, 62 to 85 ns; its
  comparator term dominates: 71 of 72 ns at tt, noise bench), so a decision between two codes one LSB
  (1.7 counts) apart on one period each is wrong about one time in four near the target, and the walk has
  five periods. The row needs the period jitter brought towards the plan's 40 ns (the comparator's noise
  at its trip point: pending jitter_stretch), or decisions on more than one period within the 16.
- **Attempt 4, kept: the final code is the average of seven periods' estimates.** The walk steps one LSB
  towards 1024 on each of its five periods and never stops early; every period from fine bit 2's trial on
  (7 periods) gives its own estimate of the target code, n + (N - 1024) / 2 (n the code in force, N its
  count, 2 counts per LSB), and the final fine code is their rounded mean, clamped to 0..127, in force one
  reference cycle after the last edge (rtl/gt_cal.sv, AVG_BITS = 2, LSB_COUNTS = 2). Same runs (cal bench
  on the committed parameter sets, 2026-12-23): 3.04 / 3.62 / 3.05 counts at tt / slow / fast, no search
  over 5 counts; iterations 16 (now every search); logic bench 0 failures of 114; the flow: 0 route
  violations, setup +2.32 ns, hold +0.116 ns (flow/run.sh, same day). Chosen on a scratch Python copy of
  the search on the same model (not committed; 10 seeds of the cal bench's 286 parts a corner): the walk as
  built left 8 / 23 / 2 of 2,860 searches over 5 counts, the average 0 / 0 / 0 (worst 3.92 / 4.42 / 3.92);
  with 1.75 and 2.25 counts per LSB the worst stayed at 4.42, with the mean of 4 or 5 periods it rose over 5
  at slow. The count per LSB at the target is 1.6 to 2.4 over the corners and the fine range
  (model/params); the periods lie within a few LSB of the target, so the slope's error moves the mean by a
  fraction of an LSB.
- **The planted logic fault had to change with it.** The walk's step turned round (walk_step_sign) no
  longer moves the final code: the walk's periods then lie on one side of the target, but each still
  estimates the target (logic bench on the patched copy: 0 failures). The design is not made weaker for
  it; the planted logic fault is now the fine bits' comparison turned round (fine_keep_sign: a bit kept
  when the count reads 1024 or fewer), 99 failures of the logic bench's cases on the patched copy.

## Calibration on transistors (cosim bench)

Runs: `signoff sim crossings/cosim.toml cosim --corner tt`, a digital-only deck of gt_cal in d_cosim with
a PULSE for rco, and `make cosim`, 2026-12-23 (results in docs/cosim.md).

- **Each clk_ref edge counted twice, every rco edge lost.** The first cut put gt_cal's inputs through an
  adc_bridge with the band of the mc bench's clock (0.3/0.7 vdd). Between two thresholds the bridge gives
  the unknown state, and Verilog takes 0 to x and x to 1 as two rising edges: the period counter read 704
  cycles 11 us after start (352 due), and the synchroniser, sampling x, never made a clean rising edge, so
  the search never saw its first rco edge and aborted 64 us after start. Fix: one threshold at vdd/2 (a
  CMOS gate's switching point) for the four inputs; a runt on clk is then an edge to gt_cal, as to a real
  synchroniser, and the bench's glitches row fails on one.
- **The pins' file ran past the stop.** `linearize` took the transient's tstop (1100 us), not the time at
  which `stop when` ended it (674 us), and filled the rest with zeros and a last sample: done seemed to
  rise twice and the figures failed, as they must. Fix: `lin-tstop` set to the last time point before
  `linearize`; the figures refuse a pins' file that runs past the clk waveform's end.
- **The pins' grid one point past the stop.** The first `make cosim` on the search with the final average
  (sources 3410e79 plus the cosim merge, 2026-12-23) stopped at 769.896 us and linearize's grid ended on
  its next point, 769.900 us; the figures refused the pins as running past the transient's end (the check
  that caught the earlier fault of 1100 us against 674). Fix: the figures allow linearize's last grid point
  up to one grid step past the end, and still refuse more (tests in tests/test_figures.py).

## The step bench's windows (design review S3)

- **A runt inside a step's periods went uncounted.** The step bench timed its periods between full-swing
  rising edges only, so a runt or a glitch period inside a step's window did not fail it, where every other
  whole-macro figure fails on one. Fix: `step_periods` counts runts and glitch periods
  (gartick.measure.glitches) over each step's periods and fails the step on one (test with a runt of 0.7
  vdd planted in a step's window, and the same runt outside every window, which passes). The step bench at
  tt (`signoff sim signoff/gartick.toml step --corner tt`, 2026-12-23): no runt, err1 15.36 counts as
  before.

## The CI time table (tools/ci_time.py)

- **A table of zeros.** The CPU table of docs/ci-time.md for the run of 13f7eb7 was first generated from a
  plain `cp -r` of its run folders, which gave every file the copy's time: each run spanned a few
  milliseconds and the table said 0 s for every bench, where it should have refused. Found on reading the
  change back. Fix: `ci_time.py` refuses a run that spans under 0.1 s (no deck or command bench of the
  project ends that fast; gt_tcap's, the shortest, takes about a second), with a test of such a copy; the
  table generated again from the CI clone's own folders (10,158 s in the benches).
- **CI over its CPU plan on a slower machine.** `bash .ci/run` in clean clones of 13f7eb7 and 10f3bdc
  (2026-12-23) took 10,848 and 12,608 CPU s against the plan's 7,200, with figures equal to the earlier
  run of 311f10f (3,979 CPU s). Cause: the machine, about three times slower a thread (the top bench
  alone 50 s against 17 s); the benches did not change. No fix yet: pending as ci_cpu_plan.

## Layout (gt_bias)

- **A mirror unit's drain left open by a later device's move.** First extraction (`signoff extract
  signoff/gt_bias.toml gt_bias`, 2026-12-24): 6 PMOS in the layout against 5 in the schematic, one PM1
  unit with its drain on a net of its own. Cause: the script's `place` (as in layout/gt_core.tcl) moved
  each generated device east first and then down; NM11 (w = 4, drawn round the origin) rested for that
  moment at the mirror row's height, on that unit's drain riser, and Magic's second move took the paint
  under it along (half the riser and its via1). Fix: `place` moves up or down first, at x < 20 um where
  the cell holds nothing, then east. layout/gt_core.tcl keeps the old order; its LVS matched in the CI run of
  a clean clone of 13f7eb7 (2026-12-23), so none of its devices met its paint on the way.
- **Drawn wiring against the estimate.** Extracted (same command, 2026-12-24), fF in all: vbp 54 (2
  estimated; 28 of it to vdd), beside about 1.5 pF of gate on vbp (86 unit PMOS of 2 um2 at about 8.4
  fF/um2, an estimate); kick 22 (2; 7 of it to vdd), beside C3's 100 fF (kit's 2 fF/um2 and 0.19 fF/um);
  nref 16.5 (1.5), beside MC's 350 fF (the schematic's comment); rtop 3.8 (1). The rows:
  `signoff run signoff/gt_bias.toml -j 1`: SIGNOFF PASS, DRC 0, LVS match, area 1,490 um2, bias_block_start
  2.96 / 7.75 / 1.92 us at tt / slow / fast; `signoff sim signoff/gartick.toml bias loop --corner C -j 1`
  (gt_bias, gt_core, gt_tcap extracted, the rest schematic): bias_startup 11.39 / 13.21 / 9.47 us (12.79 /
  14.0 / 10.16 with the estimate, CI run of a clean clone of 13f7eb7, 2026-12-23).

## Layout (gt_coarse)

- **The switches' gates coupled into vbp.** First cut of layout/gt_coarse.tcl: each drain switch S with
  its gate contact on the right, 0.29 um above the unit's gate contact (vbp), as the merged stack puts
  them. Extracted: 64 aF from each S gate to vbp (0.50 fF from g3 for coarse3's 8 units); coarse_tb on
  the extraction at tt read a vbp kick of 2.06 mV at the step (0,0) to (8,0), against 0.016 mV on the
  schematic without wire loads, and -4.6 fC of charge into ichg against -2.9 fC (`signoff sim
  signoff/gt_coarse.toml coarse --corner tt [--schematic]` with coarse_tb as the configuration's bench,
  2026-12-24). Cause: the two gate contacts face each other; the schematic has no such capacitance. Fix:
  S's gate contact on its left, the dump switch D moved right of S, clear of the unit's contact: 15 aF
  an S gate, vbp kick 0.74 mV, -5.2 fC (same command; 0.72 mV and -5.0 fC with the strap order of the
  next note). What remains is the merged stack's own poly-to-poly neighbourhood; the step bench carries
  its effect on the first period after a coarse step (below).
- **The dump node kicked by its neighbour strap, settling into ichg.** Second cut: the dmp strap between
  g0 and pd. g0 falls 1.8 V when coarse0 turns on; 6.8 fF between the straps pushed dmp down by 0.3 V,
  and dmp, which carries only the off units' current (one to three units at the high codes), took 4 us
  to come back; its return coupled into ichg (1.7 fF), so the current at the odd codes 11 and 13 still
  fell 3 to 5 us after the step and coarse_tb read step_err_lsb = 0.021 against 0.0005 on the schematic
  (same command). With dmp beside ichg instead (the very first strap order), its slow fall at code 15,
  where it carries no current, took 76 pA from ichg (step_err_lsb = 0.037). Fix: the strap order ichg,
  pd, dmp, pdb from the devices up: ichg beside pd only and dmp between pd and pdb, which do not move
  while the macro runs: step_err_lsb = 0.0046 at tt (same command).
- **The row's own reach.** The block row (coarse_units: each branch per unit against the base, the base
  against 11 bench units on the same vbp) reads 0.12 / 0.15 / 0.15 % at tt / slow / fast on the
  extraction (`signoff sim signoff/gt_coarse.toml units --corner C`, 2026-12-24), limit 0.5 %. A unit
  at w = 0.42 instead of 0.5 is mostly beyond it: one base unit so drawn read 0.34 / 0.60 / 0.20 % (the
  layout script edited for the run, not kept), since at l = 4 the kit gives a w = 0.42 unit only about
  4.5 % less current at tt and none less at fast. A missing unit (9 % and more) or a unit at twice or half
  its size fails the row clearly; LVS holds every size to 1 %.
- **The first period after a coarse step, with the drawn bank.** The step bench at tt (`signoff sim
  signoff/gartick.toml step --corner tt`, 2026-12-24): the largest coarse step's first period is off by
  7.48 counts with gt_coarse's extraction against 5.66 counts with its schematic and estimated wire loads
  (err1_coarse_counts; the second period 0.002 counts either way); the fine step up 15.98 against 15.36
  counts (the stretch row step_first_period, unmet either way). The rest of the S gates' charge into vbp
  and ichg (first note) is the likely part of it; the model carries the first period's error from this
  bench. Not mended in this cut.

## The latch that decides by itself (review of the built specification, B2 and B3)

- **Cause.** The cross pair (w 1.5, l 0.5) and the clamps (w 1, l 2) had different lengths, so their ratio at
  the clamp's voltage was set by their thresholds (1.4 to 1.7), not by W/L: the held side let go when the
  sense device took a third of I_R (the static trip 34 mV under V(rtop), PTAT: most of the 2 % drift), the
  comparator's gm there was small and its bandwidth wide (jitter estimate 64 to 72 ns, its comparator term
  69 to 71), the new low output hung near 0.3 V, and the restorer had to complete the decision.
- **Rule.** Clamp and cross device of one unit (nfet w=0.5 l=1), each clamp and the cross units that share
  its gate a 1 : N mirror, so the trip (sense current = (1 - 1/N) of the reference) holds by geometry.
- **Sizes tried** (schematic core with 15 fF on each output as the drawn wiring's stand-in, core and noise
  benches, tt unless named; `td` from V(c) = V(rtop) to the vclk/vclkb crossing, `comp` the noise bench's
  comparator term):

| unit (w/l), N | td (us) | comp (ns) | note |
|---|---|---|---|
| old (1/2 clamp, 1.5/0.5 cross) | 0.16 | 66 | |
| 0.5/1, N 2 | 0.21 (slow 0.27) | 49 | extracted: 0.18 / 0.35 / 0.28 us, comp 51 / 56 / 52 ns |
| 0.5/1, N 3 | 0.49 (slow 0.55) | 24 | extracted: 0.52 to 0.65 us (fails core_delay) |
| 0.5/1, N 4 | 0.64 (slow 0.70) | 17 | with 5 fF: 0.47 us |
| 0.5/1, N 6 | 0.82 | 12 | |
| 0.5/2, N 4 | 0.81 | 15 | |
| 0.42/0.5, N 3 | 0.42 (slow 0.48) | 26 | offset worse (0.21 um2 units) |

  The comparator term falls as 1/(sqrt(N C) (1 - 1/N)) and the regeneration after the static trip takes
  about sqrt(C/N) (the held-low node rises on I_ref - N I_clamp), but the nearer the trip comes to V(rtop)
  the less of it is hidden before V(rtop): the product of jitter and delay stayed about constant
  (18 to 20 ns us on the extracted cell) whatever N or the wiring, just over what 40 ns and 0.5 us allow.
- **Fix.** A lead that costs no noise: nine of the twelve reference units on (three off at the row's ends,
  gates at vdd, dummies that keep the drain load), so the trip comes where the sense current is 2/3 of
  3/4 I_R, nVt ln 2 (about 25 mV) before V(rtop), with the comparator's gm and bandwidth set by N = 3. On the
  drawn cell (`signoff run signoff/gt_core.toml`, 2026-12-24): core_delay 0.224 / 0.403 / 0.331 us at tt /
  slow / fast; noise bench at the default code then (4,79): jitter 28.0 / 29.4 / 29.7 ns (comparator term
  24.0 / 25.1 / 25.5) against 72.4 / 70.5 / 63.9. Two and four units off: core_delay at slow 0.49 and
  (estimated) over 0.5, or a larger PTAT lead. The references' current falls by a quarter (about 20 nW).
- **Which row binds.** core_delay (0.5 us at slow) against the jitter budget (40 ns) sets N = 3 and the
  lead; the offset (B3) then follows from the unit's area. Doubling the unit's area (w 0.7, l 1.4) moved
  the offset's sigma only from 0.73 to 0.69 % (slow) and from 1.14 to 1.07 % (fast, 70 C) and broke
  core_delay (0.534 us at slow): the latch devices are not the offset's main part. The offset bench
  (benches/latch_tb.sp, 30 samples each, stand-in PM1/PM2 as separate units): sigma of off_pct 0.53 %
  (slow, 1.6 V, 0 C), 0.75 % (tt, 1.6 V, 70 C), 0.82 % (fast, 1.6 V, 70 C) against the plan's 0.5 %: listed
  in signoff/pending. (A first version of the bench fed MN1 from a 12-unit PMOS copy made with m, one
  mismatch draw for all twelve: it read 0.73 / 1.05 / 1.14 %; gt_bias draws PM1 as twelve units.)
- **The restorer's completion.** With the cross pair three clamp units wide the held-low output sits at
  about Vt ln(3/2), 10 mV, and the restorer's input NMOS there draws nothing: the restore bench without the
  completion pairs (schematic restorer, its latch copy following gt_core, 2026-12-24) is clean at tt,
  slow, fast, both 2.0 V crossings and in 20 mismatch samples at slow, 1.6 V, 70 C (qsc 0.05 to 0.07 pC).
  The pairs are gone from gt_restore and its layout.

## A clean start after any brown-out (review of the built specification, B1)

- **Cause.** pre, the preset node, was charged only through CPO's coupling from a supply ramp, so its level
  at a start depended on what it held before: a supply loss dragged it below vss, MCLP (sub-threshold at
  fs, 0 C) left it near -0.26 V, and the return lifted it to about 0.7 V only; the preset let go early.
- **Fix.** pre is driven to vdd by MPC whenever prb is low: prb is low in pd (MIN) and after any supply
  return until the bias runs (its only pull-up, MPU, is a PMOS from vbp; CPB holds it low against its
  junctions' coupling on a ramp). CPO's coupling stays as the second path (prb falls with vdd through PMOS
  junctions to about |Vtp|, so at sf, slow PMOS, MPC may not turn on early in a return, while MCLP, fast
  NMOS there, empties CPO: each path covers the skew where the other is weak).
- **Failures on the way.** (1) MPC and prb alone, without CPO and CPB: prb rose with vdd through its
  junctions and then with the start-up kick (vbp at 0.13 V), so pre was never charged on a fresh ramp
  (startup bench, slow: ramp1_us 9.6 us, chatter during the ramp). (2) With CPB but without CPO: the
  restart after the start-up bench's 20 us loss at slow released early (ramp2_us 26 us, short_periods 1):
  prb held about 0.6 V through the outage. (3) MPU as w=2 l=4 carried under 1 nA (its narrow-width
  threshold): the first flip 68 us after release on the core bench; w=0.5 l=1: 45 us. (4) MIP at the prb
  side of MPU lost its gate drive to the body effect (its source near 0.8 V, its n-well at vdd); MIP is on
  the rail side now.
- **Figures** (extracted gt_core, other blocks schematic; 2026-12-24): the brown-out configuration
  (fs, 1.6 V, 0 C, losses of 3 and 20 us): short_periods 0, restart 56.1 us (first period 1.000 of the
  median; before the fix short_periods 2 to 4 and a first period 0.59 of the median). Startup bench at tt:
  pd_us 34.0, ramp_us 48.4 us, short_periods 0.

## The noise bench's code and the cal bench's noise (review of the built specification, B4 and B5)

- **The jitter estimate was made at the default code.** The noise deck held the code at (4,91) at every
  corner; at fast that code runs near 39.9 kHz (the model at the fast set), on a steeper ramp, so the
  figure was not the one of a calibrated part. Fix: the noise bench is a command bench (benches/noise.py)
  that runs the same deck (benches/noise.sp) at the corner's code nearest 31.25 kHz, from the model's
  committed parameter set of the corner (`gartick_model.nearest_code`), and prints the code. The code is
  not searched on transistors in the bench: signoff's benches share no results, and a search of its own
  would cost the model bench's block runs (about 150 s a corner) against the 3 s of the estimate, while a
  code a few LSB off moves the figure by about 0.2 % an LSB. A set that no longer is the circuit's is
  caught instead: the deck's slope and jitter at the code against the set's (at most 3 % and 10 %). Run
  (`signoff sim signoff/gartick.toml noise --corner C -j 1`, 2026-12-24): tt (5,60) 27.52 ns (comp 23.53,
  ramp 13.91, reset 3.26; slope gap -1.12 %, jitter gap +0.41 %), slow (10,32) 23.72 ns (gaps -1.21 %,
  +5.63 %); at fast the committed set predates the re-sized latch and the bench fails on it (jitter gap
  -53.4 %: the set's comparator noise is the old latch's); the deck itself gave 37.11 ns at that set's
  code (1,71) in the same run.
- **The fast parameter set could not be regenerated.** `make model-params JOBS=1` (2026-12-24): tt and
  slow written; the fast run failed the loop run's glitch check (model/blocks.py): at (15,64) clk rises
  0.46 us after pd release and falls 2.1 us later, so the first period is 9.76 us against 16.8 us after
  it (0.58 of it; at tt 16.1 against 20.7 us, 0.78). The start-up bench at the default code is clean at
  fast (first period 22.5 of 25.7 us). Not mended here: it belongs to the first ramp after pd release
  (gt_core's preset, gt_restore); until then fast.json is the earlier set and the noise and cal benches
  fail at fast (the cal bench runs the same block runs).
  Mended in gt_core (MNR w=1.5 let the preset go during the start-up kick's overshoot; w=0.75: the first
  rising edge 14.3 us after release, then 16.7 us periods) and the loop run's wait for the preset (40 us);
  `make model-params JOBS=3` then wrote all three sets, and the noise and cal benches pass at fast (CI run
  of a clean clone of 554615b: 36.7 ns at (3,4), calibration_error 2.52 counts).
- **The cal bench injected the default code's jitter into every period, one draw a case.** Cause:
  `calsim.Part.jitter_s` returned the model's jitter at the default code whatever the code in force and
  the part's frequency; one seed a case left the figure to luck, where the final code steps by whole codes
  (about 2 counts a fine LSB). Fix: the jitter of the code in force over each period, scaled with the
  part's period (test: tests/test_calsim.py, the jitter follows the code); and two passes: the 286 cases
  once each, then the three cases whose codes lay farthest from 1024 drawn 100 times each (seeds of their
  own). CPU at tt (`signoff sim signoff/gartick.toml cal --corner tt -j 1`, 2026-12-24): 82.8 s before,
  105.7 s after; err_counts 2.421 (c7_at1030: 96 of 100 draws end on (6,33), +0.63 counts; 2 on (6,32),
  +2.42; 2 on (6,34), -1.17); at slow 98.1 s, 2.033 (c11_at1038: 16 of 100 on (10,31), +2.03). At fast
  the bench stops in its block runs (the note above), as it did before the change. Over 1000 draws
  (`make cal-long`, docs/cal-long.md) the worst stays at the first pass's, 2.421 at tt and 2.033 at slow.

## CI halved (review of the built specification, B6)

- **Measure.** `bash .ci/run` of af3b4fb in a clean clone on this session's 8-core machine, 2026-12-24:
  6,188 CPU s (6,109 user, 79 system), 31 min 3 s wall, with light single-thread work beside it. The CPU a
  run costs depends on what runs beside it: the top bench's deck for 100 us took 21.6 s alone and 37 to 40 s
  each with four copies side by side and two single-thread jobs (same machine, same day). Both measures of
  docs/ci-time.md are therefore taken the same way (`make test`'s half the cores, nothing else heavy beside).
- **Cuts that keep every row.** The mc bench (its figures hold f_lo under 25 and f_hi over 40 kHz with
  margins of kHz), the start-up and brown-out benches (microseconds and whole periods) at a 50 ns maximum
  step and reltol 1e-3: half their CPU, figures within 0.2 % and 0.1 us (runs in the decks' headers); the
  latch offset bench at 100 ns (same sigma); the trim search from operating points and single pd-release
  runs (37 % of its CPU, design note of the trim search); the restorer's rows judged once, in
  gt_restore.toml (the macro's configuration ran the same bench on the same extraction). The decks whose
  figures resolve 0.1 % (top, power, supply, drift, step, trim, model, reach) keep the 20 ns step.
- **Tried and not kept.** A model bench split into the block runs alone (for the coarse-bank fault's rerun)
  and the transistor check: 45 s of block runs at tt against the whole bench's 100 s, a saving of about 50 s
  over the corners once the fit ran twice: not worth a second bench.

## The trim search's first edge (CI run of a clean clone of af24ea7)

- **Failure.** trim at slow, 0 C: "span: segment 0: 0 whole periods between 60.0 and 79.9 us": the search's
  span run allowed 25 us from pd release to clk's first full-swing edge, measured before gt_core's MNR was
  weakened; with MNR at w=0.75 the preset releases later at slow (the first edge 26 to 29 us after release).
- **Fix.** FIRST_LEAD 50 us (about 4 s more a span run); `signoff sim signoff/gartick.toml trim --corner slow
  --at temp=0`: function 0.79 counts, fine_step 0.193 %, nearest_code 0.077 %.

## The oscillator's behavioural model in Icarus 13 (`make osc-model`, 2026-12-24)

- **Failure.** A `string` parameter and a `case` on a string in a task read the wrong set: CORNER "slow" gave
  tt's values, with "%cmp/u operand width mismatch" at run time. **Fix.** An untyped parameter compared with
  `==` at elaboration (`GT_CORNER_I` in the include); an unknown name stops the elaboration.
- **Failure.** A real array as a localparam ("unpacked array parameters are not supported yet"). **Fix.** The
  generator writes one localparam a list entry and a function by index (`r_seg_ohm(i)`, `units(j)`).
- **Failure.** `$isunknown({coarse, fine})` printed 1 with every bit known and an `if` on it took the other
  branch: the bench logged every code as unknown. **Fix.** `^{coarse, fine} === 1'bx` in the model and the
  bench.
- **Not a failure, the model's rule.** A step that lands after the trip, in t_d, cannot run part of the ramp
  at the old current, so the model's lateness term does not apply to it: at fast the bench's step from
  (15, 127) to (4, 91) at 7.3 us lands 1.1 us after the trip, and the model's first_period_s reads it 4.7 %
  longer than the behavioural model. The behavioural model keeps that half period and puts the step's
  other terms on the next ramp; the bench's reader checks such a step against that rule and every step in
  a ramp against first_period_s (`make osc-model` at tt, slow, fast: all within 6e-11 relative).

## gt_fine drawn and the macro assembled (layout/gt_fine.tcl, layout/gartick.tcl)

- **The string's shape is set by the macro's area.** The five drawn blocks with their two channels of lanes
  take a band 199.24 um wide and 71.27 um tall (14,200 um2, `layout/gartick.tcl` with gt_fine left out,
  2026-12-24). At 35,000 um2 and that width, gt_fine may be at most 104 um tall. A first cut of the string
  (never landed) had 118 R_fix stripes and binary stripes of 4 R_u (l about 137 um): 128 x 155 um, which
  fits no floorplan under the budget. Drawn: one row of 237 stripes at the macro's width, R_fix as 171
  stripes of l = 94.49, the binary part as 63 stripes of 2 R_u (l = 67.87) and R_u in a column, the
  switches and their straps in the 27 um that R_fix's longer stripes leave under the binary ones: 197.5 x
  101.2 um, the macro 199.24 x 172.41 um (34,351 um2).
- **A trap in the resistor's model.** The lengths were first solved from the kit's ngspice library, where
  sky130_fd_pr__res_high_po_0p35 (the device that Magic extracts from a w = 0.35 stripe) has a model of its
  own: one end of 590 Ohm and 1112.41 Ohm/um at tt, 13 % more R than the width-scaled
  sky130_fd_pr__res_high_po at the same l. signoff simulates the kit's combined model set, where the 0p35
  device is the width-scaled model at w = 0.35: the fine bench read R(0) = 18.08 MOhm against the earlier
  string's 20.59. Fix: the lengths solved from the width-scaled model, as the schematic's header shows.
  `signoff sim signoff/gt_fine.toml fine --corner C` on the extraction against the earlier schematic
  (c53bed0's gt_fine with its wire estimate, `--schematic`), 2026-12-24: R at codes 0 / 64 / 127 =
  20.590 / 18.398 / 16.243 MOhm against 20.589 / 18.398 / 16.242 at tt (slow 22.388 / 20.005 / 17.661
  against 22.385 / 20.002 / 17.658; fast equal to 0.001 MOhm); steps at the carries 0.165 to 0.209 % at
  every corner.
- **The string's capacitance on rtop.** `signoff sim signoff/gartick.toml loop --corner C` on f792bd5,
  2026-12-24: bias_stability 62.0 / 62.8 / 60.2 degrees at tt / slow / fast with the extracted string (237
  stripes, each with its body's capacitance); the row's 45 degrees holds.
- **The drawn routes against the estimates: the default code moved.** First run of the top bench on the
  whole extraction (`signoff sim signoff/gartick.toml top --corner tt`, 2026-12-24): 31.05 kHz, count_err
  6.60 against function_tt's 5 (c53bed0 on the same machine: 31.246 kHz, 0.12). Cause: the routes load the
  timing nodes more than `gartick_wires` estimated. Each net's capacitance in the whole extraction less
  that of the blocks' own extractions on their ports (fF, estimate in brackets): c1 7.6 (2), c2 6.3 (2),
  rtop 27.8 (10), nref 15.1 (8), vbp 30.3 (30), vclk 1.1 (2), vclkb 1.4 (2), ichg 6.0 (3), q 26.2 (3), qb
  27.4 (3), fine0..6 under 0.1 (15: the pins lie on gt_fine's own stubs). About 5 fF more on each timing
  node is 0.5 % of its MIM, and f fell by as much. Fix: the default code re-centred, (4, 91) to (4, 94):
  31.232 kHz, 0.59 counts at tt (`signoff run signoff/gartick_macro.toml`); `gartick_wires` now holds the
  extracted loads above, so that the model's block runs (which wire the blocks apart) see the drawn routes:
  `make model-params` again, and the top bench on the extraction against the model's committed parameter
  sets at the default code: -0.37 / -0.36 / -0.44 % at tt / slow / fast (macro_model_agreement), 25.693 kHz
  at slow and 38.845 kHz at fast. The restorer's bench takes the q and qb routes (26.2 / 27.4 fF) as load:
  restore_edges 5.56 ns at tt (limit 20).
- **What the whole extraction costs.** The top bench at tt: 27.7 CPU s on the whole extraction (1,868
  elements: 504 devices, 1,364 capacitors), 25.1 s for c53bed0's blocks extracted apart with the estimated
  routes, one after the other on one machine, 2026-12-24.
- **The LEF.** `lef write -hide` covers each metal used with an obstruction (no routing of the chip over
  the analog block on met1 to met4); Magic gives the vss and vdd straps' pins from y 101.16 up, the part
  beside gt_fine under the obstruction. signoff's LEF check passes: 15 pins, each on its net's metal, no
  metal outside a PIN or OBS.
- **Not done: the MIMs over the string.** The plan stacks the timing MIMs over gt_fine with their vss
  bottom plates as its shield. The macro meets its area without it (34,351 um2 of 35,000) with gt_tcap in
  row A beside gt_core, its ports facing the lanes; gt_fine has nothing above it but the two supply straps
  at its ends, and its taps and switches lie under no signal route.

## gt_cal and a stopped reference (design review X2)

- **Failure.** Every change of gt_cal happened on a clk_ref edge, the abort included: a reference stopped
  during a search (pd_xo, or the radio's reference) left busy high and the trial code in force for the
  whole sleep (from period 1, (8, 0), about 19 % fast); at the next wake the frozen count resumed and the
  fresh start was ignored (design review X2, by reading; not run on the old logic).
- **Fix.** A committed code register written only when a search converges, the pins on the trial code
  only while busy, and ref_ok, which clears busy and the search's state asynchronously (release through
  two flops); the committed code and done are written from single flops that take ref_ok's synchronised
  state on the edge after the last period's (gt_cal's header, Reference loss). The logic bench stops
  clk_ref in each state of a search for 1 us, 100 us and 10 ms: 142 cases, 0 failures
  (`signoff sim signoff/gartick.toml logic`, 2026-12-24). The first version of its restart check looked
  at the pins once, three rco periods after the restart, and passed the walk's cases with a copy of gt_cal
  whose state ref_ok did not clear (the frozen walk resumed and committed its code unseen before the fresh
  start); the check now watches every output change for 17 rco periods.
- **The flow's route time.** On the flow's die of 110 um the new logic (769 instances at the floorplan,
  61 % of the core; 67 % after placement with its padding, against PLACE_DENSITY 0.65) took the detailed
  router 12 iterations from 1,237 violations and a second pass for 4 antenna faults: route step 17 min
  51 s, the flow bench 19 min 40 s wall and 27 min CPU (`signoff sim signoff/gartick.toml flow`,
  2026-12-24, 2 threads), against about 110 s before; its rows were met (flow_routed 0, setup 2.259 ns,
  hold 0.117 ns). Fix: a die of 123.34 x 123.6 um (core 116.84 x 116.96 um on the site grid, 48 % full,
  the last met4 strap 7.5 um inside the core's right edge): route clean after 5 iterations, no antenna
  fault, route step 1 min 36 s; the flow bench 2 min 59 s wall, 3 min 51 s CPU, flow_routed 0, setup
  2.379 ns, hold 0.139 ns (`signoff sim signoff/gartick.toml flow`, 2026-12-24).
- **The timing nodes' coupling to the clock nets** in the whole extraction (`signoff extract
  signoff/gartick_macro.toml gartick`, build/extracted/gartick.spice, 2026-12-24; inside the blocks and on
  the routes together), aF: c1 to q 352, qb 156, vclk 602; c2 to qb 205, vclkb 638; ichg to q 463, qb 576;
  rtop to vclk 360, vclkb 534; none of them to clk. Each is under 0.1 % of a timing node's 1 pF.

## CI's CPU with gt_fine drawn (the aim: at or under stage 4's, c53bed0)

- **The drawn string costs each macro simulation about 30 %.** The drift bench at tt, one run after the
  other on a quiet machine (`signoff sim signoff/gartick.toml drift --corner tt`, 2026-12-24): 60.3 CPU s
  for c53bed0, 78.1 s on the whole extraction. The top bench's deck at tt with ngspice's `rusage all`
  (c53bed0 / the whole extraction): 11,904 / 12,106 time points, matrix load 7.05 / 11.89 s, factor 2.85 /
  4.00 s, solve 0.75 / 1.03 s. The time points are the same; each costs more: 237 stripes, each four
  elements of the kit's model (head, body, and its two halves of capacitance to the substrate) and their
  nodes, where c53bed0's schematic string had 15 instances.
- **Tried: the blocks wired apart.** The drift bench with gartick.spice wiring the blocks' own extractions and
  `gartick_wires` (the extracted route loads) in place of the whole extraction: 78.9 CPU s, the same as the
  whole extraction's 78.1. The flat extraction costs nothing; the string costs the same either way.
- **Not possible: fewer stripes.** R_fix is 16.27 MOhm of res_high_po at w = 0.35 (the specification's
  device), 16,300 um of body; at the 104 um of height that the area leaves (the string as wide as the
  macro) each stripe is at most about 95 um long, so R_fix takes at least 171 stripes; the binary part
  keeps its units (the issue's matching).
- **Tried: the cal bench from the committed parameter sets** (the model bench already makes the same block
  runs at each corner): signoff refuses the figures of a command bench that never reads the run's netlist
  ("its figures are not this circuit's"), rightly, and the block runs are only about 30 of the cal bench's
  about 75 CPU s a corner (its Icarus searches take the rest). Kept from it: the model bench now holds the
  committed sets equal to its block runs (row model_params_committed, 0 % at tt), since the logic bench and
  the behavioural view read them.
