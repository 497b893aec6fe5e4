// Self-checking testbench of the line sequencer against a reference model of the line timing.
`timescale 1ns / 1ps

module sequencer_check;

  localparam int TICK_NS = 25;
  localparam int TICK_PS = 1000 * TICK_NS;
  localparam int LINE_TICKS = 800;
  localparam int GAIN_TICK = 2200 / TICK_NS;  // gain groups move at 2.2 us, inside ph1
  localparam int PH1_LAST_TICK = 3950 / TICK_NS - 1;
  localparam int GAP_CLOCKS = 50 / TICK_NS;   // low time between phases of a pair
  localparam int RELEASE_CLOCKS = 2;          // rising edges between the release of rst_n and tick 0
  localparam int RESET_CLOCKS = 6;
  localparam int REPORT_LIMIT = 20;           // mismatch messages printed

  // Phase vector order, also used for messages
  localparam int RST = 0, SAMP = 1, PRE = 2, RD_B = 3, WR_R = 4, WR_S = 5;
  localparam int RD_R = 6, RD_S = 7, RD = 8, PH1E = 9, PH1 = 10, PH2 = 11;
  localparam int PHASES = 12;

  // Column scan in ps from the start of the line whose hold it reads
  localparam int LINE_PS = 20_000_000;
  localparam int SCAN_START_PS = 13_900_000;
  localparam int COLUMNS = 64;
  localparam int SAMPLE_PS = 100_000;         // four clocks a column
  localparam int DRIVER_RESET_PS = 25_000;    // first clock of a column, ro_read low
  localparam int VALID_PS = 75_000;           // ro_valid over the last clock of a column
  localparam int TOKEN_DELAY_PS = 12_500;     // token moves in the middle of the reset clock

  // Gain codes, one a line, in five runs separated by resets. Single-line changes in
  // both directions come first. Each of the first four runs ends in a line cut short
  // by a reset: at tick 0 inside the tail of a scan, inside ph1, in the middle of the
  // line, then inside a scan. The code that the cut line holds, the code of the line
  // before it and the code driven through the reset all differ from the first code
  // after the reset.
  localparam int LINES_FIRST = 16;
  localparam int LINES_BETWEEN = 3;
  localparam int LINES_LAST = 5;
  localparam int LINES = LINES_FIRST + 3 * LINES_BETWEEN + LINES_LAST + 4;
  logic [1:0] codes_first [LINES_FIRST];
  logic [1:0] codes_second [LINES_BETWEEN];
  logic [1:0] codes_third [LINES_BETWEEN];
  logic [1:0] codes_fourth [LINES_BETWEEN];
  logic [1:0] codes_last [LINES_LAST];

  initial begin
    codes_first = '{2'd3, 2'd3, 2'd0, 2'd3, 2'd3, 2'd0, 2'd0, 2'd3, 2'd0, 2'd0, 2'd1, 2'd2, 2'd1, 2'd3, 2'd2, 2'd0};
    codes_second = '{2'd2, 2'd0, 2'd3};
    codes_third = '{2'd2, 2'd3, 2'd1};
    codes_fourth = '{2'd3, 2'd1, 2'd0};
    codes_last = '{2'd3, 2'd0, 2'd2, 2'd1, 2'd3};
  end

  `include "sequencer_dut.svh"

  initial gain_code = 2'd1;

  int failures = 0;
  int reported = 0;

  task automatic fail(input string message);
    failures++;
    if (reported < REPORT_LIMIT) $display("mismatch at %t: %s", $realtime, message);
    reported++;
  endtask

  // REFERENCE TIMING
  // Windows in ns from the line timing table of the architecture. A phase is high
  // for the whole clock that starts inside its window.
  function automatic bit in_window(input int tick, input int from_ns, input int to_ns);
    return tick * TICK_NS >= from_ns && tick * TICK_NS < to_ns;
  endfunction

  function automatic logic [PHASES-1:0] reference_phases(input int tick);
    logic [PHASES-1:0] high;
    high[RST]  = in_window(tick, 0, 1000);
    high[SAMP] = in_window(tick, 1100, 1950) || in_window(tick, 15100, 15950);
    high[PRE]  = in_window(tick, 2050, 2100) || in_window(tick, 4050, 4100)
              || in_window(tick, 14050, 14250) || in_window(tick, 16100, 16150);
    high[RD_B] = in_window(tick, 14300, 15000) || in_window(tick, 16200, 17000);
    high[WR_R] = in_window(tick, 14300, 14950);
    high[WR_S] = in_window(tick, 16200, 16950);
    high[RD_R] = in_window(tick, 2150, 4000);
    high[RD_S] = in_window(tick, 4150, 14000);
    high[RD]   = in_window(tick, 2150, 3950) || in_window(tick, 4150, 13950);
    high[PH1E] = in_window(tick, 2150, 3900);
    high[PH1]  = in_window(tick, 2150, 3950);
    high[PH2]  = in_window(tick, 4050, 20000) || in_window(tick, 0, 2100);
    return high;
  endfunction

  // hold, hold_e and line_start, in that order
  function automatic logic [2:0] reference_markers(input int tick);
    return {in_window(tick, 4150, 13850), in_window(tick, 4150, 13800), in_window(tick, 0, 50)};
  endfunction

  // ro_read, ro_valid and sel at a time in ps into the given line. The scan that
  // reads a line's hold runs on into the next line. The first line after reset
  // holds no valid result, so its scan does not run.
  function automatic logic [COLUMNS+1:0] reference_scan(input int line, input int time_ps);
    int scan_line, position, token;
    logic [COLUMNS-1:0] token_at;
    logic reading, valid;
    if (time_ps >= SCAN_START_PS) begin
      scan_line = line;
      position = time_ps - SCAN_START_PS;
    end else begin
      scan_line = line - 1;
      position = time_ps + LINE_PS - SCAN_START_PS;
    end
    reading = 1'b0;
    valid = 1'b0;
    token_at = '0;
    if (scan_line >= 1) begin
      if (position < COLUMNS * SAMPLE_PS) begin
        reading = position % SAMPLE_PS >= DRIVER_RESET_PS;
        valid = position % SAMPLE_PS >= VALID_PS;
      end
      token = position - TOKEN_DELAY_PS;
      if (token >= 0 && token < COLUMNS * SAMPLE_PS) token_at[token / SAMPLE_PS] = 1'b1;
    end
    return {reading, valid, token_at};
  endfunction

  // Unit groups of 1, 1, 2 and 4 Cu
  function automatic logic [3:0] groups(input logic [1:0] code);
    case (code)
      2'd0: return 4'b0001;
      2'd1: return 4'b0011;
      2'd2: return 4'b0111;
      default: return 4'b1111;
    endcase
  endfunction

  function automatic string phase_name(input int index);
    case (index)
      RST: return "rst";
      SAMP: return "samp";
      PRE: return "pre";
      RD_B: return "rd_b";
      WR_R: return "wr_r";
      WR_S: return "wr_s";
      RD_R: return "rd_r";
      RD_S: return "rd_s";
      RD: return "rd";
      PH1E: return "ph1e";
      PH1: return "ph1";
      default: return "ph2";
    endcase
  endfunction

  // REFERENCE MODEL
  // Advanced on the rising edge from rst_n and gain_code, which only change on the
  // falling edge. rst_n low clears the model at once. After its release the model
  // waits RELEASE_CLOCKS rising edges, and the next one starts a line at tick 0.
  int tick = -1;                         // -1 while in reset
  int line = -1;                         // lines since the last reset
  int release_wait = 0;                  // rising edges seen since the release
  logic [1:0] code_now, code_before;     // captured at tick 0 of this and of the previous line
  logic [3:0] expected_gain = 4'b0001;
  bit model_started = 0;

  task automatic clear_model();
    tick = -1;
    line = -1;
    release_wait = 0;
    expected_gain <= 4'b0001;
  endtask

  always @(negedge rst_n) clear_model();

  always @(posedge clk) begin
    model_started <= 1;
    if (!rst_n) begin
      clear_model();
    end else if (release_wait < RELEASE_CLOCKS) begin
      release_wait++;
    end else begin
      if (tick < 0 || tick == LINE_TICKS - 1) begin
        tick = 0;
        line++;
        code_before = code_now;
        code_now = gain_code;
      end else begin
        tick++;
      end
      // The first line after reset converts nothing and keeps the reset gain.
      if (tick == GAIN_TICK && line > 0) expected_gain <= groups(code_before);
    end
  end

  // COMPARISON AT EVERY HALF CLOCK
  // Outputs are compared a quarter clock after each edge, so an output that moves on
  // the wrong edge is caught as well as one on the wrong clock.
  logic [PHASES-1:0] observed, previous;
  logic [PHASES-1:0] recent;             // phases high on any of the last GAP_CLOCKS clocks
  logic [PHASES-1:0] history [GAP_CLOCKS];
  logic [3:0] previous_gain;
  logic previous_ro_read;
  bit have_previous = 0;

  assign observed = {ph2, ph1, ph1e, rd, rd_s, rd_r, wr_s, wr_r, rd_b, pre, samp, rst};

  task automatic compare_outputs(input int quarter_ps);
    logic [PHASES-1:0] expected_phases;
    logic [2:0] expected_markers;
    logic [COLUMNS+1:0] expected_scan;
    int time_ps;
    if (tick < 0) begin
      expected_phases = '0;
      expected_markers = '0;
      expected_scan = '0;
    end else begin
      time_ps = tick * TICK_PS + quarter_ps;
      expected_phases = reference_phases(tick);
      expected_markers = reference_markers(tick);
      expected_scan = reference_scan(line, time_ps);
    end

    for (int index = 0; index < PHASES; index++)
      if (observed[index] !== expected_phases[index])
        fail($sformatf("%s is %b, expected %b (tick %0d of line %0d)", phase_name(index),
                       observed[index], expected_phases[index], tick, line));
    if (gain !== expected_gain)
      fail($sformatf("gain is %b, expected %b (tick %0d of line %0d)", gain, expected_gain, tick, line));
    if ({hold, hold_e, line_start} !== expected_markers)
      fail($sformatf("hold, hold_e and line_start are %b, expected %b (tick %0d of line %0d)",
                     {hold, hold_e, line_start}, expected_markers, tick, line));
    if ({ro_read, ro_valid} !== expected_scan[COLUMNS+1:COLUMNS])
      fail($sformatf("ro_read and ro_valid are %b, expected %b (tick %0d of line %0d)",
                     {ro_read, ro_valid}, expected_scan[COLUMNS+1:COLUMNS], tick, line));
    if (sel !== expected_scan[COLUMNS-1:0])
      fail($sformatf("sel is %h, expected %h (tick %0d of line %0d)",
                     sel, expected_scan[COLUMNS-1:0], tick, line));
  endtask

  // ASYNCHRONOUS RESET
  // A fifth of a clock after rst_n falls, well before the next rising edge, every
  // output must be at its reset level.
  always @(negedge rst_n) begin
    if (model_started) begin
      #(TICK_NS / 5.0);
      if (observed !== '0 || gain !== 4'b0001 || line_start !== 1'b0
          || {hold, hold_e, ro_read, ro_valid} !== '0 || sel !== '0)
        fail($sformatf("phases %b, gain %b, line_start %b, hold, hold_e, ro_read, ro_valid %b, sel %h before any clock edge in reset",
                       observed, gain, line_start, {hold, hold_e, ro_read, ro_valid}, sel));
    end
  end

  // D_COSIM WRAPPER
  // The channel benches run the sequencer through its one-vector wrapper. Its bit
  // order comes from their netlist, and the wrapper must match the named ports.
  // The wrapper makes its own clock, whose edges come 2.5 ns before this bench's:
  // both take each input change on the same count of rising edges, and both have
  // settled at the quarter-clock comparisons.
  logic clk_run = 1'b1;
  logic [3:0] wrapper_in;
  logic [84:0] wrapper_out, wrapper_expected;

  sequencer_cosim wrapper (.in(wrapper_in), .sel_upper(wrapper_out[84:53]), .sel_lower(wrapper_out[52:21]),
                           .out(wrapper_out[20:0]));

  `include "sequencer_vectors.svh"

  task automatic compare_wrapper();
    if (wrapper_out !== wrapper_expected)
      fail($sformatf("wrapper vector %h, named ports give %h", wrapper_out, wrapper_expected));
  endtask

  // PHASE PAIRS
  // Pairs that must never be high together and must leave at least 50 ns low between
  // the fall of one and the rise of the other. check_pairs() comes from the
  // datasheet's table of phases that must not overlap.
  bit pair_checked [PHASES][PHASES];

  task automatic check_gap(input int first, input int second);
    pair_checked[first][second] = 1;
    if ((observed[first] && observed[second]) || (recent[first] && observed[second])
        || (observed[first] && recent[second]))
      fail($sformatf("less than %0d ns between %s and %s", GAP_CLOCKS * TICK_NS,
                     phase_name(first), phase_name(second)));
  endtask

  `include "sequencer_pairs.svh"

  function automatic int pairs_checked();
    int count = 0;
    for (int first = 0; first < PHASES; first++)
      for (int second = 0; second < PHASES; second++)
        if (pair_checked[first][second]) count++;
    return count;
  endfunction

  // SAMPLING EDGES DURING A SCAN
  // Where a channel sampling switch opens while the token is out, the clocks on both
  // sides of its edge must be reads, so the edge never meets the driver's reset or a
  // token move.
  task automatic check_sampling_edges();
    if (sel !== '0
        && ((previous[SAMP] && !observed[SAMP]) || (previous[WR_R] && !observed[WR_R])
            || (previous[WR_S] && !observed[WR_S]))
        && !(previous_ro_read && ro_read))
      fail($sformatf("a sampling edge at ro_read %b then %b during the scan", previous_ro_read, ro_read));
  endtask

  // GAIN PER LINE
  // Taken from the codes as driven, apart from the model. The gain held when ph1
  // falls is the code set as the previous line's rst began, and the groups move only
  // while ph1 is high, outside of reset. A ph1 cut short by a reset converts nothing.
  logic [1:0] driven_code [LINES];
  int driven_line = -1;         // index into driven_code of the line now running
  int first_after_reset = 0;    // index of the first line after the last reset
  int conversions = 0;
  bit reset_edge = 0;           // rst_n was low at the last rising edge

  always @(posedge clk) reset_edge <= !rst_n;

  task automatic check_gain();
    if (previous[PH1] && !observed[PH1] && rst_n && !reset_edge) begin
      conversions++;
      if (driven_line == first_after_reset) begin
        if (previous_gain !== 4'b0001)
          fail($sformatf("first line after reset converts at %b, expected the reset gain 0001",
                         previous_gain));
      end else if (previous_gain !== groups(driven_code[driven_line - 1])) begin
        fail($sformatf("line %0d converted at %b, but its exposure began with code %0d",
                       driven_line - 1, previous_gain, driven_code[driven_line - 1]));
      end
    end
    if (rst_n && !reset_edge && gain !== previous_gain && !(previous[PH1] && observed[PH1]))
      fail($sformatf("gain moved from %b to %b outside ph1", previous_gain, gain));
  endtask

  // CHECKS IN EACH HALF CLOCK
  // The per-clock checks run after the falling edge in one process, so each sees
  // the previous clock's outputs before they move on.
  always @(posedge clk) begin
    #(TICK_NS / 4.0);
    if (model_started) begin
      compare_outputs(TICK_PS / 4);
      compare_wrapper();
    end
  end

  always @(negedge clk) begin
    #(TICK_NS / 4.0);
    if (model_started) begin
      compare_outputs(3 * TICK_PS / 4);
      compare_wrapper();
    end
    recent = '0;
    for (int index = 0; index < GAP_CLOCKS; index++) recent |= history[index];
    if (have_previous) begin
      check_pairs();
      check_gain();
      check_sampling_edges();
    end
    for (int index = GAP_CLOCKS - 1; index > 0; index--) history[index] = history[index - 1];
    history[0] = observed;
    previous = observed;
    previous_gain = gain;
    previous_ro_read = ro_read;
    have_previous = 1;
  end

  // STIMULUS
  // Each code is set on the clock before its line's rst and replaced by a decoy on
  // the clock after, so only a capture exactly as rst begins converts the right code.
  // Through a reset and its release the input holds another code again.
  int expected_conversions = 0;

  task automatic run_line(input logic [1:0] code, input int clocks);
    driven_line++;
    driven_code[driven_line] = code;
    gain_code = code;
    @(negedge clk);
    gain_code = ~code;
    repeat (clocks - 1) @(negedge clk);
    if (clocks > PH1_LAST_TICK + 1) expected_conversions++;
  endtask

  // A line reset on the falling edge inside the given tick, the input then held at
  // reset_code until the first line after the release
  task automatic cut_line(input logic [1:0] code, input int last_tick, input logic [1:0] reset_code);
    run_line(code, last_tick + 1);
    rst_n = 1'b0;
    gain_code = reset_code;
    repeat (RESET_CLOCKS) @(negedge clk);
    first_after_reset = driven_line + 1;
    rst_n = 1'b1;
    repeat (RELEASE_CLOCKS) @(negedge clk);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    for (int index = 0; index < GAP_CLOCKS; index++) history[index] = '0;
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (RELEASE_CLOCKS) @(negedge clk);

    for (int index = 0; index < LINES_FIRST; index++) run_line(codes_first[index], LINE_TICKS);
    cut_line(2'd1, 0, 2'd3);

    for (int index = 0; index < LINES_BETWEEN; index++) run_line(codes_second[index], LINE_TICKS);
    cut_line(2'd1, 120, 2'd0);

    for (int index = 0; index < LINES_BETWEEN; index++) run_line(codes_third[index], LINE_TICKS);
    cut_line(2'd2, 300, 2'd0);

    for (int index = 0; index < LINES_BETWEEN; index++) run_line(codes_fourth[index], LINE_TICKS);
    cut_line(2'd2, 590, 2'd1);

    for (int index = 0; index < LINES_LAST; index++) run_line(codes_last[index], LINE_TICKS);

    if (conversions != expected_conversions)
      fail($sformatf("%0d conversions seen, expected %0d", conversions, expected_conversions));
    $display("phase pairs = %0d", pairs_checked());
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
