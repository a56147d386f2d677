// First-order sigma-delta on the fractional bits of the DCO word, with the fine bank's thermometer code.
module dither (
  input  logic        fb_clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [11:0] word_direct,   // Q6.6, from the falling ref_clk edge
  input  logic [11:0] word_held,     // Q6.6, through the handshake
  input  logic        direct,
  output logic [11:0] word,          // the word applied
  output logic [5:0]  code,
  output logic [62:0] therm
);

  logic [5:0]  accumulator;
  logic [6:0]  sum_direct;
  logic [6:0]  sum_held;
  logic [62:0] therm_direct;
  logic [62:0] therm_held;

  assign sum_direct = {1'b0, accumulator} + {1'b0, word_direct[5:0]};
  assign sum_held   = {1'b0, accumulator} + {1'b0, word_held[5:0]};

  therm_encode u_encode_direct (
    .code  (word_direct[11:6]),
    .therm (therm_direct)
  );

  therm_encode u_encode_held (
    .code  (word_held[11:6]),
    .therm (therm_held)
  );

  // CARRY AND SELECT AFTER THE ENCODERS
  // The whole part is encoded before the carry and the direct/handshake choice are known: a carry
  // shifts the thermometer up by one unit, and the choice is the last gate before fine_held. That
  // keeps the select and the carry chain off the path from the falling-edge word. The whole part
  // never exceeds 62, so the shifted code still fits the bank.
  assign word  = direct ? word_direct : word_held;
  assign code  = word[11:6] + {5'b0, direct ? sum_direct[6] : sum_held[6]};
  assign therm = direct ? (sum_direct[6] ? {therm_direct[61:0], 1'b1} : therm_direct)
                        : (sum_held[6] ? {therm_held[61:0], 1'b1} : therm_held);

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n)
      accumulator <= '0;
    else if (enable)
      accumulator <= direct ? sum_direct[5:0] : sum_held[5:0];
  end

endmodule
