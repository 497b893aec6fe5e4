// Sequencer under test and its clock, for the benches that include it. They drive rst_n and gain_code.

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [1:0] gain_code;

  logic rst, samp, pre, rd_b, wr_r, wr_s, rd_r, rd_s, rd, ph1e, ph1, ph2;
  logic [3:0] gain;
  logic line_start;

  carmine_sequencer dut (
    .clk, .rst_n, .gain_code,
    .rst, .samp, .pre, .rd_b, .wr_r, .wr_s, .rd_r, .rd_s, .rd, .ph1e, .ph1, .ph2,
    .gain, .line_start
  );

  always #(TICK_NS / 2) clk = ~clk;
