// Reset test of the line sequencer: outputs known and at their reset levels from the assertion of reset on.
`timescale 1ns / 1ps

module sequencer_reset;

  localparam int TICK_NS = 25;
  localparam int LINE_TICKS = 800;
  localparam int POWER_UP_NS = 100;                   // rst_n unknown, clock stopped
  localparam int STOPPED_NS = 1000;                   // rst_n low, clock stopped
  localparam int RESET_CLOCKS = 4;
  localparam int CLOCKS_AFTER = 3 * LINE_TICKS + 10;  // three whole lines and a few clocks
  localparam int STOP_CLOCKS = LINE_TICKS + 120;      // into ph1 of the second line, gain groups loaded
  localparam int SCAN_STOP_CLOCKS = LINE_TICKS + 581; // into a read of column 5 in the second line's scan
  localparam int REPORT_LIMIT = 20;                   // messages printed

  `include "sequencer_dut.svh"

  initial gain_code = 2'd3;

  // Every output bit, sel first
  logic [84:0] outputs;
  assign outputs = {sel, ro_valid, ro_read, hold_e, hold, line_start, gain,
                    ph2, ph1, ph1e, rd, rd_s, rd_r, wr_s, wr_r, rd_b, pre, samp, rst};

  localparam logic [84:0] RESET_LEVELS = {68'b0, 4'b0001, 12'b0};  // every output low but gain 1

  int unknowns = 0;
  int failures = 0;
  int reported = 0;

  task automatic report(input string message);
    if (reported < REPORT_LIMIT) $display("%t: %s", $realtime, message);
    reported++;
  endtask

  task automatic check_known();
    int found;
    found = 0;
    for (int index = 0; index < $bits(outputs); index++)
      if ($isunknown(outputs[index])) found++;
    if (found > 0) report($sformatf("unknown outputs %h", outputs));
    unknowns += found;
  endtask

  task automatic check_reset_levels(input string when);
    check_known();
    if (!$isunknown(outputs) && outputs !== RESET_LEVELS) begin
      failures++;
      report($sformatf("outputs %h in reset %s, expected %h", outputs, when, RESET_LEVELS));
    end
  endtask

  // rst_n asserted with the clock stopped, held, then the clock restarted in reset
  // Releases reset, runs the given clocks with every output known, then stops the clock low.
  task automatic run_and_stop(input int clocks);
    rst_n = 1'b1;
    repeat (clocks) begin
      @(negedge clk);
      check_known();
    end
    clock_enabled = 1'b0;
    #(2 * TICK_NS);
  endtask

  task automatic reset_stopped(input string when);
    rst_n = 1'b0;
    #1 check_reset_levels(when);
    #(STOPPED_NS - 1) check_reset_levels(when);

    clock_enabled = 1'b1;
    repeat (RESET_CLOCKS) begin
      @(negedge clk);
      check_reset_levels("with the clock running");
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // POWER-UP WITH THE CLOCK STOPPED
    clock_enabled = 1'b0;
    #POWER_UP_NS reset_stopped("before the first clock edge");

    gain_code = 2'd1;
    run_and_stop(STOP_CLOCKS);

    // ASSERTION WITH THE CLOCK STOPPED
    // The clock stops low inside ph1 with gain 2 applied, so a reset that waits for an
    // edge leaves phases high and the groups at gain 2.
    if (!(ph1 && gain == 4'b0011)) begin
      failures++;
      report($sformatf("ph1 %b and gain %b where the clock stops, expected ph1 high at gain 2", ph1, gain));
    end
    reset_stopped("with the clock stopped");

    // ASSERTION WITH THE CLOCK STOPPED IN A SCAN
    // The token registers take the falling edge, apart from the others. The clock
    // stops low in a read of column 5, with the token and ro_read high.
    run_and_stop(SCAN_STOP_CLOCKS);
    if (!(ro_read && sel == 64'd1 << 5)) begin
      failures++;
      report($sformatf("ro_read %b and sel %h where the clock stops, expected a read of column 5", ro_read, sel));
    end
    reset_stopped("with the clock stopped in a scan");

    rst_n = 1'b1;
    repeat (CLOCKS_AFTER) begin
      @(negedge clk);
      check_known();
    end

    $display("unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
