module flaro_model;
  timeunit 1s;
  timeprecision 1fs;

  localparam int STDERR = 32'h8000_0002;

  flaro_params::params_t p;
  flaro_meter meter (.p);
  bit done = 1'b0;

  function automatic void report(string what, int code, real high, real low, logic high_forced, logic low_forced);
    if (high_forced && low_forced)
      $fatal(1, "flaro_model: %s %0d never crosses, the stall timer forced every swap", what, code);
    if (high_forced || low_forced)
      $fwrite(STDERR, "flaro_model: %s %0d: the stall timer forced the %s half\n", what, code,
              high_forced ? "high" : "low");
    $display("%s %0d period_s %.12e high_s %.12e low_s %.12e", what, code, high + low, high, low);
  endfunction

  initial begin
    string file;
    real high;
    real low;
    logic high_forced;
    logic low_forced;
    // keeps Verilator's run summary off stdout, which carries only the result lines
    $c("Verilated::threadContextp()->quiet(true);");
    if (!$value$plusargs("params=%s", file)) $fatal(1, "flaro_model: no parameter file, run with +params=FILE");
    p = flaro_params::read(file);
    for (int code = 0; code < flaro_params::CODES; code++) begin
      meter.measure(code, flaro_params::DEFAULT_CODE, high, low, high_forced, low_forced);
      report("code", code, high, low, high_forced, low_forced);
    end
    for (int coarse = 0; coarse < flaro_params::CODES; coarse++) begin
      meter.measure(flaro_params::DEFAULT_CODE, coarse, high, low, high_forced, low_forced);
      report("coarse", coarse, high, low, high_forced, low_forced);
    end
    $display("model done");
    // the run ends when the stopped loop has no events left; $finish would print to stdout
    done = 1'b1;
    meter.stop();
  end

  // a loop that stops before the last code leaves no events and would end the run quietly
  final if (!done) $fatal(1, "flaro_model: the model stopped before the last code");
endmodule
