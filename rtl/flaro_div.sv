module flaro_div (
  input  logic clk,
  input  logic por,
  input  logic en,
  output logic run,
  output logic clk_1k,
  output logic clk_1hz
);
  logic [1:0] reset_sync;
  logic [1:0] en_sync;
  logic [14:0] count;
  logic running;
  logic clear;
  logic divider_reset;

  // reset release on the first qualified edges
  always_ff @(posedge clk or posedge por)
    if (por) reset_sync <= 2'b11;
    else reset_sync <= {reset_sync[0], 1'b0};

  assign divider_reset = reset_sync[1];

  // divide by 32 and 32768
  always_ff @(posedge clk or posedge divider_reset)
    if (divider_reset) count <= '0;
    else count <= count + 15'd1;

  assign clk_1k = count[4];
  assign clk_1hz = count[14];

  // enable into the clk domain; en also sets run directly, below
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge clk or posedge por)
    if (por) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], en};
  /* verilator lint_on SYNCASYNCNET */

  // run rises with en at once and falls on a falling clk edge with both divided clocks low.
  // The power-on clear, which run low raises, clears it only while en is low, so a stop cannot
  // release itself.
  assign clear = por & ~en;

  always_ff @(negedge clk or posedge en or posedge clear)
    if (en) running <= 1'b1;
    else if (clear) running <= 1'b0;
    else if (!en_sync[1] && !clk_1k && !clk_1hz) running <= 1'b0;

  assign run = running;
endmodule
