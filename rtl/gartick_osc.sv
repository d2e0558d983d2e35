// gartick_osc: behavioural model of the Gartick oscillator macro (the top `gartick` of spice/gartick.spice)
// for a chip's digital simulation.
//
// NOT SYNTHESISABLE: real arithmetic, real-valued delays and simulation-time processes. It stands in for
// the analog macro in simulation only; the macro itself is the transistor-level netlist.
//
// Ports (the macro's: vdd vss pd coarse0..3 fine0..6 clk)
//   pd           1: power-down, clk held low. 0: run.
//   coarse[3:0]  the coarse trim code (coarse0 is bit 0); f rises with it.
//   fine[6:0]    the fine trim code (fine0 is bit 0); f rises with it.
//   clk          the 31.25 kHz clock (at the calibrated code); low in power-down and until the first edge.
//   vdd, vss     only where USE_POWER_PINS is defined (the sky130 integrators' convention, as the kit's
//                standard cells and OpenLane macros have it): inout wires. Without it the model has no power
//                pins and is always powered. With them, vdd at 0 holds clk low and the next start is a
//                supply ramp's; vdd or vss at X or Z (or vss at 1) makes clk X.
//   clk is X while pd is X or Z, or while pd is 0 and a code bit is X or Z; when all are known again the
//   macro starts as after a pd release.
//
// Parameter
//   CORNER       the parameter set: "tt", "slow" or "fast" (the model's sets, model/params/CORNER.json; any
//                other name stops the elaboration). The numbers come from the generated include
//                rtl/gartick_osc_params.svh (tools/osc_params.py, `make osc-model`); none is typed in here.
//
// The period: the equations of the Gartick model (model/gartick_model.py, its docstring's "half period",
// "fine trim", "coarse trim" and "delay"), with the model's parameter set at CORNER:
//     fine trim     R_eff(f) = R_fix + sum over bits i of (1 - b_i) R_seg[i]
//     coarse trim   k(c)     = (N0 + sum over bits j of b_j N_j) / N_ref
//     delay         t_d(f)   = t_d,def R_eff(f) / R_eff(f_def)
//     half period   T_half   = R_eff C / k + t_d            period 2 T_half, duty cycle 50 %
// Each half period is a ramp of R_eff C / k (the timing capacitor charged by I = k I_R to the trip),
// then the delay t_d, then the edge of clk (rising, falling in turn). The ramp's progress is held as a real
// phase from 0 (the edge) to 1 (the trip), advanced at the rate of the code in force, and every edge is
// scheduled at an absolute time on the 1 fs grid: rounding never accumulates (within 1 fs an edge).
//
// A code change: the ramp in progress. This is what the model's "first period after a code step" says:
// the ramp ran the time t_e since the edge at the old charge current and runs on at the new one, which is
// the model's lateness term (1 - I_old / I_new) t_e, and the model's three other terms are charge that the
// ramp loses and are added to it as time at the new charge current:
//     bias-loop lag   (1 - I_R,old / I_R,new) tau         tau_up where I_R rises, tau_down where it falls
//     charge inject.  q_inj ln(I_new / I_old) / I_new
//     switch kick     (n_off q_off + n_on q_on) / I_R,new   n_off, n_on: fine bits turned off, on
// with I_R = V(rtop) / R_eff and I = k I_R. So the first whole period after a step that lands inside its
// ramp is the model's first_period_s(old, new, t_e) and the periods after it are the new code's. Bits that
// change at one simulation time make one step (the terms from the code before that time to the code after).
// The model states the terms for a step in the first half period's ramp (the step bench's case); here the
// same terms apply to a step in any ramp. A step during t_d (after the trip) leaves that half period as it
// is (t_d is taken at the trip, at the code then in force) and its terms go to the next ramp. A step
// during the start (below) changes nothing but the code in force at the first edge.
//
// Power-down and start: pd = 1 takes clk low at once and holds it low. After pd falls, clk stays low for
// the start time t_s and then rises; the periods follow from that edge. The start-up bench's figure
// startup_pd (the Gartick README's results table: from the pd release to the end of the first whole period,
// at the default code, the later of two releases) fixes t_s = startup_pd - T(default code), so the model's
// first whole period after a release ends at startup_pd at the default code; t_s is the same at every code
// (the start-up bench runs only the default code). With power pins, a start after vdd rises uses
// startup_ramp in the same way.
//
// Not modelled: the period jitter, the supply's and the temperature's effect within a corner, clk's edge
// times and the first period's start at codes other than the default.
//
// Timescale 1 ns / 1 fs: the model needs the 1 fs precision (a period of 32 us is then held to 3e-11).
// Compile with rtl/ on the include path (iverilog -g2012 -I rtl; +incdir+rtl elsewhere).

`timescale 1ns / 1fs

module gartick_osc #(
    parameter CORNER = "tt"          // the parameter set: "tt", "slow" or "fast"
) (
`ifdef USE_POWER_PINS
    inout  wire       vdd,
    inout  wire       vss,
`endif
    input  wire       pd,
    input  wire [3:0] coarse,
    input  wire [6:0] fine,
    output reg        clk
);

`include "gartick_osc_params.svh"

    if (TD_S < 0.0) begin : g_td
        $error("gartick_osc: the parameter set's t_d is negative: a trip that leads its ramp is not modelled");
    end

    // ---- the model's equations ------------------------------------------------------------------------
    // fine trim: R_eff(f) = R_fix + sum over bits i of (1 - b_i) R_seg[i]  (a bit at 1 shorts its segment)
    function automatic real r_eff_ohm(input logic [6:0] f);
        real r;
        r = R_FIX_OHM;
        for (int i = 0; i < 7; i++) if (!f[i]) r += r_seg_ohm(i);
        return r;
    endfunction

    // coarse trim: k(c) = (N0 + sum over bits j of b_j N_j) / N_ref
    function automatic real k_ratio(input logic [3:0] c);
        real n;
        n = UNITS_BASE;
        for (int j = 0; j < 4; j++) if (c[j]) n += units(j);
        return n / N_REF;
    endfunction

    // delay: t_d(f) = t_d,def R_eff(f) / R_eff(f_def)
    function automatic real td_s(input logic [6:0] f);
        return TD_S * r_eff_ohm(f) / r_eff_ohm(7'(DEFAULT_FINE));
    endfunction

    // the ramp of a half period: R_eff C / k  (T_half = ramp + t_d)
    function automatic real ramp_s(input logic [10:0] code);   // {coarse, fine}
        return r_eff_ohm(code[6:0]) * C_F / k_ratio(code[10:7]);
    endfunction

    // the period: 2 T_half = 2 (R_eff C / k + t_d)
    function automatic real period_s(input logic [10:0] code);
        return 2.0 * (ramp_s(code) + td_s(code[6:0]));
    endfunction

    // I_R = V(rtop) / R_eff; I = k I_R
    function automatic real i_r_a(input logic [6:0] f);
        return V_RTOP_V / r_eff_ohm(f);
    endfunction
    function automatic real i_chg_a(input logic [10:0] code);
        return k_ratio(code[10:7]) * i_r_a(code[6:0]);
    endfunction

    // the first period's terms of a step from old to new beyond the lateness, in seconds (bias-loop lag,
    // charge injection, switch kick): charge that the ramp loses, as time at the new charge current
    function automatic real step_extra_s(input logic [10:0] old, input logic [10:0] new_);
        real ir_old, ir_new, i_old, i_new, tau, lag, inj, kick;
        int n_off, n_on;
        ir_old = i_r_a(old[6:0]);
        ir_new = i_r_a(new_[6:0]);
        i_old = i_chg_a(old);
        i_new = i_chg_a(new_);
        tau = (ir_new > ir_old) ? TAU_UP_S : TAU_DOWN_S;
        lag = (1.0 - ir_old / ir_new) * tau;
        inj = Q_INJ_C * $ln(i_new / i_old) / i_new;
        n_off = 0;
        n_on = 0;
        for (int i = 0; i < 7; i++) begin
            if (old[i] && !new_[i]) n_off++;
            if (!old[i] && new_[i]) n_on++;
        end
        kick = (n_off * Q_OFF_C + n_on * Q_ON_C) / ir_new;
        return lag + inj + kick;
    endfunction

    // the start time after a pd release (or a supply ramp): the figure less the default code's period
    localparam logic [10:0] DEFAULT_CODE = {4'(DEFAULT_COARSE), 7'(DEFAULT_FINE)};
    function automatic real start_s(input bit after_ramp);
        return (after_ramp ? STARTUP_RAMP_S : STARTUP_PD_S) - period_s(DEFAULT_CODE);
    endfunction

    // ---- what the inputs ask: off (clk low), unknown (clk X) or run -----------------------------------
    localparam int M_OFF = 0, M_UNKNOWN = 1, M_RUN = 2;
    wire [10:0] code = {coarse, fine};
`ifdef USE_POWER_PINS
    wire unpowered = (vdd === 1'b0);
    wire supply_ok = (vdd === 1'b1) && (vss === 1'b0);
`else
    wire unpowered = 1'b0;
    wire supply_ok = 1'b1;
`endif
    function automatic int mode();
        if (unpowered) return M_OFF;
        if (!supply_ok) return M_UNKNOWN;
        if (pd === 1'b1) return M_OFF;
        if (pd !== 1'b0 || (^code === 1'bx)) return M_UNKNOWN;
        return M_RUN;
    endfunction

    // every input, and its value when the oscillator's process last read them: the process waits for a
    // difference (a level: no change is missed between two of its waits, nor at time 0)
`ifdef USE_POWER_PINS
    wire [13:0] ins = {vdd, vss, pd, coarse, fine};
`else
    wire [11:0] ins = {pd, coarse, fine};
`endif
    logic [$bits(ins)-1:0] seen;

    // ---- the oscillator ---------------------------------------------------------------------------------
    // Times are integer femtoseconds: now_fs() is the simulation time, every event is scheduled at one.
    function automatic longint now_fs();
        return longint'($realtime * 1.0e6);       // $realtime is in ns, on the 1 fs grid
    endfunction
    function automatic longint fs_of(input real t_s);
        return longint'(t_s * 1.0e15);            // rounded to the nearest fs
    endfunction

    typedef enum int {S_OFF, S_UNKNOWN, S_START, S_RAMP, S_DELAY} state_t;
    state_t      st = S_OFF;
    bit          after_ramp = 1'b0;   // the next start follows a supply ramp, not a pd release
    longint      t_next;              // the next event: the start's end, the trip or the edge (fs)
    real         phase;               // the ramp's progress: 0 at the edge, 1 at the trip
    longint      t_phase;             // when phase was last brought up to date (fs)
    real         ramp;                // the ramp time at the code in force (s)
    logic [10:0] code_in;             // the code in force
    logic [10:0] code_from;           // the code before the step at t_step
    longint      t_step = -1;         // when the last step came (fs)
    real         extra_last;          // that step's terms (s)
    real         dphi_last;           // the same as phase, where it fell in a ramp
    real         carry;               // terms of a step during t_d, for the next ramp (s)

    task automatic begin_ramp(input longint t);
        ramp = ramp_s(code_in);
        phase = -carry / ramp;
        carry = 0.0;
        t_phase = t;
        st = S_RAMP;
        t_next = (phase >= 1.0) ? t : t + fs_of((1.0 - phase) * ramp);
    endtask

    // a new code at time t: the ramp in progress goes on at the new rate, less the step's terms
    task automatic step(input longint t, input logic [10:0] new_code);
        bit same_time;
        same_time = (t == t_step);
        if (!same_time) begin
            code_from = code_in;
            t_step = t;
        end
        if (st == S_RAMP) begin
            phase += real'(t - t_phase) * 1.0e-15 / ramp;
            t_phase = t;
            if (same_time) phase += dphi_last;       // another bit of the same step: its terms again below
            ramp = ramp_s(new_code);
            extra_last = step_extra_s(code_from, new_code);
            dphi_last = extra_last / ramp;
            phase -= dphi_last;
            t_next = (phase >= 1.0) ? t : t + fs_of((1.0 - phase) * ramp);
        end else if (st == S_DELAY) begin
            if (same_time) carry -= extra_last;
            extra_last = step_extra_s(code_from, new_code);
            dphi_last = 0.0;
            carry += extra_last;
        end
        code_in = new_code;
    endtask

    initial begin : osc
        longint t;
        int m;
        clk = 1'b0;
        carry = 0.0;
        forever begin
            seen = ins;                           // the inputs are read now
            t = now_fs();
            m = mode();
            if (m != M_RUN) begin
                clk = (m == M_OFF) ? 1'b0 : 1'bx;
                st = (m == M_OFF) ? S_OFF : S_UNKNOWN;
                if (unpowered) after_ramp = 1'b1;
                else if (pd === 1'b1 || m == M_UNKNOWN) after_ramp = 1'b0;
                carry = 0.0;
                t_step = -1;
                wait (ins !== seen);
            end else begin
                if (st == S_OFF || st == S_UNKNOWN) begin
                    // released: clk low for the start time, then the first rising edge
                    clk = 1'b0;
                    st = S_START;
                    code_in = code;
                    t_next = t + fs_of(start_s(after_ramp));
                    after_ramp = 1'b0;
                end else if (code !== code_in) begin
                    step(t, code);
                end
                if (t >= t_next) begin
                    case (st)
                        S_START: begin                 // the first edge
                            clk = 1'b1;
                            begin_ramp(t);
                        end
                        S_RAMP: begin                  // the trip: t_d to the edge, at the code in force
                            st = S_DELAY;
                            t_next = t + fs_of(td_s(code_in[6:0]));
                        end
                        S_DELAY: begin                 // the edge; the other capacitor's ramp begins
                            clk = ~clk;
                            begin_ramp(t);
                        end
                        default: ;
                    endcase
                end
                fork
                    #(real'(t_next - t) * 1.0e-6);    // ns
                    wait (ins !== seen);
                join_any
                disable fork;
            end
        end
    end

endmodule
