// Sequencer with one input and one output vector, as ngspice d_cosim needs it.
`timescale 1ns / 1ps

module sequencer_cosim (
  input  logic [3:0]  in,   // clk, rst_n, gain_code[1:0]
  output logic [16:0] out   // rst samp pre rd_b wr_r wr_s rd_r rd_s rd ph1e ph1 ph2 gain[3:0] line_start
);

  carmine_sequencer sequencer (
    .clk(in[0]), .rst_n(in[1]), .gain_code(in[3:2]),
    .rst(out[0]), .samp(out[1]), .pre(out[2]), .rd_b(out[3]), .wr_r(out[4]), .wr_s(out[5]),
    .rd_r(out[6]), .rd_s(out[7]), .rd(out[8]), .ph1e(out[9]), .ph1(out[10]), .ph2(out[11]),
    .gain(out[15:12]), .line_start(out[16])
  );

endmodule
