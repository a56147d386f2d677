// Thermometer codes of the two-step TDC to a signed phase error in fine steps.
module tdc_decode (
  input  logic              fallback,
  input  logic [7:0]        therm_c,
  input  logic [9:0]        therm_f,
  output logic signed [7:0] phase_error,  // D, fine steps, positive when fb_clk is late
  output logic              saturated
);

  logic [3:0] count_c;
  logic [3:0] count_f;
  logic signed [7:0] coarse_steps;
  logic signed [7:0] fine_steps;

  // BUBBLE-TOLERANT COUNTS
  always_comb begin
    count_c = '0;
    count_f = '0;
    for (int k = 0; k < 8; k++)
      count_c = count_c + {3'b000, therm_c[k]};
    for (int k = 0; k < 10; k++)
      count_f = count_f + {3'b000, therm_f[k]};
  end

  // SIGNED ERROR
  // The residue reaches the fine line about one fine step late and the line counts to 10, so a
  // bin's fine count leaves room at both ends and overlaps the next bins. The step comes off here.
  assign coarse_steps = $signed({4'b0000, count_c}) - 8'sd4;
  assign fine_steps   = $signed({4'b0000, count_f}) - 8'sd5;

  assign phase_error = fallback ? coarse_steps <<< 3 : (coarse_steps <<< 3) + fine_steps;
  assign saturated   = (count_c == 4'd0) || (count_c == 4'd8);

endmodule
