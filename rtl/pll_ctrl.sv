// ADPLL loop logic between the TDC and the DCO.
module pll_ctrl (
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        rst_n,
  input  logic        fallback,       // coarse line alone
  input  logic [7:0]  therm_c,
  input  logic [7:0]  therm_f,
  input  logic [6:0]  preset_band,
  input  logic [11:0] preset_code,    // Q6.6
  input  logic [11:0] preset_gain,    // G_b, Q4.8
  input  logic [2:0]  preset_div_m,
  output logic [6:0]  band,
  output logic [62:0] fine,
  output logic [2:0]  div_m,
  output logic        ta_en
);

  localparam logic [11:0] CODE_MAX = 12'd4031;  // 62 + 63/64

  logic signed [7:0] phase_error;
  /* verilator lint_off UNUSEDSIGNAL */
  logic              saturated;      // kept for capture and the benches
  /* verilator lint_on UNUSEDSIGNAL */
  logic              load;
  logic              run;
  logic              gear;
  logic [11:0]       preset_word;
  logic [11:0]       word;
  logic [6:0]        band_word;
  logic [2:0]        div_m_word;

  assign preset_word = preset_code > CODE_MAX ? CODE_MAX : preset_code;
  assign ta_en       = !fallback;

  // REFERENCE DOMAIN
  tdc_decode u_decode (
    .fallback    (fallback),
    .therm_c     (therm_c),
    .therm_f     (therm_f),
    .phase_error (phase_error),
    .saturated   (saturated)
  );

  sequencer u_sequencer (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .preset_band  (preset_band),
    .preset_div_m (preset_div_m),
    .load         (load),
    .run          (run),
    .gear         (gear),
    .band         (band_word),
    .div_m        (div_m_word)
  );

  loop_filter u_filter (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .load        (load),
    .run         (run),
    .gear        (gear),
    .phase_error (phase_error),
    .gain        (preset_gain),
    .preset_code (preset_word),
    .word        (word)
  );

  // FEEDBACK DOMAIN HANDOVER
  // The handover flag is retimed by two flops because fb_clk has no known phase at handover.
  // The word, band and div_m cross without a synchroniser, which is safe once in lock.
  logic handover_seen;
  logic running;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      handover_seen <= 1'b0;
      running       <= 1'b0;
    end else begin
      handover_seen <= !load;
      running       <= handover_seen;
    end
  end

  // DITHER AND ENCODING
  logic [5:0]  dither_code;
  logic [62:0] fine_next;
  logic [62:0] fine_word;

  dither u_dither (
    .fb_clk (fb_clk),
    .rst_n  (rst_n),
    .enable (handover_seen),
    .word   (word),
    .code   (dither_code)
  );

  therm_encode u_encode (
    .code  (dither_code),
    .therm (fine_next)
  );

  // DCO CONTROL REGISTERS
  logic [62:0] fine_held;
  logic [6:0]  band_held;
  logic [2:0]  div_m_held;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      fine_held  <= '0;
      band_held  <= '0;
      div_m_held <= '0;
    end else if (handover_seen) begin
      fine_held  <= fine_next;
      band_held  <= band_word;
      div_m_held <= div_m_word;
    end
  end

  // POWER-UP PRESETS
  // The DCO runs before the loop takes over and fb_clk comes from it, so the outputs show the
  // presets until the fb_clk domain has taken its first word.
  therm_encode u_preset_encode (
    .code  (preset_word[11:6]),
    .therm (fine_word)
  );

  assign band  = running ? band_held  : preset_band;
  assign fine  = running ? fine_held  : fine_word;
  assign div_m = running ? div_m_held : preset_div_m;

endmodule
