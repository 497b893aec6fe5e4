// Line phase sequencer and column scan for one carmine-column channel, 40 MHz clock, 800 clocks a line.
`timescale 1ns / 1ps

module carmine_sequencer (
  input  logic        clk,
  input  logic        rst_n,      // active low, asserted asynchronously
  input  logic [1:0]  gain_code,  // 0, 1, 2, 3 for gain 1, 2, 4, 8
  output logic        rst,
  output logic        samp,
  output logic        pre,
  output logic        rd_b,
  output logic        wr_r,
  output logic        wr_s,
  output logic        rd_r,
  output logic        rd_s,
  output logic        rd,
  output logic        ph1e,
  output logic        ph1,
  output logic        ph2,
  output logic [3:0]  gain,       // unit groups of 1, 1, 2 and 4 Cu
  output logic        line_start,
  output logic        hold,
  output logic        hold_e,
  output logic [63:0] sel,        // one-hot column token, moves on the falling edge
  output logic        ro_read,
  output logic        ro_valid
);

  localparam logic [9:0] LAST = 10'd799;        // 800 clocks a line
  localparam logic [9:0] GAIN_LOAD = 10'd88;    // 2.2 us, inside ph1
  localparam logic [9:0] SCAN_FIRST = 10'd556;  // 13.9 us, reset clock of the first column
  localparam logic [9:0] SCAN_END = 10'd12;     // 0.3 us of the next line, after 64 columns

  logic [1:0] release_sync;   // rst_n release, two flops
  logic       running;
  logic [9:0] count;
  logic [9:0] next_count;
  logic [1:0] gain_exposed;   // code of the line now integrating
  logic [1:0] gain_converted; // code of the line that the next ph1 converts
  logic       exposed;        // a whole line has run since reset
  logic       scanning;
  logic       scan_next;
  logic       token_step;     // the token moves on the coming falling edge
  logic       token_enter;    // and enters at sel[0]

  // PHASE TABLE
  // Each phase is decoded from the count of the next clock and registered, so the
  // outputs are glitch free and a phase is high exactly on the clocks listed. Every
  // channel phase starts and ends on an even clock, which keeps the 50 ns grid.
  function automatic logic [13:0] phases(input logic [9:0] tick);
    logic in_rst, in_samp, in_pre, in_rd_b, in_wr_r, in_wr_s;
    logic in_rd_r, in_rd_s, in_rd, in_ph1e, in_ph1, in_ph2, in_hold, in_hold_e;
    in_rst  = tick < 40;
    // Both samples end at 1.95 and 15.95 us, inside a read of the column scan.
    in_samp = (tick >= 44 && tick < 78) || (tick >= 604 && tick < 638);
    // pre lasts 200 ns before the reset copy, because the transfer follower arrives
    // there from the previous line's signal and must settle before xin floats. After
    // an over-range line it slews up from below 0.7 V, which takes about 110 ns at slow.
    in_pre  = (tick >= 82 && tick < 84) || (tick >= 162 && tick < 164)
           || (tick >= 562 && tick < 570) || (tick >= 644 && tick < 646);
    in_rd_b = (tick >= 572 && tick < 600) || (tick >= 648 && tick < 680);
    in_wr_r = tick >= 572 && tick < 598;
    in_wr_s = tick >= 648 && tick < 678;
    in_rd_r = tick >= 86 && tick < 160;
    in_rd_s = tick >= 166 && tick < 560;
    in_rd   = (tick >= 86 && tick < 158) || (tick >= 166 && tick < 558);
    in_ph1e = tick >= 86 && tick < 156;
    in_ph1  = tick >= 86 && tick < 158;
    in_ph2  = tick >= 162 || tick < 84;
    // hold_e opens first, so the charge left on the hold capacitors does not depend
    // on the signal through the injection of the plate A switch.
    in_hold_e = tick >= 166 && tick < 552;
    in_hold   = tick >= 166 && tick < 554;
    return {in_rst, in_samp, in_pre, in_rd_b, in_wr_r, in_wr_s,
            in_rd_r, in_rd_s, in_rd, in_ph1e, in_ph1, in_ph2, in_hold, in_hold_e};
  endfunction

  function automatic logic [3:0] thermometer(input logic [1:0] code);
    return {code == 2'd3, code >= 2'd2, code >= 2'd1, 1'b1};
  endfunction

  // RESET
  // rst_n clears every register at once, without a clock edge, so the phases are low
  // from power-up. Its release reaches the other registers through two flops, so a
  // release at any time cannot split them, and the first line starts on the third
  // rising edge that sees rst_n high.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign running = release_sync[1];

  assign next_count = (count == LAST) ? 10'd0 : count + 10'd1;

  // LINE COUNTER AND PHASES
  always_ff @(posedge clk or negedge running) begin
    if (!running) begin
      count <= LAST;
      {rst, samp, pre, rd_b, wr_r, wr_s, rd_r, rd_s, rd, ph1e, ph1, ph2, hold, hold_e} <= '0;
      line_start <= 1'b0;
    end else begin
      count <= next_count;
      {rst, samp, pre, rd_b, wr_r, wr_s, rd_r, rd_s, rd, ph1e, ph1, ph2, hold, hold_e} <= phases(next_count);
      line_start <= next_count < 10'd2;
    end
  end

  // GAIN CODE
  // A code belongs to the line whose exposure starts with it: it is captured as
  // that line's rst begins and applied in the ph1 of the next line, where that
  // line is converted. The bank groups move only while ph1 holds the OTA in reset
  // and the transfer follower drives the bank line, so no held charge is disturbed.
  always_ff @(posedge clk or negedge running) begin
    if (!running) begin
      gain_exposed <= 2'd0;
      gain_converted <= 2'd0;
      gain <= 4'b0001;
    end else begin
      if (next_count == 0) begin
        gain_exposed <= gain_code;
        gain_converted <= gain_exposed;
      end
      if (next_count == GAIN_LOAD) gain <= thermometer(gain_converted);
    end
  end

  // COLUMN SCAN
  // The result held in a line is read from 13.9 us of that line to 0.3 us of the
  // next, four clocks a column: one with ro_read low while the output driver is
  // reset, then three reading, the last with ro_valid. The first line after reset
  // holds no valid result, so the first scan reads the second line's hold.
  assign scan_next = (next_count == SCAN_FIRST) ? exposed
                   : (next_count == SCAN_END) ? 1'b0 : scanning;

  always_ff @(posedge clk or negedge running) begin
    if (!running) begin
      exposed <= 1'b0;
      scanning <= 1'b0;
      ro_read <= 1'b0;
      ro_valid <= 1'b0;
      token_step <= 1'b0;
      token_enter <= 1'b0;
    end else begin
      if (next_count == LAST) exposed <= 1'b1;
      scanning <= scan_next;
      ro_read <= scan_next && next_count[1:0] != 2'd0;
      ro_valid <= scan_next && next_count[1:0] == 2'd3;
      token_step <= (scan_next && next_count[1:0] == 2'd0) || (scanning && next_count == SCAN_END);
      token_enter <= scan_next && next_count == SCAN_FIRST;
    end
  end

  // COLUMN TOKEN
  // The token moves in the middle of each reset clock, 12.5 ns from either edge of
  // ro_read, so a column never joins the read loop while the driver is reset or
  // still holds the column before it. It leaves sel[63] in the middle of the first
  // clock after the scan. The half-cycle paths into and out of these registers are
  // constrained in the flow.
  always_ff @(negedge clk or negedge running) begin
    if (!running) sel <= '0;
    else if (token_step) sel <= {sel[62:0], token_enter};
  end

endmodule
