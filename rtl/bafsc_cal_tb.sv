// bafsc_cal self-checking testbench

`timescale 1ns / 1ps

module bafsc_cal_tb;

  localparam real HALF_PERIOD       = 125.0;
  localparam int  RANDOM_CASES      = 3000;
  localparam int  MASTER_SEED       = 7321;
  localparam int  MAX_EDGES         = 100;
  localparam int  SEARCH_EDGES      = 22;
  localparam int  BLEED_DELAY       = 2;
  localparam int  MAX_FAILURE_LINES = 60;
  localparam int  LOG_SIZE          = 2 * MAX_EDGES + 4;
  localparam real DAC_SETTLE        = 200.0;

  `include "bafsc_cal_harness.svh"

  // Comparator settings of the running case
  real trip;
  real sigma;
  int  noise_seed;
  int  forced_bit;
  int  forced_pos;
  int  rail_above;
  int  rail_mode;

  // Comparator model state
  logic [4:0] trim_before;
  logic [4:0] trim_seen;
  realtime    trim_change_time;
  int  rise_count;
  bit  cal_seen;
  int  cal_seen_edge;
  int  rail_edges;
  bit  below_log [0:LOG_SIZE-1];

  // Totals
  int  checks;
  int  failures;
  int  failure_lines;
  int  random_cases;
  int  boundary_cases;
  int  forced_cases;
  int  near_threshold_cases;
  int  neighbour_codes;
  string case_label;

  // Decide on the code before the edge, as the latch does
  // The rising edge reads trim before the logic updates it, because the logic's
  // nonblocking assignments land after this block has run.
  task automatic decide(input bit rising);
    logic [4:0] code;
    int  half_edge;
    int  forced_edge;
    bit  below;
    real noise;
    int  delay_ns;

    half_edge = rising ? 2 * rise_count : 2 * rise_count + 1;
    if (cal) begin
      if (!cal_seen) begin
        cal_seen      = 1'b1;
        cal_seen_edge = rise_count;
      end
      code = $realtime - trim_change_time < DAC_SETTLE ? trim_before : trim;
      noise = 0.0;
      if (sigma > 0.0)
        noise = sigma * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
      below = code < trip + noise;

      // Each bit takes four clocks, and its vote counts the falling-edge decisions after the first three
      if (forced_bit >= 0) begin
        forced_edge = 2 * (cal_seen_edge + 3 + 4 * (4 - forced_bit) + forced_pos) + 1;
        if (half_edge == forced_edge)
          below = !(code < trip);
      end
    end else if (cal_seen) begin
      case (rail_mode)
        0:       below = rail_edges >= rail_above;
        1:       below = rail_edges >= rail_above && rising;
        default: below = rail_edges >= rail_above && !rising;
      endcase
      rail_edges++;
    end else begin
      below = $random(noise_seed) & 1;
    end

    if (half_edge < LOG_SIZE)
      below_log[half_edge] = below;
    delay_ns = $dist_uniform(noise_seed, 10, 20);
    dec <= #(delay_ns) below;
  endtask

  // Follow the trim DAC, which settles within one clock
  // A decision taken less than DAC_SETTLE after a trim change still sees the code
  // before it. The search skips the first clock of each bit for this reason.
  always @(trim) begin
    trim_before      = trim_seen;
    trim_seen        = trim;
    trim_change_time = $realtime;
  end

  always @(posedge clk)
    if (rst_n) begin
      rise_count++;
      decide(1'b1);
    end

  always @(negedge clk)
    if (rst_n)
      decide(1'b0);

  // Count one check, and report it when it fails
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      failure_lines++;
      if (failure_lines <= MAX_FAILURE_LINES)
        $display("FAIL %s: %s", case_label, what);
      else if (failure_lines == MAX_FAILURE_LINES + 1)
        $display("further failure lines are left out");
    end
  endtask

  function automatic int ideal_code(input real p);
    int code;
    code = $rtoi(p);
    if (real'(code) < p)
      code++;
    code--;
    if (code < 0)
      code = 0;
    if (code > 31)
      code = 31;
    return code;
  endfunction

  // Find the threshold within three sigma that the noise-free search meets
  function automatic int near_threshold(input real p, input real spread);
    int  code;
    int  trial;
    real distance;
    near_threshold = -1;
    code = 0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      trial = code | (1 << bit_index);
      distance = p - trial;
      if (distance < 0.0)
        distance = -distance;
      if (distance <= 3.0 * spread)
        near_threshold = trial;
      if (trial < p)
        code = trial;
    end
  endfunction

  function automatic int first_below(input int from_edge, input int to_edge);
    first_below = -1;
    for (int h = to_edge; h >= from_edge; h--)
      if (h >= 0 && h < LOG_SIZE && below_log[h])
        first_below = h;
  endfunction

  // Run one calibration from reset to PGOOD and check it
  task automatic run_case(input real trip_in, input real sigma_in, input int seed_in,
                          input int forced_bit_in, input int forced_pos_in,
                          input int rail_above_in, input int rail_mode_in,
                          input int code_low, input int code_high, output int code_out);
    logic       cal_q, bleed_q, cal_done_q, pgood_q;
    int         cal_rise, cal_fall, bleed_rise, pgood_rise;
    int         below_edge, expected_pgood;
    logic [4:0] final_code;
    bit         unknown_seen, trim_moved, order_broken;
    bit         done;
    string      expected_codes;

    // Hold reset and load the comparator
    @(negedge clk);
    #20;
    rst_n         = 1'b0;
    dec           = 1'b0;
    trip          = trip_in;
    sigma         = sigma_in;
    noise_seed    = seed_in;
    forced_bit    = forced_bit_in;
    forced_pos    = forced_pos_in;
    rail_above    = rail_above_in;
    rail_mode     = rail_mode_in;
    rise_count    = 0;
    cal_seen      = 1'b0;
    cal_seen_edge = -1;
    rail_edges    = 0;
    for (int h = 0; h < LOG_SIZE; h++)
      below_log[h] = 1'b0;
    repeat (2) @(negedge clk);
    #60;
    check({cal, trim, bleed, cal_done, pgood} === 9'b0_10000_0_0_0, "outputs at their reset values");
    rst_n = 1'b1;

    cal_q        = 1'b0;
    bleed_q      = 1'b0;
    cal_done_q   = 1'b0;
    pgood_q      = 1'b0;
    cal_rise     = -1;
    cal_fall     = -1;
    bleed_rise   = -1;
    pgood_rise   = -1;
    final_code   = 5'bx;
    unknown_seen = 1'b0;
    trim_moved   = 1'b0;
    order_broken = 1'b0;
    done         = 1'b0;

    // Follow the outputs edge by edge
    for (int n = 1; n <= MAX_EDGES && !done; n++) begin
      @(posedge clk);
      #2;

      if (^{cal, trim, bleed, cal_done, pgood} === 1'bx && !unknown_seen) begin
        unknown_seen = 1'b1;
        check(1'b0, $sformatf("unknown output at edge %0d", n));
      end

      if (cal === 1'b1 && cal_q === 1'b0) begin
        if (cal_rise >= 0)
          check(1'b0, $sformatf("cal rose again at edge %0d", n));
        else
          cal_rise = n;
      end

      if (cal === 1'b0 && cal_q === 1'b1) begin
        cal_fall   = n;
        final_code = trim;
        check(cal_done === 1'b1 && cal_done_q === 1'b0,
              $sformatf("cal_done rises with the fall of cal at edge %0d", n));
      end else if (cal_done === 1'b1 && cal_done_q === 1'b0) begin
        check(1'b0, $sformatf("cal_done rose at edge %0d while cal did not fall", n));
      end

      if (bleed === 1'b1 && bleed_q === 1'b0) begin
        if (bleed_rise >= 0)
          check(1'b0, $sformatf("bleed rose again at edge %0d", n));
        else
          bleed_rise = n;
      end

      if (bleed === 1'b0 && bleed_q === 1'b1)
        check(pgood === 1'b1 && pgood_q === 1'b0,
              $sformatf("bleed falls only as pgood rises, fell at edge %0d", n));

      if (pgood === 1'b1 && pgood_q === 1'b0) begin
        pgood_rise = n;
        check(bleed_rise >= 0 && bleed_q === 1'b1 && bleed === 1'b0,
              $sformatf("pgood rises at the end of the bleed, rose at edge %0d", n));
      end

      if (!order_broken && ((cal === 1'b1 && (cal_done !== 1'b0 || bleed !== 1'b0 || pgood !== 1'b0)) ||
                            (pgood === 1'b1 && cal_done !== 1'b1) ||
                            (cal_done_q === 1'b1 && cal_done !== 1'b1) ||
                            (pgood_q === 1'b1 && pgood !== 1'b1) ||
                            (cal_fall >= 0 && cal !== 1'b0))) begin
        order_broken = 1'b1;
        check(1'b0, $sformatf("output order broken at edge %0d: cal %b cal_done %b bleed %b pgood %b",
                              n, cal, cal_done, bleed, pgood));
      end

      if (cal_fall >= 0 && trim !== final_code && !trim_moved) begin
        trim_moved = 1'b1;
        check(1'b0, $sformatf("trim moved from %05b to %05b at edge %0d after cal fell",
                              final_code, trim, n));
      end

      cal_q      = cal;
      bleed_q    = bleed;
      cal_done_q = cal_done;
      pgood_q    = pgood;
      done       = pgood_rise >= 0 && n >= pgood_rise + 3;
    end

    // Judge the sequence
    check(cal_rise == 1, $sformatf("cal rises at the first clock after reset, rose at edge %0d", cal_rise));
    check(cal_rise >= 0 && cal_fall - cal_rise == SEARCH_EDGES,
          $sformatf("cal high for %0d clocks, was high from edge %0d to %0d",
                    SEARCH_EDGES, cal_rise, cal_fall));
    check(cal_fall >= 0 && bleed_rise == cal_fall + BLEED_DELAY,
          $sformatf("bleed rises %0d clocks after cal falls, cal fell at edge %0d, bleed rose at %0d",
                    BLEED_DELAY, cal_fall, bleed_rise));

    // The rising edge at n reads the decisions of half edges 2n-2 and 2n-1
    below_edge = bleed_rise >= 0 ? first_below(2 * bleed_rise, LOG_SIZE - 1) : -1;
    expected_pgood = below_edge >= 0 ? below_edge / 2 + 1 : -1;
    check(expected_pgood >= 0 && pgood_rise == expected_pgood,
          $sformatf("pgood rises on the first below after bleed, expected edge %0d, rose at %0d",
                    expected_pgood, pgood_rise));

    if (code_high != code_low)
      expected_codes = $sformatf("%0d or %0d", code_low, code_high);
    else
      expected_codes = $sformatf("%0d", code_low);
    check(final_code >= code_low && final_code <= code_high,
          $sformatf("final code %0d (%05b), expected %s", final_code, final_code, expected_codes));
    code_out = final_code;
  endtask

  // Draw one random case from its own seed and run it
  task automatic run_random_case(input int case_seed);
    int  seed;
    real p;
    real spread;
    int  above_edges;
    int  mode;
    int  ideal;
    int  threshold;
    int  code_low, code_high;
    int  code;

    seed        = case_seed;
    p           = $dist_uniform(seed, -500, 32000) / 1000.0;
    spread      = $dist_uniform(seed, 20, 150) / 1000.0;
    above_edges = $dist_uniform(seed, 0, 30);
    mode        = $dist_uniform(seed, 0, 2);
    ideal       = ideal_code(p);
    threshold   = near_threshold(p, spread);
    code_low    = ideal;
    code_high   = ideal;
    if (threshold >= 0) begin
      code_low  = threshold - 1;
      code_high = threshold;
      near_threshold_cases++;
    end

    case_label = $sformatf("random case %0d, seed %0d, p %.3f, sigma %.3f, rail above for %0d edges, mode %0d",
                           random_cases, case_seed, p, spread, above_edges, mode);
    run_case(p, spread, seed, -1, 0, above_edges, mode, code_low, code_high, code);
    if (threshold >= 0 && code != ideal)
      neighbour_codes++;
    random_cases++;
  endtask

  int seed_arg;
  int master;
  int case_seed;
  real p;
  int code;

  initial begin
    checks               = 0;
    failures             = 0;
    failure_lines        = 0;
    random_cases         = 0;
    boundary_cases       = 0;
    forced_cases         = 0;
    near_threshold_cases = 0;
    neighbour_codes      = 0;

    // Rerun one random case from its seed
    if ($value$plusargs("seed=%d", seed_arg)) begin
      $display("one random case from seed %0d", seed_arg);
      run_random_case(seed_arg);
    end else begin

      // Sweep each boundary without noise
      $display("boundary sweep: p at 0.05 step either side of thresholds 1 to 31");
      for (int k = 1; k <= 31; k++) begin
        p = k + 0.05;
        case_label = $sformatf("boundary case, seed %0d, p %.3f, sigma 0.000", 1000 + k, p);
        run_case(p, 0.0, 1000 + k, -1, 0, k % 7, k % 3, k, k, code);
        p = k - 0.05;
        case_label = $sformatf("boundary case, seed %0d, p %.3f, sigma 0.000", 2000 + k, p);
        run_case(p, 0.0, 2000 + k, -1, 0, (k + 3) % 7, (k + 1) % 3, k - 1, k - 1, code);
        boundary_cases += 2;
      end
      $display("boundary sweep: range ends");
      begin
        real ends [0:4];
        ends = '{-3.0, -0.5, 0.05, 31.5, 35.0};
        for (int i = 0; i < 5; i++) begin
          case_label = $sformatf("range end case, seed %0d, p %.3f, sigma 0.000", 3000 + i, ends[i]);
          run_case(ends[i], 0.0, 3000 + i, -1, 0, 4 * i, i % 3, ideal_code(ends[i]), ideal_code(ends[i]), code);
          boundary_cases++;
        end
      end
      $display("boundary sweep: %0d cases run, %0d failures so far", boundary_cases, failures);

      // Force one wrong counted decision in each bit and position
      $display("forced decisions: one wrong decision of three in each bit");
      begin
        int codes [0:7];
        codes = '{0, 5, 10, 15, 16, 21, 26, 31};
        for (int c = 0; c < 8; c++)
          for (int b = 4; b >= 0; b--)
            for (int pos = 0; pos < 3; pos++) begin
              p = codes[c] + 0.5;
              case_label = $sformatf("forced case, bit %0d, decision %0d, seed %0d, p %.3f, sigma 0.000",
                                     b, pos, 4000 + forced_cases, p);
              run_case(p, 0.0, 4000 + forced_cases, b, pos, (c + b + pos) % 9, pos, codes[c], codes[c], code);
              forced_cases++;
            end
      end
      $display("forced decisions: %0d cases run, %0d failures so far", forced_cases, failures);

      // Run random trip points and noise
      $display("random cases: %0d from master seed %0d", RANDOM_CASES, MASTER_SEED);
      master = MASTER_SEED;
      for (int i = 0; i < RANDOM_CASES; i++) begin
        case_seed = $random(master) & 32'h7fff_ffff;
        run_random_case(case_seed);
        if ((i + 1) % 500 == 0)
          $display("random cases: %0d of %0d run, %0d failures so far", i + 1, RANDOM_CASES, failures);
      end
    end

    // Report the figures
    $display("cases = %0d", boundary_cases + forced_cases + random_cases);
    $display("boundary_cases = %0d", boundary_cases);
    $display("forced_cases = %0d", forced_cases);
    $display("random_cases = %0d", random_cases);
    $display("near_threshold_cases = %0d", near_threshold_cases);
    $display("neighbour_codes = %0d", neighbour_codes);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
