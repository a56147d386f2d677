// Unsigned restoring division, STEP_BITS quotient bits per reference cycle.
module divide #(
  parameter int NUMERATOR_BITS   = 32,
  parameter int DENOMINATOR_BITS = 16,
  parameter int STEP_BITS        = 1       // must divide NUMERATOR_BITS
) (
  input  logic                        ref_clk,
  input  logic                        rst_n,
  input  logic                        start,
  input  logic [NUMERATOR_BITS-1:0]   numerator,
  input  logic [DENOMINATOR_BITS-1:0] denominator,
  output logic                        done,
  output logic [NUMERATOR_BITS-1:0]   quotient     // all ones for a zero denominator
);

  localparam int STEPS      = NUMERATOR_BITS / STEP_BITS;
  localparam int COUNT_BITS = $clog2(STEPS + 1);

  logic                        busy;
  logic [DENOMINATOR_BITS-1:0] remainder;
  logic [DENOMINATOR_BITS-1:0] divisor;
  logic [COUNT_BITS-1:0]       remaining;

  // QUOTIENT BITS OF ONE CYCLE
  logic [STEP_BITS:0][DENOMINATOR_BITS-1:0] partial_remainder;
  logic [STEP_BITS:0][NUMERATOR_BITS-1:0]   partial_quotient;
  logic [STEP_BITS-1:0][DENOMINATOR_BITS:0] trial;

  assign partial_remainder[0] = remainder;
  assign partial_quotient[0]  = quotient;

  for (genvar k = 0; k < STEP_BITS; k++) begin : g_step
    assign trial[k] = {partial_remainder[k], partial_quotient[k][NUMERATOR_BITS-1]} - {1'b0, divisor};
    assign partial_remainder[k + 1] = trial[k][DENOMINATOR_BITS]
        ? {partial_remainder[k][DENOMINATOR_BITS-2:0], partial_quotient[k][NUMERATOR_BITS-1]}
        : trial[k][DENOMINATOR_BITS-1:0];
    assign partial_quotient[k + 1] = {partial_quotient[k][NUMERATOR_BITS-2:0], !trial[k][DENOMINATOR_BITS]};
  end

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
        remaining <= COUNT_BITS'(STEPS);
        busy      <= 1'b1;
      end else if (busy) begin
        remainder <= partial_remainder[STEP_BITS];
        quotient  <= partial_quotient[STEP_BITS];
        remaining <= remaining - 1'b1;
        if (remaining == 1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
