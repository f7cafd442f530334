// bafsc_cal reset test

`timescale 1ns / 1ps

module bafsc_cal_reset_tb;

  localparam real HALF_PERIOD    = 125.0;
  localparam int  PATTERNS       = 4;
  localparam int  LAST_CLOCK     = 44;
  localparam int  PHASES         = 4;
  localparam int  HELD_SAMPLES   = 4;
  localparam int  AFTER_RELEASE  = 4;
  localparam int  BRANCHES       = 16;
  localparam int  MAX_FAIL_LINES = 40;

  `include "bafsc_cal_harness.svh"

  // Decision pattern
  int pattern;
  int half_edge;
  int pattern_seed;

  // Patterns: all below, below on rising edges late, random, below on falling edges late
  // Half edge 0 is the first rising edge after release.
  function automatic bit pattern_below(input int which, input int h, input bit random_bit);
    case (which)
      0:       return 1'b1;
      1:       return h >= 60 && h % 2 == 0;
      2:       return random_bit;
      default: return h >= 70 && h % 2 == 1;
    endcase
  endfunction

  // Drive the decision after each edge, as the comparator does
  always @(posedge clk or negedge clk) begin
    dec <= #15 pattern_below(pattern, half_edge, $random(pattern_seed) & 1);
    half_edge++;
  end

  // Branch coverage
  bit    branch_hit [0:BRANCHES-1];
  string branch_name [0:BRANCHES-1];

  initial begin
    branch_name[0]  = "START";
    branch_name[1]  = "SETTLE wait";
    branch_name[2]  = "SETTLE to SEARCH";
    branch_name[3]  = "SEARCH skip";
    branch_name[4]  = "SEARCH vote below";
    branch_name[5]  = "SEARCH vote above";
    branch_name[6]  = "SEARCH keep on two votes";
    branch_name[7]  = "SEARCH keep on one vote and the third";
    branch_name[8]  = "SEARCH clear";
    branch_name[9]  = "SEARCH next bit";
    branch_name[10] = "SEARCH to DISCARD";
    branch_name[11] = "DISCARD wait";
    branch_name[12] = "DISCARD to BLEED";
    branch_name[13] = "BLEED hold";
    branch_name[14] = "BLEED end on dec_fall only";
    branch_name[15] = "BLEED end on dec";
  end

  // Read the state before the edge updates it
  string state_name;

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      state_name = dut.state.name();
      if (state_name == "START")
        branch_hit[0] = 1'b1;
      else if (state_name == "SETTLE")
        branch_hit[dut.count == 2'd1 ? 2 : 1] = 1'b1;
      else if (state_name == "SEARCH") begin
        if (dut.count == 2'd0)
          branch_hit[3] = 1'b1;
        else if (dut.count != 2'd3)
          branch_hit[dec ? 4 : 5] = 1'b1;
        else begin
          if (dut.votes == 2'd2)
            branch_hit[6] = 1'b1;
          else if (dut.majority)
            branch_hit[7] = 1'b1;
          else
            branch_hit[8] = 1'b1;
          branch_hit[dut.trial[0] ? 10 : 9] = 1'b1;
        end
      end else if (state_name == "DISCARD")
        branch_hit[dut.count == 2'd1 ? 12 : 11] = 1'b1;
      else if (state_name == "BLEED") begin
        if (dec)
          branch_hit[15] = 1'b1;
        else if (dut.dec_fall)
          branch_hit[14] = 1'b1;
        else
          branch_hit[13] = 1'b1;
      end
    end

  // Totals
  int    unknown_outputs;
  int    wrong_values;
  int    samples;
  int    resets;
  int    fail_lines;
  bit    state_hit [0:7];
  string state_label [0:7];
  string run_label;

  // Count unknown bits, and known values that differ from the expected ones
  task automatic sample(input logic [8:0] expected, input string when);
    logic [8:0] outputs;
    int         unknown;
    outputs = {cal, trim, bleed, cal_done, pgood};
    unknown = 0;
    for (int i = 0; i < 9; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown++;
    samples++;
    unknown_outputs += unknown;
    if (unknown == 0 && outputs !== expected)
      wrong_values++;
    if ((unknown > 0 || outputs !== expected) && fail_lines < MAX_FAIL_LINES) begin
      fail_lines++;
      $display("FAIL %s, %s: cal %b trim %b bleed %b cal_done %b pgood %b, expected %b %b %b %b %b",
               run_label, when, cal, trim, bleed, cal_done, pgood,
               expected[8], expected[7:3], expected[2], expected[1], expected[0]);
    end
  endtask

  localparam logic [8:0] RESET_VALUES = 9'b0_10000_0_0_0;
  localparam logic [8:0] CAL_VALUES   = 9'b1_10000_0_0_0;

  // Release reset in the low phase, and restart the pattern
  task automatic release_reset(input int which, input int seed);
    @(negedge clk);
    #60;
    pattern      = which;
    pattern_seed = seed;
    half_edge    = 0;
    rst_n        = 1'b1;
  endtask

  // Start a run from a plain reset
  task automatic start_run(input int which, input int seed);
    @(negedge clk);
    #20;
    rst_n = 1'b0;
    release_reset(which, seed);
  endtask

  // Assert reset, hold it for two clocks, release it and follow the restart
  task automatic reset_and_check(input int which, input int seed);
    int state_value;

    // Record the state, which is unknown only at power-up
    if (rst_n === 1'b1 && ^dut.state !== 1'bx) begin
      state_value              = dut.state;
      state_hit[state_value]   = 1'b1;
      state_label[state_value] = dut.state.name();
    end
    rst_n = 1'b0;
    resets++;
    #1;
    sample(RESET_VALUES, "1 ns into reset");
    for (int i = 0; i < HELD_SAMPLES; i++) begin
      @(clk);
      #2;
      sample(RESET_VALUES, $sformatf("edge %0d in reset", i + 1));
    end

    release_reset(which, seed);
    #1;
    sample(RESET_VALUES, "after release");
    for (int i = 1; i <= AFTER_RELEASE; i++) begin
      @(posedge clk);
      #2;
      sample(CAL_VALUES, $sformatf("clock %0d after release", i));
    end
  endtask

  string covered;
  int    states_covered;
  int    branches_covered;

  initial begin
    unknown_outputs = 0;
    wrong_values    = 0;
    samples         = 0;
    resets          = 0;
    fail_lines      = 0;
    pattern         = 2;
    pattern_seed    = 1;
    half_edge       = 0;

    // Reset from power-up, where every register is unknown
    $display("reset from power-up");
    run_label = "power-up";
    repeat (2) @(posedge clk);
    #30;
    reset_and_check(0, 1);

    // Assert reset after every clock count, at four phases of the clock
    for (int which = 0; which < PATTERNS; which++) begin
      for (int clocks = 0; clocks <= LAST_CLOCK; clocks++)
        for (int phase = 0; phase < PHASES; phase++) begin
          start_run(which, 17 + which);
          if (clocks == 0)
            #(1 + 15 * phase);
          else begin
            repeat (clocks) @(posedge clk);
            case (phase)
              0:       #1;
              1:       #60;
              2:       begin @(negedge clk); #1; end
              default: begin @(negedge clk); #60; end
            endcase
          end
          run_label = $sformatf("pattern %0d, clock %0d, phase %0d", which, clocks, phase);
          reset_and_check(which, 17 + which);
        end
      $display("pattern %0d: %0d resets, %0d unknown and %0d wrong values so far",
               which, resets, unknown_outputs, wrong_values);
    end

    // Report the coverage
    states_covered = 0;
    covered = "";
    for (int i = 0; i < 8; i++)
      if (state_hit[i]) begin
        states_covered++;
        covered = {covered, " ", state_label[i]};
      end
    $display("states at reset:%s (%0d of %0d)", covered, states_covered, dut.state.num());
    branches_covered = 0;
    for (int i = 0; i < BRANCHES; i++)
      if (branch_hit[i])
        branches_covered++;
      else
        $display("branch not reached: %s", branch_name[i]);
    $display("branches reached: %0d of %0d", branches_covered, BRANCHES);

    $display("resets = %0d", resets);
    $display("samples = %0d", samples);
    $display("states_covered = %0d", states_covered);
    $display("branches_covered = %0d", branches_covered);
    $display("wrong_values = %0d", wrong_values);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
