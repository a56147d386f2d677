// Proportional-integral loop filter with its integrator in DCO code units.
module loop_filter (
  input  logic                ref_clk,
  input  logic                rst_n,
  input  logic                load,          // take the preset word and integrator
  input  logic                run,
  input  logic                gear,          // 0 acquisition, 1 tracking
  input  logic signed [7:0]   phase_error,   // D, fine steps
  input  logic [11:0]         gain,          // G_b, Q4.8
  input  logic [11:0]         preset_code,   // Q6.6, already clamped
  output logic [11:0]         word           // Q6.6
);

  localparam logic signed [33:0] CODE_MAX = 34'sd4031 <<< 14;  // 62 + 63/64 in Q6.20

  logic signed [20:0] product;        // G_b D, 8 fractional bits
  logic signed [33:0] product_wide;
  logic signed [33:0] proportional;
  logic signed [33:0] increment;
  logic signed [33:0] integrator_sum;
  logic signed [33:0] output_sum;
  logic [25:0]        integrator;    // Q6.20
  logic [25:0]        integrator_clamped;
  logic [11:0]        word_clamped;
  logic [25:0]        integrator_next;
  logic [11:0]        word_next;

  // GAIN PRODUCT
  assign product      = $signed({1'b0, gain}) * phase_error;
  assign product_wide = {{13{product[20]}}, product};

  // GEARED TERMS IN Q6.20
  assign proportional = gear ? product_wide <<< 9 : product_wide <<< 10;
  assign increment    = gear ? product_wide <<< 4 : product_wide <<< 6;

  // INTEGRATOR
  assign integrator_sum = $signed({8'b0, integrator}) + increment;

  assign integrator_clamped = integrator_sum < 0        ? '0 :
                              integrator_sum > CODE_MAX ? CODE_MAX[25:0] :
                                                          integrator_sum[25:0];

  // OUTPUT WORD
  assign output_sum = $signed({8'b0, integrator_clamped}) + proportional;

  assign word_clamped = output_sum < 0        ? '0 :
                        output_sum > CODE_MAX ? CODE_MAX[25:14] :
                                                output_sum[25:14];

  // REGISTERS ON REF FALLING EDGE
  always_comb begin
    if (load) begin
      word_next       = preset_code;
      integrator_next = {preset_code, 14'b0};
    end else if (run) begin
      word_next       = word_clamped;
      integrator_next = integrator_clamped;
    end else begin
      word_next       = word;
      integrator_next = integrator;
    end
  end

  // The word is taken on the falling edge, 0.6 ns after the TDC settles, and the fb_clk domain
  // reads it on its next rising edge. In lock that leaves half a reference period either side.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      word       <= '0;
      integrator <= '0;
    end else begin
      word       <= word_next;
      integrator <= integrator_next;
    end
  end

endmodule
