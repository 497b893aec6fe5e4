// Reset test of the line sequencer: no output may be unknown once reset has been asserted.
`timescale 1ns / 1ps

module sequencer_reset;

  localparam int TICK_NS = 50;
  localparam int RESET_CLOCKS = 4;
  localparam int CLOCKS_AFTER = 2 * 400 + 10;  // two whole lines and a few clocks
  localparam int REPORT_LIMIT = 20;            // clocks with unknowns printed

  `include "sequencer_dut.svh"

  initial gain_code = 2'd3;

  // Every output bit, line_start first
  logic [16:0] outputs;
  assign outputs = {line_start, gain, ph2, ph1, ph1e, rd, rd_s, rd_r, wr_s, wr_r, rd_b, pre, samp, rst};

  int unknowns = 0;
  int reported = 0;

  // Outputs are checked from the first clock edge in reset, which must define them
  // all, to the end of the run.
  task automatic check_outputs();
    int found;
    found = 0;
    for (int index = 0; index < $bits(outputs); index++)
      if ($isunknown(outputs[index])) found++;
    if (found > 0 && reported < REPORT_LIMIT) begin
      $display("unknown at %t: outputs %b", $realtime, outputs);
      reported++;
    end
    unknowns += found;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    repeat (RESET_CLOCKS) begin
      @(negedge clk);
      check_outputs();
    end

    rst_n = 1'b1;
    gain_code = 2'd1;
    repeat (CLOCKS_AFTER) begin
      @(negedge clk);
      check_outputs();
    end

    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
