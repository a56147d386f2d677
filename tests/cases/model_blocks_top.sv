// Block models driven from plusargs, for the model's known-answer tests.
`timescale 1ps/1fs

module model_blocks_top;

  logic [6:0]  band;
  logic [62:0] fine;
  logic [2:0]  div_m;
  real         temperature_c;
  real         period_ps;
  logic        fb_clk;
  logic        ref_clk = 1'b0;
  logic        stop_clk = 1'b0;
  logic        ta_en;
  logic [7:0]  therm_c;
  logic [9:0]  therm_f;
  real         lock_ps;

  dco_model u_dco (.band, .fine, .temperature_c, .period_ps);
  divider_model u_divider (.period_ps, .div_m, .seed(0), .fb_clk);
  tdc_model u_tdc (.ref_clk, .fb_clk(stop_clk), .ta_en, .temperature_c,
                   .reference_period_ps(4000.0), .therm_c, .therm_f, .lock_ps);

  real fb_edges [$];

  always @(posedge fb_clk)
    fb_edges.push_back($realtime);

  // a div_m step launched just after the third fb edge
  initial begin
    int next;
    if ($value$plusargs("div_m_next=%d", next)) begin
      wait (fb_edges.size() == 3);
      #100;
      div_m = 3'(next);
    end
  end

  initial begin
    int  value;
    real offset_ps;

    if (!$value$plusargs("band=%d", value)) value = 98;
    band = 7'(value);
    if (!$value$plusargs("fine=%d", value)) value = 31;
    fine = 63'((64'd1 << value) - 64'd1);
    if (!$value$plusargs("div_m=%d", value)) value = 2;
    div_m = 3'(value);
    if (!$value$plusargs("ta_en=%d", value)) value = 1;
    ta_en = value[0];
    if (!$value$plusargs("temperature=%f", temperature_c)) temperature_c = 25.0;
    if (!$value$plusargs("offset=%f", offset_ps)) offset_ps = 0.0;

    // one conversion with the stop edge at the given offset from the reference edge
    #10000;
    if (offset_ps >= 0.0) begin
      ref_clk = 1'b1;
      #(offset_ps);
      stop_clk = 1'b1;
    end else begin
      stop_clk = 1'b1;
      #(-offset_ps);
      ref_clk = 1'b1;
    end

    #40000;
    $display("PERIOD %.6f", period_ps);
    $display("FB %.6f %.6f", fb_edges[3] - fb_edges[2], fb_edges[4] - fb_edges[3]);
    $display("CODE %0d %0d %.6f", $countones(therm_c), $countones(therm_f), lock_ps);
    $finish;
  end

endmodule
