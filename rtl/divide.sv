// Unsigned restoring division, one quotient bit per reference cycle.
module divide #(
  parameter int NUMERATOR_BITS   = 32,
  parameter int DENOMINATOR_BITS = 16
) (
  input  logic                        ref_clk,
  input  logic                        rst_n,
  input  logic                        start,
  input  logic [NUMERATOR_BITS-1:0]   numerator,
  input  logic [DENOMINATOR_BITS-1:0] denominator,
  output logic                        done,
  output logic [NUMERATOR_BITS-1:0]   quotient     // all ones for a zero denominator
);

  localparam int COUNT_BITS = $clog2(NUMERATOR_BITS + 1);

  logic                        busy;
  logic [DENOMINATOR_BITS-1:0] remainder;
  logic [DENOMINATOR_BITS:0]   trial;
  logic [DENOMINATOR_BITS-1:0] divisor;
  logic [COUNT_BITS-1:0]       remaining;

  assign trial = {remainder, quotient[NUMERATOR_BITS-1]} - {1'b0, divisor};

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
      remaining <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= '0;
        divisor   <= denominator;
        quotient  <= numerator;
        remaining <= COUNT_BITS'(NUMERATOR_BITS);
        busy      <= 1'b1;
      end else if (busy) begin
        if (!trial[DENOMINATOR_BITS]) begin
          remainder <= trial[DENOMINATOR_BITS-1:0];
          quotient  <= {quotient[NUMERATOR_BITS-2:0], 1'b1};
        end else begin
          remainder <= {remainder[DENOMINATOR_BITS-2:0], quotient[NUMERATOR_BITS-1]};
          quotient  <= {quotient[NUMERATOR_BITS-2:0], 1'b0};
        end
        remaining <= remaining - 1'b1;
        if (remaining == 1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
