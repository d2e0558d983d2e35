Design review: cases held against the plan
==========================================

Cases found by a second reading of the plan and the specification, after the first review round (whose
findings R1 to R11 are tracked in ``docs/review.md``). Each entry says what goes wrong in the plan as
written, what the project does about it, and where that is shown.

C1. A coarse bit kept on an unsettled period cannot be undone
--------------------------------------------------------------

*Plan:* the search decides the coarse bits with fine at 0, one period per decision, and keeps a bit when
the timed period is long enough. The first period after a coarse step is off by roughly the step times
the settling time over the period (the step bench measures 4.4 counts at tt and 5.9 at fast for a coarse step
from 0 to 8, R3 in ``docs/review.md``). A coarse trial near a boundary can therefore read on the wrong side of
1024 (in this circuit the first period after a step up in frequency reads short), and a bit is kept or
dropped on that reading; once a coarse bit is kept wrongly, the fine bits and the five LSB steps cannot
reach below fine 0, and the search ends more than 5 counts fast.

*Rule for gt_cal:* keep a coarse bit only when its count exceeds 1024 by a guard that the
fine range's overlap covers (about 20 counts); the cal bench sweeps the part's frequency finely across
each coarse boundary, not only one default code per corner.

*Status:* built: ``rtl/gt_cal.sv`` keeps a coarse bit only above 1024 plus a guard of 20 counts; the cal
bench sweeps each coarse boundary and the logic bench puts parts on each side of each guard. Figures and
the calibration error's miss at the fine end of the search: ``docs/review.md`` (C1).

C2. A supply loss with pd low leaves the start-up kick spent
-------------------------------------------------------------

*Plan:* only pd resets the kick capacitor. If the supply collapses while running with pd low, the
capacitor keeps its charge and the next ramp may not kick the self-biased loop out of its zero-current
state.

*Design:* gt_bias has MCL, an NMOS with its gate on vss, its source on the kick node and its drain on vdd.
As vdd falls, the charged kick capacitor drags the kick node below vss; MCL conducts and empties the
capacitor, so the next ramp couples the kick node up with vdd and the kick fires again. While the supply is up
MCL is off (gate-source voltage zero or negative) and draws only its off leakage.

*Shown by:* the startup bench (macro B: a 10 us ramp, run, collapse to 0 V, wait, a second 10 us ramp,
pd low all along; ``ramp2_us``) and the bias bench (event 4: the same on the bias alone; ``start4_us``),
held by the project's rows ``restart_after_supply_loss`` and ``bias_restart_after_supply_loss`` at every
corner; the locked rows ``startup_ramp`` and ``bias_startup`` take the later start already.

C3. An aborted search leaves a trial code in force and reports nothing
----------------------------------------------------------------------

*Plan:* a search cut short (no rco edge for 4096 reference cycles, for example because pd was asserted
during it) keeps "the last code that gave a valid count", which may be a trial code such as (8, 0), about
19% fast; gt_cal's only status outputs are busy and done, so the chip cannot tell.

*Rule for gt_cal:* an ``err`` output, set by any aborted search; on abort the code
register returns to the code it held before the search started. The logic bench checks both (pd during a
search, rco stuck low and stuck high).

*Status:* built: ``rtl/gt_cal.sv`` sets err and restores the code held before the search on any abort;
the logic bench's cases with pd during each phase of the search and rco stuck pass (``docs/review.md``,
C3).
