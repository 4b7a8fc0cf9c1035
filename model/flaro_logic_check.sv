module flaro_logic_check;
  timeunit 1s;
  timeprecision 1fs;

  import flaro_params::*;

  localparam real TARGET_HZ = 32768.0;
  localparam real CENTRED_HZ = 32768.0 * 1.008;
  localparam int RESET_EDGES = 2;
  localparam int RATIO_1K = 32;
  localparam int RATIO_1HZ = 32768;
  localparam int STOP_EDGES = 2;
  localparam real SEARCH_LIMIT = 0.2;
  localparam int TIE_COUNTS = 3;
  localparam int PRINTED = 20;

  params_t p;
  int failures = 0;
  int checks = 0;
  bit finished = 1'b0;

  // logic around the model
  logic en = 1'b0;
  logic search = 1'b0;
  logic ref_clk = 1'b0;
  real ref_half = 0;
  logic [17:0] target = '0;
  logic [7:0] code_in = 8'b1000_1000;
  logic run;
  logic por;
  logic power_on = 1'b0;
  logic clear;
  logic clk;
  real t_clk;
  logic forced;
  logic [3:0] trim;
  logic [3:0] ctrim;
  logic done;
  logic fail;
  logic clk_1k;
  logic clk_1hz;

  flaro analog (.p, .run, .trim, .ctrim, .clk, .por, .t_clk, .forced);

  // the power-on clear also holds at the supply ramp, which the model leaves out
  assign clear = por | power_on;

  initial begin
    #1e-9 power_on = 1'b1;
    #1e-6 power_on = 1'b0;
  end

  flaro_logic dut (.clk, .por(clear), .ref_clk, .search, .target, .code_in, .en, .run, .trim, .ctrim,
                   .done, .fail, .clk_1k, .clk_1hz);

  // a second model gives the period at any code
  logic meter_run = 1'b0;
  logic [3:0] meter_trim = 4'b1000;
  logic [3:0] meter_ctrim = 4'b1000;
  logic meter_clk;
  logic meter_por;
  real meter_t_clk;
  logic meter_forced;
  int meter_edges = 0;
  real meter_edge_time [5];
  real period_cache [CODES][CODES];
  bit period_known [CODES][CODES];

  flaro meter (.p, .run(meter_run), .trim(meter_trim), .ctrim(meter_ctrim), .clk(meter_clk),
               .por(meter_por), .t_clk(meter_t_clk), .forced(meter_forced));

  always @(posedge meter_clk)
    if (meter_run && meter_edges < 5) begin
      meter_edge_time[meter_edges] = meter_t_clk;
      meter_edges++;
    end

  // reference clock, stopped while ref_half is 0
  initial forever begin
    wait (ref_half > 0);
    #(ref_half) ref_clk = !ref_clk;
  end

  function automatic void expect_that(bit condition, string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= PRINTED) $display("flaro_logic_check: FAIL %s", message);
    end
  endfunction

  function automatic real magnitude(real x);
    return x < 0 ? -x : x;
  endfunction

  task automatic period_at(int coarse, int fine, output real period);
    if (!period_known[coarse][fine]) begin
      meter_run = 1'b0;
      meter_ctrim = 4'(coarse);
      meter_trim = 4'(fine);
      #1e-6;
      meter_edges = 0;
      meter_run = 1'b1;
      wait (meter_edges == 5);
      meter_run = 1'b0;
      period_cache[coarse][fine] = meter_edge_time[4] - meter_edge_time[3];
      period_known[coarse][fine] = 1'b1;
    end
    period = period_cache[coarse][fine];
  endtask

  // ref_clk cycles over 256 periods
  task automatic count_at(int coarse, int fine, real ref_hz, output real count);
    real period;
    period_at(coarse, fine, period);
    count = 256.0 * period * ref_hz;
  endtask

  // one pass of the search as the specification states it, on the model's periods; a decision
  // within TIE_COUNTS of its threshold may go either way in the logic
  task automatic reference_pass(bit fine_pass, int coarse, real ref_hz, int target_count,
                                output int code, output bit out_of_range, output bit tie);
    int result = 0;
    bit kept_any = 0;
    bit cleared_any = 0;
    real low_count = 0;
    real high_count = 0;
    real count;
    tie = 0;
    for (int trial_bit = 8; trial_bit > 0; trial_bit >>= 1) begin
      count_at(fine_pass ? coarse : result | trial_bit, fine_pass ? result | trial_bit : 8, ref_hz, count);
      if (magnitude(count - target_count) < TIE_COUNTS) tie = 1;
      if (count >= target_count) begin
        result |= trial_bit;
        low_count = count;
        kept_any = 1;
      end else begin
        high_count = count;
        cleared_any = 1;
      end
    end
    if (!kept_any) begin
      count_at(fine_pass ? coarse : 0, fine_pass ? 0 : 8, ref_hz, count);
      if (magnitude(count - target_count) < TIE_COUNTS) tie = 1;
      if (count >= target_count) begin
        low_count = count;
        kept_any = 1;
      end
    end
    code = result;
    out_of_range = !kept_any || !cleared_any;
    if (!out_of_range) begin
      if (magnitude((target_count - high_count) - (low_count - target_count)) < TIE_COUNTS) tie = 1;
      if (target_count - high_count < low_count - target_count) code = result + 1;
    end
  endtask

  // one search with the clock running; the result is checked against the reference and, where
  // the target is in range, against half of the local fine step
  task automatic search_case(string name, real ref_hz, real target_hz, bit expect_fail,
                             output real error_pct, output real duration);
    int target_count;
    int coarse;
    int fine;
    bit coarse_out;
    bit coarse_tie;
    bit fine_out;
    bit fine_tie;
    real start;
    real found;
    real neighbour;
    real step;
    real error;
    real period;
    int found_coarse;
    int found_fine;

    target_count = int'(256.0 * ref_hz / target_hz);
    expect_that(target_count > 0 && target_count < (1 << 18),
                $sformatf("%s: target count %0d does not fit the port", name, target_count));
    target = 18'(target_count);
    ref_half = 0.5 / ref_hz;
    #(20.0 / ref_hz);
    search = 1'b1;
    start = $realtime;
    while (!done && $realtime - start < SEARCH_LIMIT) #1e-4;
    duration = $realtime - start;
    expect_that(done, $sformatf("%s: no done within %g s", name, SEARCH_LIMIT));
    found_coarse = int'(ctrim);
    found_fine = int'(trim);

    // the found code holds while search stays high
    #1e-3;
    expect_that(done && int'(ctrim) == found_coarse && int'(trim) == found_fine,
                $sformatf("%s: code or done moved while search stayed high", name));
    expect_that(fail == expect_fail, $sformatf("%s: fail %b, expected %b", name, fail, expect_fail));

    reference_pass(0, 0, ref_hz, target_count, coarse, coarse_out, coarse_tie);
    expect_that(coarse_tie || found_coarse == coarse,
                $sformatf("%s: coarse code %b, expected %b", name, 4'(found_coarse), 4'(coarse)));
    reference_pass(1, found_coarse, ref_hz, target_count, fine, fine_out, fine_tie);
    expect_that(fine_tie || found_fine == fine,
                $sformatf("%s: fine code %b at coarse code %b, expected %b", name, 4'(found_fine), 4'(found_coarse),
                          4'(fine)));
    expect_that(fine_tie || fine_out == expect_fail,
                $sformatf("%s: the reference finds the target %s the range", name,
                          fine_out ? "outside" : "inside"));

    // within half the local fine step and the count's resolution
    period_at(found_coarse, found_fine, period);
    found = 1.0 / period;
    error = found / target_hz - 1;
    if ((error > 0 && found_fine > 0) || found_fine == 15) period_at(found_coarse, found_fine - 1, period);
    else period_at(found_coarse, found_fine + 1, period);
    neighbour = 1.0 / period;
    step = magnitude(neighbour / found - 1);
    error_pct = 100 * error;
    if (!expect_fail)
      expect_that(magnitude(error) <= step / 2 + 2.0 / target_count,
                  $sformatf("%s: %.4f %% from the target, local fine step %.4f %%", name, 100 * error,
                            100 * step));
    $display("search %s ref_mhz %.0f target_count %0d ctrim %b trim %b fail %b error_pct %.4f step_pct %.4f time_ms %.3f",
             name, ref_hz / 1e6, target_count, 4'(found_coarse), 4'(found_fine), fail, 100 * error, 100 * step,
             1e3 * duration);

    // the stored code while search is low
    code_in = 8'b0101_1010;
    search = 1'b0;
    #1e-6;
    expect_that(ctrim == 4'b0101 && trim == 4'b1010 && !done && !fail,
                $sformatf("%s: search low does not give code_in and clear done and fail", name));
    ref_half = 0;
    code_in = 8'b1000_1000;
  endtask

  // divided clocks against the count of rising clk edges since run rose
  int rises = 0;
  bit dividers_checked = 1'b0;
  int divider_misses = 0;
  real clk_period;

  always @(posedge clk) rises++;

  function automatic bit expected_1k(int n);
    return n > RESET_EDGES && (n - RESET_EDGES) % RATIO_1K >= RATIO_1K / 2;
  endfunction

  function automatic bit expected_1hz(int n);
    return n > RESET_EDGES && (n - RESET_EDGES) % RATIO_1HZ >= RATIO_1HZ / 2;
  endfunction

  always @(negedge clk) if (dividers_checked) begin
    #1e-9;
    checks++;
    if (clk_1k != expected_1k(rises) || clk_1hz != expected_1hz(rises)) begin
      divider_misses++;
      failures++;
      if (divider_misses <= 5)
        $display("flaro_logic_check: FAIL after rising clk edge %0d clk_1k %b clk_1hz %b, expected %b %b",
                 rises, clk_1k, clk_1hz, expected_1k(rises), expected_1hz(rises));
    end
  end

  // outputs held low while run is low
  always @(posedge clk or posedge clk_1k or posedge clk_1hz)
    if (dividers_checked && !run) expect_that(0, "an output rose while run was low");

  task automatic wait_rises(int n);
    while (rises < n) @(posedge clk);
  endtask

  // en falls at a given point; run must fall at the first falling clk edge that follows two
  // rising edges, with every output low, and rise again with en
  task automatic stop_case(string name, int edge_number, real fraction);
    int after = 0;
    bit stopped = 0;
    bit expected_stop;
    int stop_edge;
    wait_rises(edge_number);
    #(fraction * clk_period);
    en = 1'b0;
    while (!stopped) begin
      @(posedge clk or negedge clk);
      if (clk) begin
        after++;
        continue;
      end
      #1e-9;
      expected_stop = after >= STOP_EDGES && !expected_1k(rises) && !expected_1hz(rises);
      expect_that(run == !expected_stop,
                  $sformatf("stop %s: run %b after falling edge %0d, %0d edges after en fell, expected %b",
                            name, run, rises, after, !expected_stop));
      if (!run || expected_stop) begin
        stopped = 1;
        stop_edge = rises;
      end
    end
    expect_that(!clk && !clk_1k && !clk_1hz, $sformatf("stop %s: an output high when run fell", name));
    #(3 * clk_period);
    expect_that(!run && !clk && !clk_1k && !clk_1hz, $sformatf("stop %s: not held stopped", name));
    $display("stop %s en_fell_after_edge %0d fraction %.2f run_fell_at_edge %0d", name, edge_number, fraction,
             stop_edge);
    rises = 0;
    en = 1'b1;
    #1e-9;
    expect_that(run, $sformatf("stop %s: run did not rise with en", name));
    #(3 * clk_period);
    expect_that(rises >= 2, $sformatf("stop %s: the clock did not restart", name));
  endtask

  initial begin
    string file;
    real error_pct;
    real duration;
    real error_max;
    real duration_max;
    real count;
    int span;
    int held;
    $c("Verilated::threadContextp()->quiet(true);");
    if (!$value$plusargs("params=%s", file)) $fatal(1, "flaro_logic_check: no parameter file, run with +params=FILE");
    p = read(file);
    error_max = 0;
    duration_max = 0;
    period_at(8, 8, clk_period);

    // power-up with en low: nothing runs
    #1e-4;
    expect_that(!run && por && !clk && !clk_1k && !clk_1hz && !done && !fail,
                $sformatf("outputs not low with en low after power-up: run %b por %b clk %b clk_1k %b clk_1hz %b done %b fail %b",
                          run, por, clk, clk_1k, clk_1hz, done, fail));
    expect_that(ctrim == 4'b1000 && trim == 4'b1000, "trim pins not at code_in with search low");

    // en high: run at once, dividers from the first edge
    dividers_checked = 1'b1;
    rises = 0;
    en = 1'b1;
    #1e-9;
    expect_that(run, "run did not rise with en");
    wait_rises(2 * RATIO_1HZ + RESET_EDGES + 4);
    $display("dividers checked over %0d rising clk edges", rises);

    // stops at several points of the clk and clk_1k periods, and of clk_1hz
    stop_case("after_two_clk_1hz_periods", 0, 0.25);
    stop_case("clk_1k_low_clk_high", 3, 0.25);
    stop_case("clk_1k_low_clk_low", 5, 0.75);
    stop_case("clk_1k_rising", 16, 0.75);
    stop_case("clk_1k_high_early", 19, 0.25);
    stop_case("clk_1k_high_late", 32, 0.75);
    stop_case("clk_1k_low_late", 60, 0.25);
    stop_case("clk_1hz_high", RESET_EDGES + RATIO_1HZ / 2 + 100, 0.25);
    stop_case("clk_1hz_low", RESET_EDGES + RATIO_1HZ - 40, 0.75);

    // en low for less than the stop takes: run stays high and the dividers go on
    wait_rises(20);
    #(0.25 * clk_period);
    en = 1'b0;
    held = rises;
    wait_rises(held + 6);
    en = 1'b1;
    wait_rises(held + 40);
    expect_that(run && rises == held + 40, "a short low pulse on en stopped the clock");

    // searches
    search_case("target_1mhz", 1e6, TARGET_HZ, 0, error_pct, duration);
    if (magnitude(error_pct) > error_max) error_max = magnitude(error_pct);
    if (duration > duration_max) duration_max = duration;
    search_case("target_16mhz", 16e6, TARGET_HZ, 0, error_pct, duration);
    if (magnitude(error_pct) > error_max) error_max = magnitude(error_pct);
    if (duration > duration_max) duration_max = duration;
    search_case("centred_1mhz", 1e6, CENTRED_HZ, 0, error_pct, duration);
    if (magnitude(error_pct) > error_max) error_max = magnitude(error_pct);
    if (duration > duration_max) duration_max = duration;
    search_case("centred_16mhz", 16e6, CENTRED_HZ, 0, error_pct, duration);
    if (magnitude(error_pct) > error_max) error_max = magnitude(error_pct);
    if (duration > duration_max) duration_max = duration;

    // targets outside the range on both sides, and just inside it
    count_at(15, 15, 1.0, count);
    search_case("above_range", 1e6, 1.01 * 256.0 / count, 1, error_pct, duration);
    search_case("top_of_range", 1e6, 0.995 * 256.0 / count, 0, error_pct, duration);
    count_at(0, 0, 1.0, count);
    search_case("below_range", 1e6, 0.99 * 256.0 / count, 1, error_pct, duration);
    search_case("bottom_of_range", 1e6, 1.005 * 256.0 / count, 0, error_pct, duration);

    $display("search_error_max_pct = %.4f", error_max);
    $display("search_time_max_ms = %.3f", 1e3 * duration_max);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    finished = 1'b1;
    en = 1'b0;
    $finish;
  end

  final if (!finished) $fatal(1, "flaro_logic_check: the bench stopped before its end");
endmodule
