// gt_cal in ngspice's d_cosim (Icarus Verilog, simulation="ivlng"): the cosim bench's wrapper
// (benches/cosim.sp), no logic of its own. d_cosim hands the top module's ports over as one input vector
// and one output vector; the first node of each XSPICE vector is the vector's most significant bit.
//   in  = {clk_ref, rst_n, start, rco}
//   out = {coarse[3:0], fine[6:0], busy, done, err}   (coarse[3] first, err last)
// d_cosim times the Verilog in its module's time unit: 1 ns, with 1 ps precision (32 MHz's half period,
// 15.625 ns, is not a whole ns).
// ref_ok is tied high here: the cosim bench's clk_ref (a pulse source in benches/cosim.sp) never stops.
`timescale 1ns / 1ps
module gt_cal_cosim (
    input  logic [3:0]  in,
    output logic [13:0] out
);
    logic [3:0] coarse;
    logic [6:0] fine;
    logic       busy, done, err;

    gt_cal cal (
        .clk_ref(in[3]), .rst_n(in[2]), .ref_ok(1'b1), .start(in[1]), .rco(in[0]),
        .coarse(coarse), .fine(fine), .busy(busy), .done(done), .err(err)
    );

    assign out = {coarse, fine, busy, done, err};
endmodule
