module flaro_logic (
  input  logic        clk,
  input  logic        por,
  input  logic        ref_clk,
  input  logic        search,
  input  logic [17:0] target,
  input  logic [7:0]  code_in,
  input  logic        en,
  output logic        run,
  output logic [3:0]  trim,
  output logic [3:0]  ctrim,
  output logic        done,
  output logic        fail,
  output logic        clk_1k,
  output logic        clk_1hz
);
  flaro_div div (
    .clk,
    .por,
    .en,
    .run,
    .clk_1k,
    .clk_1hz
  );

  flaro_trim search_logic (
    .ref_clk,
    .por,
    .clk,
    .search,
    .target,
    .code_in,
    .trim,
    .ctrim,
    .done,
    .fail
  );
endmodule
