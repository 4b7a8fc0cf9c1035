module flaro_meter (
  input flaro_params::params_t p
);
  timeunit 1s;
  timeprecision 1fs;

  localparam int PERIODS = 4;

  logic run = 1'b0;
  logic [3:0] trim = 4'd0;
  logic [3:0] ctrim = 4'(flaro_params::DEFAULT_CODE);
  logic clk;
  logic por;
  real t_clk;
  logic forced;
  real edge_time [2 * PERIODS + 1];
  logic edge_forced [2 * PERIODS + 1];
  int edges = 0;

  flaro dut (.p, .run, .trim, .ctrim, .clk, .por, .t_clk, .forced);

  always @(clk) begin
    if (run && edges < 2 * PERIODS + 1) begin
      edge_time[edges] = t_clk;
      edge_forced[edges] = forced;
      edges++;
    end
  end

  // one pair of codes from the power-on clear; the last of the periods is measured
  task automatic measure(input int code, input int coarse, output real high, output real low,
                         output logic high_forced, output logic low_forced);
    run = 1'b0;
    trim = 4'(code);
    ctrim = 4'(coarse);
    #1e-6;
    edges = 0;
    run = 1'b1;
    wait (edges == 2 * PERIODS + 1);
    high = edge_time[2 * PERIODS - 1] - edge_time[2 * PERIODS - 2];
    low = edge_time[2 * PERIODS] - edge_time[2 * PERIODS - 1];
    high_forced = edge_forced[2 * PERIODS - 1];
    low_forced = edge_forced[2 * PERIODS];
  endtask

  task automatic stop();
    run = 1'b0;
  endtask
endmodule
