// Sequencer under test and its clock, for the benches that include it. They drive rst_n and gain_code.

  logic clk = 1'b0;
  logic rst_n;                // unknown until the bench drives it, as at power-up
  logic [1:0] gain_code;
  bit clock_enabled = 1'b1;   // the clock stops low once this is cleared

  logic rst, samp, pre, rd_b, wr_r, wr_s, rd_r, rd_s, rd, ph1e, ph1, ph2;
  logic [3:0] gain;
  logic line_start;
  logic hold, hold_e, ro_read, ro_valid;
  logic [63:0] sel;

  carmine_sequencer dut (
    .clk, .rst_n, .gain_code,
    .rst, .samp, .pre, .rd_b, .wr_r, .wr_s, .rd_r, .rd_s, .rd, .ph1e, .ph1, .ph2,
    .gain, .line_start, .hold, .hold_e, .sel, .ro_read, .ro_valid
  );

  // Rising edges at k TICK_NS, 2.5 ns after those of the d_cosim wrapper's clock
  initial #(TICK_NS / 2.0) forever #(TICK_NS / 2.0) if (clock_enabled || clk) clk = ~clk;
