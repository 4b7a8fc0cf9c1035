module flaro (
  input  flaro_params::params_t p,
  input  logic                  run,
  input  logic [3:0]            trim,
  input  logic [3:0]            ctrim,
  output logic                  clk,
  output logic                  por,
  output real                   t_clk,
  output logic                  forced
);
  timeunit 1s;
  timeprecision 1fs;

  flaro_arm arm_a (.vdd(p.vdd), .tau(flaro_params::tau_a_at(p, ctrim)), .leak(p.leak_a), .start(p.start_a),
                   .ratio(p.ratio_a[trim]));
  flaro_arm arm_b (.vdd(p.vdd), .tau(flaro_params::tau_b_at(p, ctrim)), .leak(p.leak_b), .start(p.start_b),
                   .ratio(p.ratio_b[trim]));

  assign por = !run;

  // Events are scheduled on the simulator's femtosecond grid but carry their exact times, so
  // that the edges of clk (t_clk) are exact. An event left over from an earlier half is void.
  event released;
  event decided;
  int unsigned half = 0;
  logic a_decays = 1'b0;
  real t_release;
  real t_decision;

  initial begin
    clk = 1'b0;
    forced = 1'b0;
  end

  // toggle: the other arm is released; clk is high while arm a decays
  task automatic swap(real t, logic by_stall);
    half++;
    a_decays = !a_decays;
    t_release = t;
    t_clk = t;
    forced = by_stall;
    clk = a_decays;
    -> released;
  endtask

  // run low acts as the power-on clear: both arms ready, arm a released first when run rises
  always @(run) begin
    if (!run) begin
      half++;
      a_decays = 1'b0;
      clk = 1'b0;
    end else begin
      swap($realtime, 1'b0);
    end
  end

  // comparator: inp is arm a's output and inn arm b's; it decides when inp - inn crosses offset,
  // so a decaying arm a ends at inn + offset and a decaying arm b at inp - offset
  always @(released) fork
    begin
      automatic int unsigned this_half = half;
      automatic real t_start = t_release;
      automatic real wait_time = a_decays ? arm_a.reaches(arm_b.shared() + p.offset)
                                          : arm_b.reaches(arm_a.shared() - p.offset);
      if (wait_time < flaro_params::NEVER) begin
        #(t_start + wait_time - $realtime);
        if (this_half == half) begin
          t_decision = t_start + wait_time;
          -> decided;
        end
      end
    end
  join_none

  // loop delay and the delay stage's tx at the trim codes
  always @(decided) fork
    begin
      automatic int unsigned this_half = half;
      automatic real t_swap = t_decision + (a_decays ? p.loop_a[trim] : p.loop_b[trim])
                              + flaro_params::tx_at(p, trim, ctrim);
      #(t_swap - $realtime);
      if (this_half == half) swap(t_swap, 1'b0);
    end
  join_none

  // stall timer: a release forces the next one after stall
  always @(released) fork
    begin
      automatic int unsigned this_half = half;
      automatic real t_swap = t_release + p.stall;
      #(t_swap - $realtime);
      if (this_half == half) swap(t_swap, 1'b1);
    end
  join_none
endmodule
