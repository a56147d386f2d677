// Latch-based clock gate for a unit whose registers sit idle in lock.
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  // The enable is taken while clk is low and holds through the high phase, so a unit clocked on
  // the falling edge of gated_clk sees an edge exactly when enable was high during the low phase
  // before it. An enable launched on a falling edge therefore opens the next one. The kit's
  // integrated gate is placed where the flow defines KIT_CLOCK_GATE.
`ifdef KIT_CLOCK_GATE
  ICGx2_ASAP7_75t_R u_cell (
    .CLK  (clk),
    .ENA  (enable),
    .SE   (1'b0),
    .GCLK (gated_clk)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clk)
      enable_latched = enable;
  end

  assign gated_clk = clk && enable_latched;
`endif

endmodule
