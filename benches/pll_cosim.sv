`timescale 1ps/1ps

module pll_cosim (
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        rst_n,
  input  logic [7:0]  therm_c,
  input  logic [9:0]  therm_f,
  output logic [6:0]  band,
  output logic [62:32] fine_high,  // ivlng passes at most 32 bits per port
  output logic [31:0]  fine_low,
  output logic [2:0]  div_m,
  output logic        ta_en
);

  integer      log_file;
  integer      code_file;
  logic [2:0]  held_ctrl;
  logic [6:0]  held_band;
  logic [11:0] held_code;
  logic [11:0] held_gain;
  logic [4:0]  held_ratio;

  // PRESETS
  // The loop must start phase lock on the first reference edges after reset, and the ten-cycle
  // run has about twelve of them, so the registers cannot be written through the port. The
  // wrapper holds them at the preset values instead (manual start, enable) for the whole run.
  initial begin
    integer preset_file;
    integer fields;
    integer band_value;
    integer code_value;
    integer gain_value;
    integer div_m_value;
    integer fallback_value;

    preset_file = $fopen("pll_preset.txt", "r");
    if (preset_file == 0)
      $fatal(1, "pll_preset.txt not found");
    fields = $fscanf(preset_file, "%d %d %d %d %d", band_value, code_value, gain_value, div_m_value,
                     fallback_value);
    $fclose(preset_file);
    if (fields != 5)
      $fatal(1, "pll_preset.txt holds %0d of 5 fields (band code_q6 gain_q8 div_m fallback)", fields);
    if (band_value < 0 || band_value > 127 || code_value < 0 || code_value > 4095 || gain_value < 1
        || gain_value > 4095 || div_m_value < 0 || div_m_value > 4 || fallback_value < 0
        || fallback_value > 1)
      $fatal(1, "pll_preset.txt out of range: %0d %0d %0d %0d %0d", band_value, code_value,
             gain_value, div_m_value, fallback_value);

    held_ctrl  = {1'b1, fallback_value[0], 1'b1};
    held_band  = 7'(band_value);
    held_code  = 12'(code_value);
    held_gain  = 12'(gain_value);
    held_ratio = 5'(16 + 2 * div_m_value);
    force u_top.u_regs.ctrl        = held_ctrl;
    force u_top.u_regs.manual_band = held_band;
    force u_top.u_regs.manual_code = held_code;
    force u_top.u_regs.manual_gain = held_gain;
    force u_top.u_ratio.ratio      = held_ratio;

    // The runs start phase lock on the first reference edges after reset and have no cycles to
    // spare, so both reset synchronisers follow rst_n here. The Icarus reset test covers them.
    force u_top.rst_ref_n = rst_n;
    force u_top.rst_fb_n  = rst_n;

    log_file = $fopen("ctrl_log.txt", "w");
    if (log_file == 0)
      $fatal(1, "cannot write ctrl_log.txt");
    code_file = $fopen("code_log.txt", "w");
    if (code_file == 0)
      $fatal(1, "cannot write code_log.txt");
  end

  // LOOP LOGIC
  pll_top u_top (
    .ref_clk   (ref_clk),
    .fb_clk    (fb_clk),
    .rst_n     (rst_n),
    .therm_c   (therm_c),
    .therm_f   (therm_f),
    .reg_write (1'b0),
    .reg_addr  (4'd0),
    .reg_wdata (16'd0),
    .reg_rdata (),
    .band      (band),
    .fine      ({fine_high, fine_low}),
    .div_m     (div_m),
    .ta_en     (ta_en),
    .locked    (),
    .cal_fail  ()
  );

  // CONTROL LOG
  // Each line gives the D of this cycle's conversion and the gear, with the word and integrator
  // registered at this falling edge. They are read from the flops' inputs because the outputs
  // change only after the edge. The word comes from the D of the cycle before (d = 2). Every line
  // is flushed since ngspice can end the run without closing the file.
  always @(negedge ref_clk) begin
    if (rst_n === 1'b1) begin
      $fdisplay(log_file, "%0d %0d %0d %0d %0d %0d", $time, u_top.decoded_error, u_top.decoded_saturated,
                u_top.u_filter.word_next, u_top.u_filter.integrator_next >> 14, u_top.gear);
      $fflush(log_file);
    end
  end

  // APPLIED CODE LOG
  // The banks take band and fine on the rising fb_clk edge, so the falling edge reads the code that
  // the oscillator runs at for the whole period.
  always @(negedge fb_clk) begin
    if (rst_n === 1'b1) begin
      $fdisplay(code_file, "%0d %0d %0d", $time, band, $countones({fine_high, fine_low}));
      $fflush(code_file);
    end
  end

endmodule
