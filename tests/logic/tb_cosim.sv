`timescale 1ps/1ps

module tb_cosim;

  import bench_pkg::*;

  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        rst_n;
  logic [7:0]  therm_c = 8'h0f;
  logic [9:0]  therm_f = 10'h01f;
  logic [6:0]  band;
  logic [62:0] fine;
  logic [2:0]  div_m;
  logic        ta_en;
  int          ones_c = 5;
  int          ones_f = 5;
  int          cycles = 40;

  pll_cosim u_cosim (
    .fine_high (fine[62:32]),
    .fine_low  (fine[31:0]),
    .*
  );

  // CLOCKS AND TDC
  always #(REF_PERIOD / 2) ref_clk = !ref_clk;

  always @(ref_clk) fb_clk <= #40 ref_clk;

  always @(posedge ref_clk) begin
    #1400;
    therm_c = therm8(ones_c);
    therm_f = therm10(ones_f);
  end

  // RUN
  initial begin
    void'($value$plusargs("ones_c=%d", ones_c));
    void'($value$plusargs("ones_f=%d", ones_f));
    void'($value$plusargs("cycles=%d", cycles));
    rst_n = 1'b0;
    #(3 * REF_PERIOD + 500);
    rst_n = 1'b1;
    repeat (cycles) @(negedge ref_clk);
    #100;
    check(!$isunknown(fine) && !$isunknown(band) && !$isunknown(div_m) && !$isunknown(ta_en),
          "unknown output");
    finish("tb_cosim");
  end

endmodule
