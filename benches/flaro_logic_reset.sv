`timescale 1ns / 1ps

module flaro_logic_reset;
  localparam int CASES = 16;
  localparam int OUTPUT_BITS = 13;
  localparam real CLK_HALF = 15259.0;
  localparam real REF_HALF = 500.0;

  logic por;
  logic clk_toggle = 1'b0;
  logic ref_toggle = 1'b0;
  logic [CASES*OUTPUT_BITS-1:0] outputs;
  int unknown_outputs = 0;
  int samples = 0;

  always #(CLK_HALF) clk_toggle = !clk_toggle;
  always #(REF_HALF) ref_toggle = !ref_toggle;

  // every case powers up with its inputs unknown for 1 ns; bit 0 of the case is en, bit 1
  // search, bit 2 a running clk, bit 3 a running ref_clk
  for (genvar k = 0; k < CASES; k++) begin : cases
    logic en;
    logic search;
    logic [17:0] target;
    logic [7:0] code_in;
    logic clk;
    logic ref_clk;
    logic run;
    logic [3:0] trim;
    logic [3:0] ctrim;
    logic done;
    logic fail;
    logic clk_1k;
    logic clk_1hz;

    initial begin
      #1;
      en = k[0];
      search = k[1];
      target = 18'd7813;
      code_in = 8'b0110_1001;
    end

    // the analog block holds clk low during the power-on clear and while run is low
    assign clk = k[2] ? clk_toggle & !por & run : 1'b0;
    assign ref_clk = k[3] ? ref_toggle : 1'b0;

    flaro_logic dut (.clk, .por, .ref_clk, .search, .target, .code_in, .en, .run, .trim, .ctrim,
                     .done, .fail, .clk_1k, .clk_1hz);

    assign outputs[k*OUTPUT_BITS +: OUTPUT_BITS] = {run, trim, ctrim, done, fail, clk_1k, clk_1hz};
  end

  task automatic sample(string when);
    for (int k = 0; k < CASES; k++) begin
      for (int b = 0; b < OUTPUT_BITS; b++)
        if (outputs[k * OUTPUT_BITS + b] !== 1'b0 && outputs[k * OUTPUT_BITS + b] !== 1'b1) begin
          unknown_outputs++;
          $display("flaro_logic_reset: unknown output bit %0d in case %0d %s", b, k, when);
        end
    end
    samples++;
  endtask

  initial begin
    #1 por = 1'b1;
    #10 sample("10 ns into the power-on clear");
    #100000 sample("at the end of the power-on clear");
    por = 1'b0;
    #10 sample("10 ns after the power-on clear");
    #1000000 sample("1 ms after the power-on clear");
    #4000000 sample("5 ms after the power-on clear");
    $display("reset_cases = %0d", CASES);
    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
endmodule
