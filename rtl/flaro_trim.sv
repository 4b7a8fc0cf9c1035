module flaro_trim (
  input  logic        ref_clk,
  input  logic        por,
  input  logic        clk,
  input  logic        search,
  input  logic [17:0] target,
  input  logic [7:0]  code_in,
  output logic [3:0]  trim,
  output logic [3:0]  ctrim,
  output logic        done,
  output logic        fail
);
  localparam int COUNT_BITS = 19;
  localparam logic [COUNT_BITS-1:0] COUNT_MAX = '1;
  localparam logic [8:0] FIRST_EDGE = 9'd3;
  localparam logic [8:0] LAST_EDGE = FIRST_EDGE + 9'd256;

  typedef enum logic [1:0] {IDLE, MEASURE, DECIDE, FINISHED} state_t;

  logic clear;
  logic [1:0] start_sync;
  logic active;
  logic [2:0] clk_sync;
  logic clk_rise;

  state_t state;
  logic fine_pass;
  logic [3:0] coarse_code;
  logic [3:0] fine_code;
  logic [3:0] result;
  logic [3:0] trial_bit;
  logic zero_measured;
  logic kept_any;
  logic cleared_any;
  logic [COUNT_BITS-1:0] low_count;
  logic [COUNT_BITS-1:0] high_count;

  logic [8:0] edges;
  logic [COUNT_BITS-1:0] count;
  logic measured;
  logic not_above;
  logic [COUNT_BITS-1:0] target_count;
  logic [3:0] trial_code;
  logic [3:0] chosen;
  logic out_of_range;

  // search low or the power-on clear stops the search at once; a rising search starts it two
  // ref_clk cycles later, so every other register leaves reset while the search is idle
  assign clear = por | ~search;

  always_ff @(posedge ref_clk or posedge clear)
    if (clear) start_sync <= 2'b00;
    else start_sync <= {start_sync[0], 1'b1};

  assign active = start_sync[1];

  // clk into the ref_clk domain
  always_ff @(posedge ref_clk or posedge clear)
    if (clear) clk_sync <= 3'b000;
    else clk_sync <= {clk_sync[1:0], clk};

  assign clk_rise = clk_sync[1] & ~clk_sync[2];

  // measurement: ref_clk cycles from the third to the 259th rising edge of clk after a code
  // change. The count also runs while the first two periods are discarded and ends the
  // measurement when it saturates, so a stopped clk cannot hang the search.
  assign target_count = COUNT_BITS'(target);
  assign measured = state == MEASURE && ((clk_rise && edges == LAST_EDGE - 9'd1) || count == COUNT_MAX);
  assign not_above = count >= target_count;
  assign trial_code = result | trial_bit;

  always_ff @(posedge ref_clk or posedge clear)
    if (clear) begin
      edges <= '0;
      count <= '0;
    end else if (state != MEASURE) begin
      edges <= '0;
      count <= '0;
    end else begin
      if (clk_rise) edges <= edges + 9'd1;
      if (clk_rise && edges == FIRST_EDGE - 9'd1) count <= COUNT_BITS'(1);
      else if (count != COUNT_MAX) count <= count + COUNT_BITS'(1);
    end

  // nearer of the result and the next code, by their distance from the target count; the
  // next code is the last trial that was not kept, so its count is already known
  always_comb begin
    out_of_range = 1'b0;
    chosen = result;
    if (!kept_any) out_of_range = 1'b1;
    else if (!cleared_any) out_of_range = 1'b1;
    else if (target_count - high_count < low_count - target_count) chosen = result + 4'd1;
  end

  // two passes of successive approximation: coarse code at fine code 1000, then fine code
  always_ff @(posedge ref_clk or posedge clear)
    if (clear) begin
      state <= IDLE;
      fine_pass <= 1'b0;
      coarse_code <= 4'b1000;
      fine_code <= 4'b1000;
      result <= 4'b0000;
      trial_bit <= 4'b1000;
      zero_measured <= 1'b0;
      kept_any <= 1'b0;
      cleared_any <= 1'b0;
      low_count <= '0;
      high_count <= '0;
      fail <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (active) state <= MEASURE;

        MEASURE:
          if (measured) begin
            if (not_above) begin
              kept_any <= 1'b1;
              low_count <= count;
              if (trial_bit != 4'b0000) result <= trial_code;
            end else if (trial_bit != 4'b0000) begin
              cleared_any <= 1'b1;
              high_count <= count;
            end
            if (trial_bit == 4'b0000) zero_measured <= 1'b1;
            trial_bit <= trial_bit >> 1;
            state <= DECIDE;
          end

        DECIDE:
          if (trial_bit != 4'b0000) begin
            if (fine_pass) fine_code <= trial_code;
            else coarse_code <= trial_code;
            state <= MEASURE;
          end else if (!kept_any && !zero_measured) begin
            // no trial was kept: code 0000 has not been measured yet
            if (fine_pass) fine_code <= 4'b0000;
            else coarse_code <= 4'b0000;
            state <= MEASURE;
          end else if (!fine_pass) begin
            coarse_code <= chosen;
            fine_code <= 4'b1000;
            fine_pass <= 1'b1;
            result <= 4'b0000;
            trial_bit <= 4'b1000;
            zero_measured <= 1'b0;
            kept_any <= 1'b0;
            cleared_any <= 1'b0;
            state <= MEASURE;
          end else begin
            fine_code <= chosen;
            fail <= out_of_range;
            state <= FINISHED;
          end

        FINISHED: ;

        default: state <= IDLE;
      endcase
    end

  assign done = state == FINISHED;

  // the found code while search is high, the stored code while it is low
  assign ctrim = search ? coarse_code : code_in[7:4];
  assign trim = search ? fine_code : code_in[3:0];
endmodule
