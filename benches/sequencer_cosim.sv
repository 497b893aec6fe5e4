// Sequencer with one input and one output vector, as ngspice d_cosim needs it, and the clock of the
// channel benches.
`timescale 1ns / 1ps

module sequencer_cosim (
  input  logic [3:0]  in,   // clk_run, rst_n, gain_code[1:0]
  output logic [16:0] out   // rst samp pre rd_b wr_r wr_s rd_r rd_s rd ph1e ph1 ph2 gain[3:0] line_start
);

  // CLOCK
  // 20 MHz, made here rather than in SPICE: an analog clock source puts four breakpoints in every
  // 50 ns, which made the channel benches several times slower than with PWL phases (design
  // notes, Tools). Each rising edge is taken only while clk_run is high, so a stopped clock is low
  // and never cuts a pulse short. The first edge is at 22.5 ns: with the 30 ns output delay of
  // the d_cosim model, the phases reach the channel at 2.5 ns + k 50 ns, where the analog clock
  // put them.
  localparam real FIRST_RISE_NS = 22.5;
  localparam real HALF_PERIOD_NS = 25.0;

  logic clk = 1'b0;

  initial begin
    #(FIRST_RISE_NS);
    forever begin
      clk = in[0];
      #(HALF_PERIOD_NS);
      clk = 1'b0;
      #(HALF_PERIOD_NS);
    end
  end

  carmine_sequencer sequencer (
    .clk, .rst_n(in[1]), .gain_code(in[3:2]),
    .rst(out[0]), .samp(out[1]), .pre(out[2]), .rd_b(out[3]), .wr_r(out[4]), .wr_s(out[5]),
    .rd_r(out[6]), .rd_s(out[7]), .rd(out[8]), .ph1e(out[9]), .ph1(out[10]), .ph2(out[11]),
    .gain(out[15:12]), .line_start(out[16])
  );

endmodule
