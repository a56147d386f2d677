// Binary fine code to the thermometer of the DCO fine bank.
module therm_encode (
  input  logic [5:0]  code,
  output logic [62:0] therm
);

  always_comb begin
    for (int k = 0; k < 63; k++)
      therm[k] = 6'(k) < code;
  end

endmodule
