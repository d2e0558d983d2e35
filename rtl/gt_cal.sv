// gt_cal: calibration logic of the Gartick wake-up timer.
//
// Times the oscillator's clock (rco) against the 32 MHz reference (clk_ref) and searches the trim code
// (coarse[3:0], fine[6:0]) that brings one rco period nearest to TARGET reference cycles (1024 counts =
// 31.25 kHz). The frequency rises with both codes, so the count falls as the code rises.
//
// Interface
//   rst_n   asynchronous reset, active low: every register, the committed code among them, takes its reset
//           value at once, with clk_ref running or stopped; the release is synchronised to clk_ref (two
//           flops), so the logic leaves reset on a clock edge. Reset code: (COARSE_RESET, FINE_RESET).
//   ref_ok  high while clk_ref runs (the reference's detector, or tied high where the reference never
//           stops). Low: the search is cut at once, without a clock (below, Reference loss); its rise is
//           synchronised to clk_ref (two flops), so the logic takes no start before the third clk_ref
//           edge after it.
//   start   synchronous to clk_ref. A search begins on a rising edge of start seen while the logic is not
//           busy and ref_ok has been high for two edges. A rising edge while busy is ignored (the running
//           search goes on unchanged), and so is a level held high through the release of rst_n or ref_ok:
//           only a fresh rising edge starts a search. A rising edge while the search is held (ref_ok low,
//           or risen less than three edges before) starts nothing and clears done and err.
//   rco     the oscillator's clock, asynchronous to clk_ref: two flops synchronise it; only its rising
//           edges are used.
//   busy    high from the clock edge that takes start to the end of the search, or until ref_ok falls.
//   done    set at the end of a search, whether it converged or was aborted by the counter; held until
//           the next start. A search cut by ref_ok ends with done and err low.
//   err     set with done when the counter aborted the search (below); held until the next start.
//   coarse, fine: the code pins. While busy, the trial code of the search; otherwise the committed code,
//           a register written only when a search converges (at reset, the default code). An aborted or
//           cut search leaves the committed code as it was.
//
// Reference loss (ref_ok)
//   When clk_ref stops during a search (the reference powered down), nothing that waits for a clock edge
//   can end the search, so ref_ok low clears busy and the search's state asynchronously, through the
//   clear of a two-flop synchroniser (ok_q) whose release comes on the second clk_ref edge after ref_ok
//   and rst_n are both high. busy falling switches the code pins from the trial code to the committed
//   code at once: the committed code is in force for as long as the reference is away, and no register
//   waits for the clock to say so. Nothing else changes while clk_ref is stopped; when it runs again the
//   search stays idle (no stale count is resumed) until a fresh start.
//   done and err are not cleared by ref_ok: a search cut by it has them low (a start clears them), so a
//   user sees busy low with done low; done and err from a search that ended before ref_ok fell are held.
//   One exception, at the end of a search: from the clock edge two after the one that takes its last
//   period (see The end of a search), the result is written whatever ref_ok does: the committed code on
//   the next edge, done on the one after (if clk_ref stops there, on the first edges after it runs again).
//
//   Why the end takes three edges. ref_ok falls at any moment, also just before a clock edge; a register
//   that the cleared state feeds can then take either value, each bit its own. The trial code, the period
//   counter and the average are such registers and are reloaded at the next start, but the committed code,
//   done and err must never take a mixed value. So they are written only from single flops (end2, end3)
//   whose one decision is made a full cycle before it is used, and end2 takes ref_ok's synchronised state
//   (run_n) on the edge after the last period's: if ref_ok fell before that edge the state that the end
//   reads may have been mixed, and run_n, held low for two edges after any fall, stops the write.
//
//   The code pins' mux (coarse, fine = busy ? trial : committed) has one select, busy. On a clock edge it
//   switches only between equal codes: while idle the trial register follows the committed code, so at the
//   start edge both hold the same code; at the end the committed code is written one edge before busy
//   falls. Its one switch between different codes is ref_ok's asynchronous clear of busy: each pin then
//   goes from its trial bit to its committed bit once, and the pins may show a bitwise mix of the two codes
//   (any one of them: from (8, 0) and (4, 91), as far as (12, 91) or (0, 0)) for as long as busy's edge
//   takes to reach the eleven muxes, a buffer and a mux delay apart, under 1 ns. That transient is
//   harmless: the analog trim settles on the bias loop's time constant of a few us, so 1 ns at any code moves
//   the period by at most about 1 ns times the relative step (under 0.1 count of 1024, a count being 31 ns),
//   against the first-period error of some counts that any code step brings (the step bench). Registering
//   the pins is no cure: with clk_ref stopped no register can take the committed code.
//
// Period counter
//   A 12-bit counter of clk_ref cycles since the last accepted rising edge of rco, saturating at 4095.
//   At an accepted edge it holds the length of the period that just ended, in reference cycles (a period
//   of 32 us reads 1024). An rco rising edge that comes under MIN_COUNT cycles after the last accepted one
//   is not accepted during a search: it is a glitch, not a period (a double decision of the oscillator's
//   latch puts a second edge some ns after the first; the design review's S6 saw one), and the period goes
//   on to the next edge. MIN_COUNT = 256 (8 us, 125 kHz) lies far above any glitch and far below the
//   shortest real period (the fast corner's top code, about 430 counts).
//
// Abort
//   A search is aborted when the counter saturates: no accepted rco edge for 4095 reference cycles after
//   the last one (or after start), or a period of 4095 counts or more (the oscillator stopped, stuck high
//   or low, powered down during the search, or slower than 7.8 kHz). On an abort the committed code stays
//   as it was, and three edges later (as at every end of a search) busy falls, which puts it back on the
//   pins, and done and err rise together: a trial code such as (8, 0), about 19 % fast, is never left in
//   force. The counter runs on clk_ref: a stopped reference is ref_ok's to see, not the counter's.
//
// The search: every rco period is an iteration
//   The search waits for the first rco rising edge after start. From then on the code changes only on the
//   clock edge that takes an accepted rco rising edge (2 to 3 reference cycles after it, about 0.1 us),
//   and the period that follows is timed: the count read at the next accepted edge is the period of the
//   code put in force at the edge before. Periods, numbered from 1 after the first edge:
//
//   1-4   coarse bits 3..0, MSB first, fine held at 0. A coarse bit is kept only when its trial's count
//         exceeds TARGET by more than GUARD. A wrong keep cannot be undone: with the coarse code one too
//         high the target lies below fine 0, out of reach of every fine code; a wrong drop is harmless,
//         since the fine range (R(0)/R(127) = 1.27) spans more than two coarse steps (at most 9 %). The
//         guard covers the first period's error after a coarse step (the step bench: +2.3 to +3.4 counts
//         at the logic's 0.1 us) and the period jitter of a single period (3 sigma of 40 ns rms is 4
//         counts): the kept code's count at fine 0 lies at least GUARD - 8 counts above TARGET. The bias
//         loop lags only at the first trial, whose step of R up from the code held before (fine to 0)
//         makes its period read short, by up to about 20 counts from the default code: towards a drop.
//         After any drop the next coarse code's count at fine 0 stays under TARGET + GUARD + about 30,
//         and the kept code's fine range (about 25 %) holds the target with more than 100 counts to spare.
//   5     settling: the first fine trial (c, 64) is put in force and its period is not used (SETTLE_BITS
//         = 1). Stepping the fine MSB moves R by about 11 %, and the bias loop follows with a time
//         constant of a few us against a 32 us period: the first period after it is off by about 15 counts
//         (the step bench: +14.8 to +15.5 counts after 0 to 64, -7.6 to -9.0 after 64 to 32; about 1.45
//         counts per % of R stepped, pulled towards the count of the code before). A fine MSB decided on
//         that period can be 15 counts (8 LSB) wrong, more than the closing steps undo, so this one
//         period is spent on letting it settle. The second period is within 0.6 counts.
//   6-11  fine bits 6..1, each decided on the period that holds its step. A fine bit is kept when its
//         trial's count is at least TARGET. The step of bit b is 2^b LSB (5.5 % of R for bit 5, halving),
//         so its first-period error is at most about 0.14 * 2^b LSB: 4.5 LSB for bit 5, 2.2 for bit 4,
//         1.1 for bit 3, and under an LSB after. Such an error only repeats the decision before (a
//         period after a step up reads long, towards keep; after a step down short, towards drop), and a
//         wrong decision leaves the search at the boundary of that bit, at most that many LSB from the
//         target, which the closing steps walk back.
//   12-16 the walk: period 12 times the trial of fine bit 0 (P + 1). At the end of each of these
//         periods but the last the code takes one LSB step towards TARGET (down when the count is under
//         TARGET, up when it is TARGET or over; a step that would leave the fine range is not taken), so
//         the walk's periods lie about the target.
//   The final fine code is not one period's decision but the average of the last AVG_N periods' own
//   estimates of the target code: the trials of fine bits 2 and 1 and the WALK walk periods (7 with the
//   defaults). A period timed at fine code n with count N estimates the target at n + (N - TARGET) / S,
//   S = LSB_COUNTS counts per fine LSB (the count falls as the code rises); the final code is
//       fine = round( sum(S n_i + N_i - TARGET) / (S AVG_N) ),   clamped to 0..127,
//   put on the pins (the trial code) one reference cycle after the last period's edge. One period's count
//   carries the period jitter (the noise bench's estimate: 23.7 to 36.7 ns rms, 0.8 to 1.2 counts), so a
//   decision on one period between two codes 1.7 counts apart is wrong about one time in four near the
//   target; the average of 7 divides that noise by 2.6. S = 2: the count per LSB at the target is 1.6 to 2.4 over
//   the corners and the fine range (model/params), and the periods lie within a few LSB of the target,
//   so an S off by 20 % moves the estimate by a fraction of an LSB. The bit-2 and bit-1 trials carry a
//   first-period error of about 0.6 and 0.3 LSB, small against the noise that they average out.
//   So a search takes 16 periods (MAX_PERIODS), every time.
//
// The end of a search
//   Edge E takes the last period (or the counter saturates); E+1 puts the final fine code in the trial
//   register, on the pins, and end2 takes run_n; E+2 writes the committed code (when the search converged
//   and end2 is set); E+3 sets done (and err, on an abort) and clears busy. E comes 2 to 3 reference cycles
//   after the rco edge that ends the last period, so the pins' code changes 3 to 4 cycles after it (about
//   0.1 us) and done rises 5 to 6 cycles after it (about 0.2 us).
//
//   SETTLE_BITS trades the walk for settling: with 2 the trials of fine bits 6 and 5 each get a settling
//   period (bit 4's error, 2.2 LSB, is then the largest) and the walk has four periods.
//
// Synthesisable SystemVerilog; one clock (clk_ref); two asynchronous clears: rst_n (every register) and
// ref_ok (busy and the search's state), each released through two flops.

module gt_cal #(
    parameter int unsigned TARGET       = 1024,  // reference cycles in one period at 31.25 kHz (32 MHz)
    parameter int unsigned GUARD        = 20,    // counts above TARGET that a coarse trial must exceed
    parameter int unsigned MIN_COUNT    = 256,   // an rco edge sooner than this after the last is a glitch
    parameter int unsigned SETTLE_BITS  = 1,     // top fine bits whose trial gets a settling period (0..2)
    parameter int unsigned MAX_PERIODS  = 16,    // rco periods of a search
    parameter int unsigned AVG_BITS     = 2,     // fine bits whose trial periods join the final average
    parameter int unsigned LSB_COUNTS   = 2,     // counts per fine LSB taken by the final average
    parameter logic [3:0]  COARSE_RESET = 4'd4,  // the default code: nearest 31.25 kHz at tt (top bench on
                                                 // the whole macro's extraction: 31.232 kHz)
    parameter logic [6:0]  FINE_RESET   = 7'd94
) (
    input  logic       clk_ref,  // 32 MHz reference
    input  logic       rst_n,    // asynchronous reset, active low
    input  logic       ref_ok,   // high while clk_ref runs; low cuts a search at once (asynchronous)
    input  logic       start,    // rising edge starts a search (synchronous to clk_ref)
    input  logic       rco,      // the oscillator's clock (asynchronous)
    output logic [3:0] coarse,   // the trial code while busy, else the committed code
    output logic [6:0] fine,
    output logic       busy,
    output logic       done,
    output logic       err
);

    localparam int unsigned CW = 12;                        // counter width
    localparam logic [CW-1:0] CNT_MAX = {CW{1'b1}};         // 4095: saturated
    localparam logic [CW-1:0] TGT = CW'(TARGET);
    localparam logic [CW-1:0] KEEP_COARSE = CW'(TARGET + GUARD);
    localparam logic [CW-1:0] MIN_CNT = CW'(MIN_COUNT);
    // walk periods: what the 4 coarse, SETTLE_BITS settling and 6 fine periods (bits 6..1) leave
    localparam int unsigned WALK = MAX_PERIODS - 4 - SETTLE_BITS - 6;
    localparam logic [2:0] WALK_N = 3'(WALK);
    localparam int unsigned AVG_N = WALK + AVG_BITS;               // periods averaged for the final code
    localparam int unsigned DIV = LSB_COUNTS * AVG_N;
    localparam int unsigned AW = 16;                               // the average's sum, signed
    if (SETTLE_BITS > 2 || MAX_PERIODS < 11 + SETTLE_BITS || MAX_PERIODS > 17 + SETTLE_BITS) begin : g_check
        $error("gt_cal: SETTLE_BITS must be 0 to 2 and leave 1 to 7 walk periods in MAX_PERIODS");
    end
    if (AVG_BITS > 6 - SETTLE_BITS || LSB_COUNTS < 1 || LSB_COUNTS > 4) begin : g_check_avg
        $error("gt_cal: AVG_BITS must leave the settled fine bits out, LSB_COUNTS 1 to 4");
    end

    // ---- reset: asserted asynchronously, released on the second clk_ref edge ----------------------
    logic [1:0] rst_q;
    logic       rst_i_n;  // internal reset, active low
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) rst_q <= 2'b00;
        else        rst_q <= {rst_q[0], 1'b1};
    assign rst_i_n = rst_q[1];

    // ---- ref_ok: the search's clear, asserted asynchronously, released on the second clk_ref edge -----
    // Cleared while ref_ok or rst_n is low; run_n clears busy and the search's state.
    wire        ok_clr_n = rst_n & ref_ok;
    logic [1:0] ok_q;
    logic       run_n;    // the search may run, active high; falls at once with ref_ok
    always_ff @(posedge clk_ref or negedge ok_clr_n)
        if (!ok_clr_n) ok_q <= 2'b00;
        else           ok_q <= {ok_q[0], 1'b1};
    assign run_n = ok_q[1];

    // ---- rco synchroniser and edge detector ------------------------------------------------------
    // Reset to 1: a synchroniser that starts low would make a false rising edge out of an rco that is
    // high at the reset's release.
    logic rco_meta, rco_sync, rco_last;
    always_ff @(posedge clk_ref or negedge rst_i_n)
        if (!rst_i_n) {rco_meta, rco_sync, rco_last} <= 3'b111;
        else          {rco_meta, rco_sync, rco_last} <= {rco, rco_meta, rco_sync};
    wire rco_rise = rco_sync & ~rco_last;

    // ---- start edge detector (reset to 1: a level held through reset is not a request) -----------
    logic start_last;
    always_ff @(posedge clk_ref or negedge rst_i_n)
        if (!rst_i_n) start_last <= 1'b1;
        else          start_last <= start;
    wire start_rise = start & ~start_last;

    // ---- registers -----------------------------------------------------------------------------------
    typedef enum logic [2:0] {IDLE, WAIT, COARSE, SETTLE, FINE, WALK_S, FINISH} state_t;
    // the search's state: cleared by run_n (ref_ok) and by the reset
    state_t          state;
    // the search's data: cleared by the reset only; reloaded at every start, so a value left mixed by
    // ref_ok's clear near a clock edge is never used
    logic [3:0]      trial_c;      // the trial code (on the pins while busy)
    logic [6:0]      trial_f;
    logic [CW-1:0]   count;        // reference cycles since the last accepted edge (or since start)
    logic [1:0]      bit_i;        // coarse bit under trial
    logic [2:0]      fbit;         // fine bit under trial (6..1)
    logic [2:0]      walk_left;    // walk periods left
    logic signed [AW-1:0] acc;     // sum of S n + N - TARGET over the averaged periods so far
    // the end of a search (The end of a search, in the header): single flops, cleared by the reset only
    logic            fin1, abt1;   // edge E took the last period / the counter saturated
    logic            end2, err2;   // E+1: the search ends (ref_ok held through E+1), by an abort
    logic            end3, err3;   // E+2
    // the committed code and the flags: cleared by the reset only
    logic [3:0]      com_c;        // the committed code
    logic [6:0]      com_f;

    // An edge ends a period when the search waits for its first edge (any edge will do) or when it comes
    // MIN_COUNT cycles or more after the last accepted one.
    wire running = (state != IDLE) && (state != FINISH);
    wire abort   = running & (count == CNT_MAX);
    wire accept  = rco_rise & (state == WAIT || count >= MIN_CNT);
    wire take    = accept & ~abort;   // an accepted edge that the search acts on
    wire last    = take & (state == WALK_S) & (walk_left == 3'd1);

    // Comparisons of the count that just ended (valid at an accepted edge)
    wire           slow       = (count >= TGT);                    // period long: frequency at or under target
    wire           keep_c     = (count > KEEP_COARSE);
    wire           keep_f     = (count >= TGT);
    wire [3:0]     c_bit      = 4'b0001 << bit_i;
    wire [6:0]     f_bit      = 7'b0000001 << fbit;

    // The period that just ended, as its estimate of the target code (times S, less S times nothing):
    // S n + N - TARGET, with n the fine code that was in force during it (the trial code).
    wire signed [AW-1:0] term    = $signed(AW'(LSB_COUNTS) * AW'(trial_f)) + $signed(AW'(count)) - $signed(AW'(TARGET));
    wire signed [AW-1:0] acc_new = acc + term;
    wire           averaged   = (state == FINE && 32'(fbit) <= AVG_BITS) || (state == WALK_S);
    wire           at_end     = (slow && trial_f == 7'd127) || (!slow && trial_f == 7'd0);

    // The final code from the sum: round(acc / DIV) clamped to 0..127 (acc + DIV/2 floored by DIV).
    wire signed [AW-1:0] acc_r  = acc + $signed(AW'(DIV / 2));
    localparam int unsigned TOP = DIV * 128;
    wire [AW-1:0]  acc_c      = acc_r[AW-1] ? '0 : (acc_r >= $signed(AW'(TOP)) ? AW'(TOP - 1) : acc_r);
    wire [6:0]     fine_avg   = 7'(acc_c / AW'(DIV));           // under 128: acc_c < DIV * 128

    // ---- the code pins -------------------------------------------------------------------------------
    // One select, busy (a flop): on a clock edge it switches only between equal codes; ref_ok's
    // asynchronous clear of busy is its one switch between different codes (the header, Reference loss).
    assign coarse = busy ? trial_c : com_c;
    assign fine   = busy ? trial_f : com_f;

    // ---- period counter ----------------------------------------------------------------------------
    // Held while idle; restarted at start and at every accepted edge; saturates at CNT_MAX.
    always_ff @(posedge clk_ref or negedge rst_i_n)
        if (!rst_i_n)                         count <= '0;
        else if (state == IDLE && !start_rise) count <= count;
        else if (state == IDLE || accept)     count <= CW'(1);
        else if (count != CNT_MAX)            count <= count + CW'(1);

    // ---- the search's state and busy (cleared by ref_ok) --------------------------------------------
    always_ff @(posedge clk_ref or negedge run_n) begin
        if (!run_n) begin
            state <= IDLE;
            busy  <= 1'b0;
        end else if (state == IDLE) begin
            if (start_rise) begin
                state <= WAIT;
                busy  <= 1'b1;
            end
        end else if (state == FINISH) begin
            // the end's three edges (E+1 to E+3): busy falls with done
            if (end3) begin
                state <= IDLE;
                busy  <= 1'b0;
            end
        end else if (abort) begin
            // no accepted edge for 4095 cycles, or a saturated period
            state <= FINISH;
        end else if (accept) begin
            case (state)
                WAIT:    state <= COARSE;           // the first edge: the first coarse trial from here
                COARSE:  if (bit_i == 2'd0) state <= (SETTLE_BITS >= 1) ? SETTLE : FINE;
                SETTLE:  state <= FINE;             // the settling period: not used
                FINE: begin
                    if (fbit == 3'd1)                          state <= WALK_S;  // bit 0's trial: the walk's first period
                    else if (32'(fbit) - 1 >= 7 - SETTLE_BITS) state <= SETTLE;
                end
                WALK_S:  if (walk_left == 3'd1) state <= FINISH;   // the last period: no step
                default: state <= IDLE;
            endcase
        end
    end

    // ---- the search's data -------------------------------------------------------------------------
    always_ff @(posedge clk_ref or negedge rst_i_n) begin
        if (!rst_i_n) begin
            trial_c   <= COARSE_RESET;
            trial_f   <= FINE_RESET;
            bit_i     <= 2'd3;
            fbit      <= 3'd6;
            walk_left <= WALK_N;
            acc       <= '0;
        end else if (fin1) begin
            // E+1: the average's code in force (on the pins while busy)
            trial_f <= fine_avg;
        end else if (state == IDLE) begin
            // idle: the trial register follows the committed code, so a start changes no pin
            trial_c <= com_c;
            trial_f <= com_f;
            acc     <= '0;
        end else if (take) begin
            case (state)
                WAIT: begin
                    // the first edge: the first coarse trial (8, 0) is timed from here
                    bit_i   <= 2'd3;
                    trial_c <= 4'b1000;
                    trial_f <= '0;
                end
                COARSE: begin
                    // the trial with bit bit_i set has been timed
                    if (bit_i != 2'd0) begin
                        trial_c <= (keep_c ? trial_c : (trial_c & ~c_bit)) | (c_bit >> 1);
                        bit_i   <= bit_i - 2'd1;
                    end else begin
                        trial_c <= keep_c ? trial_c : (trial_c & ~c_bit);
                        trial_f <= 7'b1000000;
                        fbit    <= 3'd6;
                    end
                end
                FINE: begin
                    // the trial with fine bit fbit set has been timed; the next bit's trial goes in
                    trial_f <= (keep_f ? trial_f : (trial_f & ~f_bit)) | (f_bit >> 1);
                    fbit    <= fbit - 3'd1;
                    if (averaged) acc <= acc_new;
                    if (fbit == 3'd1) walk_left <= WALK_N;
                end
                WALK_S: begin
                    acc <= acc_new;
                    if (walk_left != 3'd1) begin
                        if (!at_end) trial_f <= slow ? trial_f + 7'd1 : trial_f - 7'd1;
                        walk_left <= walk_left - 3'd1;
                    end
                end
                default: ;
            endcase
        end
    end

    // ---- the end of a search, the committed code and the flags (cleared by the reset only) --------
    always_ff @(posedge clk_ref or negedge rst_i_n) begin
        if (!rst_i_n) begin
            {fin1, abt1, end2, err2, end3, err3} <= '0;
            com_c <= COARSE_RESET;
            com_f <= FINE_RESET;
            done  <= 1'b0;
            err   <= 1'b0;
        end else begin
            fin1 <= last;                          // E
            abt1 <= abort;
            end2 <= (fin1 | abt1) & run_n;         // E+1: only if ref_ok held through E+1
            err2 <= abt1;
            end3 <= end2;                          // E+2
            err3 <= err2;
            if (end2 && !err2) begin               // E+2: a converged search's code committed
                com_c <= trial_c;
                com_f <= trial_f;
            end
            if (end3) begin                        // E+3: with busy's fall
                done <= 1'b1;
                err  <= err3;
            end else if (state == IDLE && start_rise) begin
                done <= 1'b0;
                err  <= 1'b0;
            end
        end
    end

endmodule
