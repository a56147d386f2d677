// First-order sigma-delta on the fractional bits of the DCO word.
module dither (
  input  logic        fb_clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [11:0] word,      // Q6.6
  output logic [5:0]  code
);

  logic [5:0] accumulator;
  logic [6:0] sum;

  assign sum  = {1'b0, accumulator} + {1'b0, word[5:0]};
  assign code = word[11:6] + {5'b0, sum[6]};

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n)
      accumulator <= '0;
    else if (enable)
      accumulator <= sum[5:0];
  end

endmodule
