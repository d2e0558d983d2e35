// Test harness of gt_cal for the logic and cal benches (cocotb in Icarus): the 32 MHz reference clock,
// which the bench can stop (clk_en), around the design. Everything else is driven from Python, ref_ok
// among them: high from time zero in the cal bench, whose reference never stops (cal_cases.py), and in
// the logic bench's cases but those that stop clk_ref with it (logic_cases.py).
`timescale 1ns / 1ps
module tb_gt_cal;
    logic       clk_en = 1'b0;   // set by the bench; clk_ref stops at its level when cleared
    logic       clk_ref = 1'b0;
    logic       rst_n, ref_ok, start, rco;
    logic [3:0] coarse;
    logic [6:0] fine;
    logic       busy, done, err;

    always #15.625 if (clk_en) clk_ref = ~clk_ref;   // 31.25 ns: 32 MHz

    gt_cal dut (.*);
endmodule
