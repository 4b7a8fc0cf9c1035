module flaro_check;
  timeunit 1s;
  timeprecision 1fs;

  import flaro_params::*;

  localparam real PERIOD_TOLERANCE = 1e-4;
  localparam real STALL_TOLERANCE = 1e-9;
  localparam real TEST_OFFSET = 5e-3;
  localparam real SAME_TOLERANCE = 1e-12;

  typedef struct {
    real high [CODES];
    real low [CODES];
    logic high_forced [CODES];
    logic low_forced [CODES];
  } run_t;

  params_t p;
  params_t given;
  flaro_meter meter (.p);
  bit done = 1'b0;
  int checks = 0;

  function automatic void expect_that(bit condition, string message);
    if (!condition) $fatal(1, "flaro_check: %s", message);
    checks++;
  endfunction

  function automatic real magnitude(real x);
    return x < 0 ? -x : x;
  endfunction

  // closed form of a half period: decay from vdd to the threshold, then loop and delay stage,
  // cut short by the stall timer
  function automatic real half_closed_form(real vdd, real tau, real leak, real start, real loop_delay,
                                           real tx, real stall, real threshold);
    real crossing;
    if (threshold >= vdd) crossing = 0;
    else if (threshold <= leak) return stall;
    else crossing = start + tau * $ln((vdd - leak) / (threshold - leak));
    if (crossing < 0) crossing = 0;
    if (crossing >= stall) return stall;
    return crossing + loop_delay + tx < stall ? crossing + loop_delay + tx : stall;
  endfunction

  // high: arm a decays to arm b's level + offset; low: arm b decays to arm a's level - offset;
  // coarse code c scales tau and tx by their tables against the default code
  function automatic real high_closed_form(params_t q, int k, int c = DEFAULT_CODE);
    return half_closed_form(q.vdd, q.tau_a * q.coarse_tau_a[c] / q.coarse_tau_a[DEFAULT_CODE], q.leak_a, q.start_a,
                            q.loop_a[k], q.tx[k] * q.coarse_tx[c] / q.coarse_tx[DEFAULT_CODE], q.stall,
                            q.ratio_b[k] * q.vdd + q.offset);
  endfunction

  function automatic real low_closed_form(params_t q, int k, int c = DEFAULT_CODE);
    return half_closed_form(q.vdd, q.tau_b * q.coarse_tau_b[c] / q.coarse_tau_b[DEFAULT_CODE], q.leak_b, q.start_b,
                            q.loop_b[k], q.tx[k] * q.coarse_tx[c] / q.coarse_tx[DEFAULT_CODE], q.stall,
                            q.ratio_a[k] * q.vdd - q.offset);
  endfunction

  task automatic run_codes(params_t q, output run_t r);
    p = q;
    for (int k = 0; k < CODES; k++)
      meter.measure(k, DEFAULT_CODE, r.high[k], r.low[k], r.high_forced[k], r.low_forced[k]);
  endtask

  task automatic run_coarse(params_t q, output run_t r);
    p = q;
    for (int c = 0; c < CODES; c++)
      meter.measure(DEFAULT_CODE, c, r.high[c], r.low[c], r.high_forced[c], r.low_forced[c]);
  endtask

  task automatic check_closed_form(run_t r);
    real period;
    real expected;
    real worst = 0;
    for (int k = 0; k < CODES; k++) begin
      expect_that(!(r.high_forced[k] && r.low_forced[k]),
                  $sformatf("code %0d never crosses, the stall timer forced every swap", k));
      period = r.high[k] + r.low[k];
      expected = high_closed_form(given, k) + low_closed_form(given, k);
      expect_that(magnitude(period / expected - 1) <= PERIOD_TOLERANCE,
                  $sformatf("code %0d: period %.9e s against %.9e s from the closed form", k, period, expected));
      expect_that(magnitude(r.high[k] - high_closed_form(given, k)) <= PERIOD_TOLERANCE * expected,
                  $sformatf("code %0d: high time %.9e s against %.9e s from the closed form", k, r.high[k],
                            high_closed_form(given, k)));
      expect_that(magnitude(r.low[k] - low_closed_form(given, k)) <= PERIOD_TOLERANCE * expected,
                  $sformatf("code %0d: low time %.9e s against %.9e s from the closed form", k, r.low[k],
                            low_closed_form(given, k)));
      if (magnitude(period / expected - 1) > worst) worst = magnitude(period / expected - 1);
    end
    $display("period_error_max = %.3e", worst);
  endtask

  // An offset moves arm a's crossing up by x_high = offset/(level_b - leak_a) and arm b's down by
  // x_low = offset/(level_a - leak_b): the halves move apart by tau·(x_high + x_low), about
  // 2·tau·offset/level, and the period moves by the arms' difference plus terms of order tau·x².
  task automatic check_offset();
    params_t with_offset = given;
    params_t without = given;
    run_t r;
    run_t r0;
    real x_high;
    real x_low;
    real expected_split;
    real second_order;
    real first_order_sum;
    if (with_offset.offset == 0) with_offset.offset = TEST_OFFSET;
    without.offset = 0;
    run_codes(with_offset, r);
    run_codes(without, r0);
    for (int k = 0; k < CODES; k++) begin
      expect_that(!(r.high_forced[k] || r.low_forced[k] || r0.high_forced[k] || r0.low_forced[k]),
                  $sformatf("code %0d: the offset check needs a crossing in every half", k));
      x_high = with_offset.offset / (given.ratio_b[k] * given.vdd - given.leak_a);
      x_low = with_offset.offset / (given.ratio_a[k] * given.vdd - given.leak_b);
      expected_split = -(given.tau_a * x_high + given.tau_b * x_low);
      first_order_sum = given.tau_b * x_low - given.tau_a * x_high;
      second_order = given.tau_a * x_high * x_high + given.tau_b * x_low * x_low + 1e-15;
      expect_that(magnitude((r.high[k] - r.low[k]) - (r0.high[k] - r0.low[k]) - expected_split) <= second_order,
                  $sformatf("code %0d: offset %g V moves high minus low by %.6e s, expected %.6e s", k,
                            with_offset.offset, (r.high[k] - r.low[k]) - (r0.high[k] - r0.low[k]), expected_split));
      expect_that(magnitude((r.high[k] + r.low[k]) - (r0.high[k] + r0.low[k]) - first_order_sum) <= second_order,
                  $sformatf("code %0d: offset %g V moves the period by %.6e s, expected %.6e s within %.3e s", k,
                            with_offset.offset, (r.high[k] + r.low[k]) - (r0.high[k] + r0.low[k]),
                            first_order_sum, second_order));
    end
    $display("offset_split_s = %.6e", (r.high[DEFAULT_CODE] - r.low[DEFAULT_CODE]) - (r0.high[DEFAULT_CODE] - r0.low[DEFAULT_CODE]));
    $display("offset_period_change_s = %.6e", (r.high[DEFAULT_CODE] + r.low[DEFAULT_CODE]) - (r0.high[DEFAULT_CODE] + r0.low[DEFAULT_CODE]));
  endtask

  // frequency rises from one code to the next when ln(1/a) of both arms and the delays fall, and
  // falls when they rise; every step also follows the closed form
  task automatic check_order(run_t r);
    real f [CODES];
    real step;
    real expected_step;
    real step_max = 0;
    int ordered = 0;
    bit falls;
    bit rises;
    for (int k = 0; k < CODES; k++) f[k] = 1 / (r.high[k] + r.low[k]);
    for (int k = 0; k + 1 < CODES; k++) begin
      falls = given.ratio_a[k + 1] > given.ratio_a[k] && given.ratio_b[k + 1] > given.ratio_b[k]
              && given.tx[k + 1] + given.loop_a[k + 1] + given.loop_b[k + 1] <= given.tx[k] + given.loop_a[k] + given.loop_b[k];
      rises = given.ratio_a[k + 1] < given.ratio_a[k] && given.ratio_b[k + 1] < given.ratio_b[k]
              && given.tx[k + 1] + given.loop_a[k + 1] + given.loop_b[k + 1] >= given.tx[k] + given.loop_a[k] + given.loop_b[k];
      if (falls) expect_that(f[k + 1] > f[k], $sformatf("codes %0d to %0d: ln(1/a) and tx fall, frequency does not rise", k, k + 1));
      if (rises) expect_that(f[k + 1] < f[k], $sformatf("codes %0d to %0d: ln(1/a) and tx rise, frequency does not fall", k, k + 1));
      if (falls || rises) ordered++;
      step = f[k + 1] / f[k] - 1;
      expected_step = (high_closed_form(given, k) + low_closed_form(given, k))
                      / (high_closed_form(given, k + 1) + low_closed_form(given, k + 1)) - 1;
      expect_that(magnitude(step - expected_step) <= 2 * PERIOD_TOLERANCE,
                  $sformatf("codes %0d to %0d: step %.6e against %.6e from the closed form", k, k + 1, step, expected_step));
      if (magnitude(step) > step_max) step_max = magnitude(step);
    end
    expect_that(ordered > 0, "no pair of codes in which ln(1/a) of both arms and tx move the same way");
    $display("trim_step_pct = %.6f", 100 * step_max);
  endtask

  // every coarse code at the default fine code against the closed form, the default coarse code
  // against the fine run, and the frequency against the order of the coarse tables
  task automatic check_coarse(run_t fine, run_t r);
    real period;
    real expected;
    real worst = 0;
    real f [CODES];
    bit falls;
    bit rises;
    int ordered = 0;
    for (int c = 0; c < CODES; c++) begin
      expect_that(!(r.high_forced[c] && r.low_forced[c]),
                  $sformatf("coarse code %0d never crosses, the stall timer forced every swap", c));
      period = r.high[c] + r.low[c];
      expected = high_closed_form(given, DEFAULT_CODE, c) + low_closed_form(given, DEFAULT_CODE, c);
      expect_that(magnitude(period / expected - 1) <= PERIOD_TOLERANCE,
                  $sformatf("coarse code %0d: period %.9e s against %.9e s from the closed form", c, period, expected));
      expect_that(magnitude(r.high[c] - high_closed_form(given, DEFAULT_CODE, c)) <= PERIOD_TOLERANCE * expected,
                  $sformatf("coarse code %0d: high time %.9e s against %.9e s from the closed form", c, r.high[c],
                            high_closed_form(given, DEFAULT_CODE, c)));
      expect_that(magnitude(r.low[c] - low_closed_form(given, DEFAULT_CODE, c)) <= PERIOD_TOLERANCE * expected,
                  $sformatf("coarse code %0d: low time %.9e s against %.9e s from the closed form", c, r.low[c],
                            low_closed_form(given, DEFAULT_CODE, c)));
      if (magnitude(period / expected - 1) > worst) worst = magnitude(period / expected - 1);
      f[c] = 1 / period;
    end
    // the runs start at other times, so the edges' rounding differs in the last digits
    expect_that(magnitude(r.high[DEFAULT_CODE] - fine.high[DEFAULT_CODE]) <= SAME_TOLERANCE * r.high[DEFAULT_CODE]
                && magnitude(r.low[DEFAULT_CODE] - fine.low[DEFAULT_CODE]) <= SAME_TOLERANCE * r.low[DEFAULT_CODE],
                $sformatf("the default coarse code gives %.9e + %.9e s against %.9e + %.9e s at the default fine code",
                          r.high[DEFAULT_CODE], r.low[DEFAULT_CODE], fine.high[DEFAULT_CODE], fine.low[DEFAULT_CODE]));
    for (int c = 0; c + 1 < CODES; c++) begin
      falls = given.coarse_tau_a[c + 1] < given.coarse_tau_a[c] && given.coarse_tau_b[c + 1] < given.coarse_tau_b[c]
              && given.coarse_tx[c + 1] <= given.coarse_tx[c];
      rises = given.coarse_tau_a[c + 1] > given.coarse_tau_a[c] && given.coarse_tau_b[c + 1] > given.coarse_tau_b[c]
              && given.coarse_tx[c + 1] >= given.coarse_tx[c];
      if (falls) expect_that(f[c + 1] > f[c], $sformatf("coarse codes %0d to %0d: tau and tx fall, frequency does not rise", c, c + 1));
      if (rises) expect_that(f[c + 1] < f[c], $sformatf("coarse codes %0d to %0d: tau and tx rise, frequency does not fall", c, c + 1));
      if (falls || rises) ordered++;
    end
    expect_that(ordered > 0, "no pair of coarse codes in which tau of both arms and tx move the same way");
    $display("coarse_error_max = %.3e", worst);
    $display("coarse_low_pct = %.6f", 100 * (f[0] / f[DEFAULT_CODE] - 1));
    $display("coarse_high_pct = %.6f", 100 * (f[CODES - 1] / f[DEFAULT_CODE] - 1));
  endtask

  task automatic expect_halves(params_t q, string what, bit high_stalls, bit low_stalls);
    real high;
    real low;
    logic high_forced;
    logic low_forced;
    p = q;
    meter.measure(DEFAULT_CODE, DEFAULT_CODE, high, low, high_forced, low_forced);
    if (high_stalls)
      expect_that(high_forced && magnitude(high - q.stall) <= STALL_TOLERANCE * q.stall,
                  $sformatf("%s: high time %.9e s, forced %0d, against a forced swap at the stall time %.9e s",
                            what, high, high_forced, q.stall));
    else
      expect_that(!high_forced && magnitude(high - high_closed_form(q, DEFAULT_CODE)) <= PERIOD_TOLERANCE * q.stall,
                  $sformatf("%s: high time %.9e s, forced %0d, against %.9e s from the closed form", what,
                            high, high_forced, high_closed_form(q, DEFAULT_CODE)));
    if (low_stalls)
      expect_that(low_forced && magnitude(low - q.stall) <= STALL_TOLERANCE * q.stall,
                  $sformatf("%s: low time %.9e s, forced %0d, against a forced swap at the stall time %.9e s",
                            what, low, low_forced, q.stall));
    else
      expect_that(!low_forced && magnitude(low - low_closed_form(q, DEFAULT_CODE)) <= PERIOD_TOLERANCE * q.stall,
                  $sformatf("%s: low time %.9e s, forced %0d, against %.9e s from the closed form", what,
                            low, low_forced, low_closed_form(q, DEFAULT_CODE)));
  endtask

  // time constant that puts the decaying arm's crossing of level at time t after its release; a
  // shared level cannot do it at every corner, since a negative asymptote ends the decay early
  function automatic real tau_for_crossing(real t, real vdd, real leak, real start, real level, string what);
    expect_that(level > leak && level < vdd && t > start,
                $sformatf("%s: no time constant places the crossing of %.6e V at %.6e s", what, level, t));
    return (t - start) / $ln((vdd - leak) / (level - leak));
  endfunction

  task automatic check_stall();
    params_t q;
    real delay_a = given.loop_a[DEFAULT_CODE] + given.tx[DEFAULT_CODE];
    real delay_b = given.loop_b[DEFAULT_CODE] + given.tx[DEFAULT_CODE];
    real level_a = given.ratio_b[DEFAULT_CODE] * given.vdd + given.offset;
    real level_b = given.ratio_a[DEFAULT_CODE] * given.vdd - given.offset;
    expect_that(delay_a > 0 && delay_b > 0, "the stall check needs a loop delay to place a crossing inside it");

    q = given;
    q.leak_a = given.ratio_b[DEFAULT_CODE] * given.vdd + given.offset + 0.01 * given.vdd;
    expect_halves(q, "arm a never crosses", 1, 0);
    q = given;
    q.leak_b = given.ratio_a[DEFAULT_CODE] * given.vdd - given.offset + 0.01 * given.vdd;
    expect_halves(q, "arm b never crosses", 0, 1);
    q = given;
    q.leak_a = given.ratio_b[DEFAULT_CODE] * given.vdd + given.offset + 0.01 * given.vdd;
    q.leak_b = given.ratio_a[DEFAULT_CODE] * given.vdd - given.offset + 0.01 * given.vdd;
    expect_halves(q, "neither arm crosses", 1, 1);

    q = given;
    q.tau_a = tau_for_crossing(1.25 * given.stall, given.vdd, given.leak_a, given.start_a, level_a, "arm a crosses late");
    expect_halves(q, "arm a crosses after the stall time", 1, 0);
    q = given;
    q.tau_b = tau_for_crossing(1.25 * given.stall, given.vdd, given.leak_b, given.start_b, level_b, "arm b crosses late");
    expect_halves(q, "arm b crosses after the stall time", 0, 1);

    q = given;
    q.tau_a = tau_for_crossing(given.stall - delay_a / 2, given.vdd, given.leak_a, given.start_a, level_a,
                               "arm a's release comes late");
    expect_halves(q, "arm a crosses but its release would follow the stall time", 1, 0);
    q = given;
    q.tau_b = tau_for_crossing(given.stall - delay_b / 2, given.vdd, given.leak_b, given.start_b, level_b,
                               "arm b's release comes late");
    expect_halves(q, "arm b crosses but its release would follow the stall time", 0, 1);

    q = given;
    q.tau_a = tau_for_crossing(given.stall - 2 * delay_a, given.vdd, given.leak_a, given.start_a, level_a,
                               "arm a's release comes early");
    q.tau_b = tau_for_crossing(given.stall - 2 * delay_b, given.vdd, given.leak_b, given.start_b, level_b,
                               "arm b's release comes early");
    expect_halves(q, "both arms released just before the stall time", 0, 0);
  endtask

  initial begin
    string file;
    run_t r;
    run_t rc;
    $c("Verilated::threadContextp()->quiet(true);");
    if (!$value$plusargs("params=%s", file)) $fatal(1, "flaro_check: no parameter file, run with +params=FILE");
    given = read(file);
    run_codes(given, r);
    check_closed_form(r);
    check_order(r);
    run_coarse(given, rc);
    check_coarse(r, rc);
    check_offset();
    check_stall();
    $display("flaro_check: %0d checks passed on %s", checks, file);
    done = 1'b1;
    meter.stop();
  end

  // a loop that stops before the last code leaves no events and would end the run quietly
  final if (!done) $fatal(1, "flaro_check: the run ended before the last check");
endmodule
