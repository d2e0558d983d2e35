// Bench of the oscillator's behavioural model (rtl/gartick_osc.sv) in Icarus, run by tests/test_osc_model.py
// (gartick/oscsim.py builds and runs it, and reads its record). CORNER picks the model's parameter set.
//
// Two models of one corner side by side:
//   osc   driven here: pd held, released; code steps at known times after a rising edge; three codes held
//         for whole periods; a pd pulse and a second release; a code bit unknown and known again; with
//         USE_POWER_PINS, a supply loss and its return.
//   osc_c driven by gt_cal (rtl/gt_cal.sv) from reset: pd released, then a search started mid-period; the
//         search's end awaited, then three more periods at the code it left.
// The bench judges nothing: it writes every change of the signals that the checks read, one line each,
// "<kind> <time in fs> <values>", to the file named by +events=PATH, then "end <time>". The kinds:
//   clk    the model's clk:   clk <t> <0|1|x>           clkc  osc_c's clk
//   pd     osc's pd:          pd <t> <0|1>              pdc   osc_c's pd
//   code   osc's code:        code <t> <coarse> <fine>  (a code with an unknown bit: code <t> x x)
//   codec  gt_cal's code:     codec <t> <coarse> <fine>
//   cal    gt_cal's flags:    cal <t> <busy> <done> <err>
//   start  the search's start pulse rises: start <t>
//   tmo    a wait that timed out: tmo <t> <what>
//   vdd    osc's supply, with USE_POWER_PINS defined (then both models have power pins; osc loses its
//          supply for 20 us at the end): vdd <t> <0|1>
// Every kind but start and tmo is first written at 0.5 ns with the value it has then (the stimulus begins
// at 1 ns), and every change after it.
`timescale 1ns / 1fs

module tb_gartick_osc;
    parameter CORNER = "tt";
    localparam real T_REF_NS = 31.25;                 // 32 MHz reference
    localparam real TIMEOUT_NS = 2.0e6;               // any wait of the bench: 2 ms

    integer fd;
    bit     logging = 1'b0;                           // set once the record's file holds the first values
    function automatic longint now_fs();
        return longint'($realtime * 1.0e6);
    endfunction

    // ---- the model driven here --------------------------------------------------------------------------
    logic       pd = 1'b1;
    logic [3:0] coarse = 4'd4;
    logic [6:0] fine = 7'd94;                      // the default code (gt_cal's reset value; the test checks it)
    wire        clk;

`ifdef USE_POWER_PINS
    logic       vdd_on = 1'b1;                        // the power pins of both models (nets: inout)
    wire        vdd = vdd_on;
    wire        vdd_c = 1'b1;
    wire        vss = 1'b0;
`endif

    gartick_osc #(.CORNER(CORNER)) osc (
`ifdef USE_POWER_PINS
        .vdd    (vdd),
        .vss    (vss),
`endif
        .pd     (pd),
        .coarse (coarse),
        .fine   (fine),
        .clk    (clk)
    );

    // ---- gt_cal around a second model ---------------------------------------------------------------
    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       pdc = 1'b1;
    wire [3:0]  coarse_c;
    wire [6:0]  fine_c;
    wire        busy, done, err;
    wire        clkc;

    always #(T_REF_NS / 2.0) clk_ref = ~clk_ref;

    gt_cal cal (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .ref_ok  (1'b1),                             // the reference runs throughout
        .start   (start),
        .rco     (clkc),
        .coarse  (coarse_c),
        .fine    (fine_c),
        .busy    (busy),
        .done    (done),
        .err     (err)
    );

    gartick_osc #(.CORNER(CORNER)) osc_c (
`ifdef USE_POWER_PINS
        .vdd    (vdd_c),
        .vss    (vss),
`endif
        .pd     (pdc),
        .coarse (coarse_c),
        .fine   (fine_c),
        .clk    (clkc)
    );

    // ---- the record --------------------------------------------------------------------------------------
    initial begin
        string path;
        if (!$value$plusargs("events=%s", path)) $fatal(1, "tb_gartick_osc: no +events=PATH");
        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "tb_gartick_osc: cannot write %s", path);
        #0.5;                                 // every signal's value before the stimulus (at 1 ns)
        $fdisplay(fd, "clk %0d %b", now_fs(), clk);
        $fdisplay(fd, "clkc %0d %b", now_fs(), clkc);
        $fdisplay(fd, "pd %0d %b", now_fs(), pd);
        $fdisplay(fd, "pdc %0d %b", now_fs(), pdc);
        $fdisplay(fd, "code %0d %0d %0d", now_fs(), coarse, fine);
        $fdisplay(fd, "codec %0d %0d %0d", now_fs(), coarse_c, fine_c);
        $fdisplay(fd, "cal %0d %b %b %b", now_fs(), busy, done, err);
`ifdef USE_POWER_PINS
        $fdisplay(fd, "vdd %0d %b", now_fs(), vdd);
`endif
        logging = 1'b1;
    end
    always @(clk)  if (logging) $fdisplay(fd, "clk %0d %b", now_fs(), clk);
    always @(clkc) if (logging) $fdisplay(fd, "clkc %0d %b", now_fs(), clkc);
    always @(pd)   if (logging) $fdisplay(fd, "pd %0d %b", now_fs(), pd);
    always @(pdc)  if (logging) $fdisplay(fd, "pdc %0d %b", now_fs(), pdc);
`ifdef USE_POWER_PINS
    always @(vdd)  if (logging) $fdisplay(fd, "vdd %0d %b", now_fs(), vdd);
`endif
    always @(coarse or fine)
        if (!logging) ;
        else if (^{coarse, fine} === 1'bx) $fdisplay(fd, "code %0d x x", now_fs());
        else                             $fdisplay(fd, "code %0d %0d %0d", now_fs(), coarse, fine);
    always @(coarse_c or fine_c)
        if (!logging) ;
        else if (^{coarse_c, fine_c} === 1'bx) $fdisplay(fd, "codec %0d x x", now_fs());
        else                                 $fdisplay(fd, "codec %0d %0d %0d", now_fs(), coarse_c, fine_c);
    always @(busy or done or err) if (logging) $fdisplay(fd, "cal %0d %b %b %b", now_fs(), busy, done, err);

    // n rising edges of the model's clk, or a time-out recorded
    task automatic rises(input int n, input string what);
        fork : f_wait
            repeat (n) @(posedge clk);
            begin #(TIMEOUT_NS); $fdisplay(fd, "tmo %0d %s", now_fs(), what); end
        join_any
        disable f_wait;
    endtask

    // ---- the stimulus of osc -----------------------------------------------------------------------------
    bit osc_done = 1'b0;
    initial begin : drive
        #1;                                   // the record's file is open
        #20000;                               // pd held 20 us
        pd = 1'b0;                            // release 1, at the default code
        rises(4, "release 1");
        // steps 0.1 us after a rising edge (gt_cal's latency): the default code to (8, 0), then (8, 0) to
        // (8, 64); then (8, 64) to the default code with coarse and fine set in two deltas of one time
        #100 {coarse, fine} = {4'd8, 7'd0};
        rises(4, "step to (8, 0)");
        #100 fine = 7'd64;
        rises(4, "step to (8, 64)");
        #100 coarse = 4'd4;
        #0 fine = 7'd94;
        rises(4, "step to (4, 94)");
        // three codes held for whole periods; each set 7.3 us after a rising edge (inside the ramp)
        #7300 {coarse, fine} = {4'd0, 7'd0};
        rises(5, "code (0, 0)");
        #7300 {coarse, fine} = {4'd15, 7'd127};
        rises(5, "code (15, 127)");
        #7300 {coarse, fine} = {4'd4, 7'd94};
        rises(5, "code (4, 94)");
        // a pd pulse 5 us after a rising edge (clk high), 20 us long; the second release
        #5000 pd = 1'b1;
        #20000 pd = 1'b0;
        rises(4, "release 2");
        // a fine bit unknown for 10 us, 5 us after a rising edge; known again at the default code
        #5000 fine = 7'bxxx_xxxx;
        #10000 fine = 7'd94;
        rises(4, "code known again");
`ifdef USE_POWER_PINS
        // the supply lost for 20 us, 5 us after a rising edge, pd low; then back
        #5000 vdd_on = 1'b0;
        #20000 vdd_on = 1'b1;
        rises(4, "supply back");
`endif
        osc_done = 1'b1;
    end

    // ---- the search -----------------------------------------------------------------------------------
    bit cal_done = 1'b0;
    initial begin : search
        #1;
        #20000;
        pdc = 1'b0;
        repeat (2) @(negedge clk_ref);
        rst_n = 1'b1;
        fork : f_first
            repeat (2) @(posedge clkc);
            begin #(TIMEOUT_NS); $fdisplay(fd, "tmo %0d osc_c start", now_fs()); end
        join_any
        disable f_first;
        #10000;                               // mid-period
        @(negedge clk_ref) start = 1'b1;
        $fdisplay(fd, "start %0d", now_fs());
        repeat (4) @(negedge clk_ref);
        start = 1'b0;
        fork : f_done
            wait (done === 1'b1);
            begin #(TIMEOUT_NS); $fdisplay(fd, "tmo %0d search", now_fs()); end
        join_any
        disable f_done;
        fork : f_after
            repeat (4) @(posedge clkc);
            begin #(TIMEOUT_NS); $fdisplay(fd, "tmo %0d after the search", now_fs()); end
        join_any
        disable f_after;
        cal_done = 1'b1;
    end

    initial begin
        wait (osc_done && cal_done);
        $fdisplay(fd, "end %0d", now_fs());
        $fclose(fd);
        $finish;
    end
endmodule
