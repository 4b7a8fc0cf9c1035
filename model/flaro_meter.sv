module flaro_meter (
  input flaro_params::params_t p
);
  timeunit 1s;
  timeprecision 1fs;

  localparam int PERIODS = 4;

  logic por = 1'b1;
  logic [3:0] trim = 4'd0;
  logic clk;
  real t_clk;
  logic forced;
  real edge_time [2 * PERIODS + 1];
  logic edge_forced [2 * PERIODS + 1];
  int edges = 0;

  flaro dut (.p, .por, .trim, .clk, .t_clk, .forced);

  always @(clk) begin
    if (!por && edges < 2 * PERIODS + 1) begin
      edge_time[edges] = t_clk;
      edge_forced[edges] = forced;
      edges++;
    end
  end

  // one code from the power-on clear; the last of the periods is measured
  task automatic measure(input int code, output real high, output real low,
                         output logic high_forced, output logic low_forced);
    por = 1'b1;
    trim = 4'(code);
    #1e-6;
    edges = 0;
    por = 1'b0;
    wait (edges == 2 * PERIODS + 1);
    high = edge_time[2 * PERIODS - 1] - edge_time[2 * PERIODS - 2];
    low = edge_time[2 * PERIODS] - edge_time[2 * PERIODS - 1];
    high_forced = edge_forced[2 * PERIODS - 1];
    low_forced = edge_forced[2 * PERIODS];
  endtask

  task automatic stop();
    por = 1'b1;
  endtask
endmodule
