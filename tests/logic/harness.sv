`timescale 1ps/1ps

module harness #(
  parameter int FB_OFFSET = 40  // fb_clk rising edge after ref_clk rising, ps
) (
  input  logic              rst_n,
  input  logic              fallback,
  input  logic              fb_run,
  input  logic [7:0]        tdc_c,        // next TDC conversion
  input  logic [9:0]        tdc_f,
  input  logic [6:0]        preset_band,
  input  logic [11:0]       preset_code,
  input  logic [11:0]       preset_gain,
  input  logic [2:0]        preset_div_m,
  output logic              ref_clk,
  output logic              fb_clk,
  output logic [6:0]        band,
  output logic [62:0]       fine,
  output logic [2:0]        div_m,
  output logic              ta_en,
  output logic [11:0]       word,
  output logic [25:0]       integrator,
  output logic signed [7:0] phase_error,
  output logic              saturated,
  output logic              gear
);

  import bench_pkg::*;

  logic [7:0] therm_c;
  logic [9:0] therm_f;
  logic       fb_phase;
  int         fb_offset;

  // CLOCKS
  initial begin
    ref_clk = 1'b0;
    #(REF_PERIOD / 4);
    forever begin
      ref_clk = 1'b1;
      #(REF_PERIOD / 2);
      ref_clk = 1'b0;
      #(REF_PERIOD / 2);
    end
  end

  initial begin
    fb_offset = FB_OFFSET;
    void'($value$plusargs("fb_offset=%d", fb_offset));
    fb_phase = 1'b0;
    #(REF_PERIOD / 4 + fb_offset);
    forever begin
      fb_phase = 1'b1;
      #(REF_PERIOD / 2);
      fb_phase = 1'b0;
      #(REF_PERIOD / 2);
    end
  end

  assign fb_clk = fb_phase & fb_run;

  // WATCHDOG
  initial begin
    #(REF_PERIOD * 10000);
    $fatal(1, "bench still running after 10000 reference cycles");
  end

  // TDC OUTPUTS SETTLE 1.4 NS AFTER REF
  initial begin
    therm_c = therm8(4);
    therm_f = therm10(5);
  end

  always @(posedge ref_clk) begin
    #1400;
    therm_c = tdc_c;
    therm_f = tdc_f;
  end

  // DEVICE
  // The registers are held at the harness presets, as the co-simulation wrapper holds them.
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
    .fine      (fine),
    .div_m     (div_m),
    .ta_en     (ta_en),
    .locked    (),
    .cal_fail  ()
  );

  // Icarus follows a forced signal but evaluates a forced expression only once.
  logic [2:0] held_ctrl;
  logic [4:0] held_ratio;

  assign held_ctrl  = {1'b1, fallback, 1'b1};
  assign held_ratio = 5'd16 + {1'b0, preset_div_m, 1'b0};

  initial begin
    force u_top.u_regs.ctrl        = held_ctrl;
    force u_top.u_regs.manual_band = preset_band;
    force u_top.u_regs.manual_code = preset_code;
    force u_top.u_regs.manual_gain = preset_gain;
    force u_top.u_ratio.ratio      = held_ratio;
  end

  // PROBES
  assign word        = u_top.word;
  assign integrator  = u_top.u_filter.integrator;
  assign phase_error = u_top.phase_error;
  assign saturated   = u_top.saturated;
  assign gear        = u_top.gear;

endmodule
