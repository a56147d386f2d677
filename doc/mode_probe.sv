// Observer bound into pll_top that reports the loop filter on the falling edges around a mode change.
module mode_probe (
  input logic               ref_clk,
  input logic               fallback,
  input logic               gear,
  input logic signed [7:0]  phase_error,
  input logic [11:0]        gain,
  input logic [11:0]        word,
  input logic [25:0]        integrator,   // Q6.20
  input logic signed [35:0] increment,    // G_b beta D, Q.20
  input logic signed [35:0] step          // capture or drift step, Q.20
);

  // One line an edge: time, fallback before and after the edge, gear, D, G_b, the filter's own
  // increment and step, then integrator and word before and after the edge. The inputs are read
  // in the edge's active region, ahead of its nonblocking updates, and again 1 ps later. The
  // edge before the change and the four from the change on are reported.
  string previous = "";
  int    left = 0;

  always @(negedge ref_clk) begin
    logic   fallback_old;
    logic   gear_old;
    int     error_old;
    int     gain_old;
    longint increment_old;
    longint step_old;
    longint integrator_old;
    int     word_old;
    string  line;

    fallback_old   = fallback;
    gear_old       = gear;
    error_old      = int'(phase_error);
    gain_old       = int'(gain);
    increment_old  = longint'(increment);
    step_old       = longint'(step);
    integrator_old = longint'(integrator);
    word_old       = int'(word);
    #1;
    line = $sformatf("MODE %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", longint'($realtime) - 1,
                     fallback_old, fallback, gear_old, error_old, gain_old, increment_old, step_old,
                     integrator_old, longint'(integrator), word_old, word);
    if (fallback != fallback_old) begin
      if (previous != "")
        $display("%s", previous);
      left = 4;
    end
    if (left > 0) begin
      $display("%s", line);
      left--;
    end
    previous = line;
  end

endmodule

bind pll_top mode_probe u_mode_probe (
  .ref_clk     (ref_clk),
  .fallback    (fallback),
  .gear        (gear),
  .phase_error (phase_error),
  .gain        (gain),
  .word        (word),
  .integrator  (u_filter.integrator),
  .increment   (u_filter.increment),
  .step        (u_filter.step_wide)
);
