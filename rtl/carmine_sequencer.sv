// Line phase sequencer for one carmine-column channel, 20 MHz clock, 400 clocks a line.
`timescale 1ns / 1ps

module carmine_sequencer (
  input  logic       clk,
  input  logic       rst_n,      // active low, asserted asynchronously
  input  logic [1:0] gain_code,  // 0, 1, 2, 3 for gain 1, 2, 4, 8
  output logic       rst,
  output logic       samp,
  output logic       pre,
  output logic       rd_b,
  output logic       wr_r,
  output logic       wr_s,
  output logic       rd_r,
  output logic       rd_s,
  output logic       rd,
  output logic       ph1e,
  output logic       ph1,
  output logic       ph2,
  output logic [3:0] gain,       // unit groups of 1, 1, 2 and 4 Cu
  output logic       line_start
);

  localparam logic [8:0] LAST = 9'd399;       // 400 clocks a line
  localparam logic [8:0] GAIN_LOAD = 9'd44;   // one clock inside ph1

  logic [1:0] release_sync;   // rst_n release, two flops
  logic       running;
  logic [8:0] count;
  logic [8:0] next_count;
  logic [1:0] gain_exposed;   // code of the line now integrating
  logic [1:0] gain_converted; // code of the line that the next ph1 converts

  // PHASE TABLE
  // Each phase is decoded from the count of the next clock and registered, so the
  // outputs are glitch free and a phase is high exactly on the clocks listed.
  function automatic logic [11:0] phases(input logic [8:0] tick);
    logic in_rst, in_samp, in_pre, in_rd_b, in_wr_r, in_wr_s;
    logic in_rd_r, in_rd_s, in_rd, in_ph1e, in_ph1, in_ph2;
    in_rst  = tick < 20;
    in_samp = (tick >= 22 && tick < 40) || (tick >= 302 && tick < 320);
    // pre is four clocks before the reset copy, because the transfer follower arrives
    // there from the previous line's signal and must settle before xin floats. After
    // an over-range line it slews up from below 0.7 V, which takes about 110 ns at slow.
    in_pre  = tick == 41 || tick == 81 || (tick >= 281 && tick < 285) || tick == 322;
    in_rd_b = (tick >= 286 && tick < 300) || (tick >= 324 && tick < 340);
    in_wr_r = tick >= 286 && tick < 299;
    in_wr_s = tick >= 324 && tick < 339;
    in_rd_r = tick >= 43 && tick < 80;
    in_rd_s = tick >= 83 && tick < 280;
    in_rd   = (tick >= 43 && tick < 79) || (tick >= 83 && tick < 279);
    in_ph1e = tick >= 43 && tick < 78;
    in_ph1  = tick >= 43 && tick < 79;
    in_ph2  = tick >= 81 || tick < 42;
    return {in_rst, in_samp, in_pre, in_rd_b, in_wr_r, in_wr_s,
            in_rd_r, in_rd_s, in_rd, in_ph1e, in_ph1, in_ph2};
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

  assign next_count = (count == LAST) ? 9'd0 : count + 9'd1;

  // LINE COUNTER AND PHASES
  always_ff @(posedge clk or negedge running) begin
    if (!running) begin
      count <= LAST;
      {rst, samp, pre, rd_b, wr_r, wr_s, rd_r, rd_s, rd, ph1e, ph1, ph2} <= '0;
      line_start <= 1'b0;
    end else begin
      count <= next_count;
      {rst, samp, pre, rd_b, wr_r, wr_s, rd_r, rd_s, rd, ph1e, ph1, ph2} <= phases(next_count);
      line_start <= next_count == 0;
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

endmodule
