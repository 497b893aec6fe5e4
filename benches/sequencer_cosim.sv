// Sequencer in ports of at most 32 bits, as the Icarus shim of ngspice d_cosim passes them, and the
// clock of the channel benches.
`timescale 1ns / 1ps

// The d_cosim instance lists the output ports as one vector in the order declared, sel[63] first.
module sequencer_cosim (
  input  logic [3:0]  in,         // clk_run, rst_n, gain_code[1:0]
  output logic [31:0] sel_upper,  // sel[63:32]
  output logic [31:0] sel_lower,  // sel[31:0]
  output logic [20:0] out         // rst samp pre rd_b wr_r wr_s rd_r rd_s rd ph1e ph1 ph2 gain[3:0] line_start
                                  // hold hold_e ro_read ro_valid
);

  // CLOCK
  // 40 MHz, made here rather than in SPICE: an analog clock source puts its breakpoints in every
  // period, which made the channel benches several times slower than with PWL phases (design
  // notes, Tools). Each rising edge is taken only while clk_run is high, so a stopped clock is low
  // and never cuts a pulse short. The rising edges sit at 22.5 ns + k 25 ns: with the 30 ns output
  // delay of the d_cosim model, a phase set on an even clock of the line reaches the channel at
  // 2.5 ns + k 50 ns, where the analog clock put it, and sel moves 12.5 ns from the other outputs.
  // A line starts on an even clock when rst_n rises within the 25 ns before an edge at
  // 22.5 ns + k 50 ns (0.35 us in the channel benches).
  localparam real FIRST_RISE_NS = 22.5;
  localparam real HALF_PERIOD_NS = 12.5;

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
    .gain(out[15:12]), .line_start(out[16]),
    .hold(out[17]), .hold_e(out[18]), .ro_read(out[19]), .ro_valid(out[20]), .sel({sel_upper, sel_lower})
  );

endmodule
