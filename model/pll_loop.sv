// Real-number loop around the unchanged loop logic, built with Verilator 5.046 (--binary --timing).
`timescale 1ps/1fs

module pll_loop #(
  parameter real REFERENCE_PERIOD_PS = 4000.0
) (
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  input  real         reference_phase_ps,   // added to every reference edge
  input  real         temperature_c,
  input  int          seed,                 // phase noise seed, 0 for a noiseless run
  output logic        ref_clk,
  output logic        fb_clk,
  output real         phase_error_ps,       // fb - ref less the lock offset, set on each ref fall
  output logic        locked,
  output logic        cal_fail,
  output logic [6:0]  band,
  output logic [62:0] fine,
  output logic [2:0]  div_m
);

  import model_params::*;

  wire  [7:0] therm_c;        // nets, so that a bench may force them in any simulator
  wire  [9:0] therm_f;
  logic       ta_en;
  real        period_ps;
  real        lock_ps;
  real        reference_jitter_ps;

  // LOOP LOGIC
  pll_top u_logic (
    .ref_clk   (ref_clk),
    .fb_clk    (fb_clk),
    .rst_n     (rst_n),
    .therm_c   (therm_c),
    .therm_f   (therm_f),
    .reg_write (reg_write),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .band      (band),
    .fine      (fine),
    .div_m     (div_m),
    .ta_en     (ta_en),
    .locked    (locked),
    .cal_fail  (cal_fail)
  );

  // ANALOG BLOCKS
  dco_model u_dco (
    .band          (band),
    .fine          (fine),
    .temperature_c (temperature_c),
    .period_ps     (period_ps)
  );

  divider_model u_divider (
    .period_ps (period_ps),
    .div_m     (div_m),
    .seed      (seed),
    .fb_clk    (fb_clk)
  );

  tdc_model u_tdc (
    .ref_clk             (ref_clk),
    .fb_clk              (fb_clk),
    .ta_en               (ta_en),
    .temperature_c       (temperature_c),
    .reference_period_ps (REFERENCE_PERIOD_PS),
    .therm_c             (therm_c),
    .therm_f             (therm_f),
    .lock_ps             (lock_ps)
  );

  // REFERENCE
  // Edges sit on a fixed grid plus the phase input and white jitter. The phase input is sampled a
  // quarter period after each falling edge for the next rising edge, so a testbench can set it on
  // the falling edge, and it may move by up to a quarter period from one edge to the next.
  initial begin
    longint unsigned noise_state;
    longint          edge_index;
    real             next_ps;
    real             jitter_ps;
    real             draw;

    // the seed is read after the testbench has set it at time 0
    reference_jitter_ps = scalar("reference_jitter_ps");
    #1;
    noise_state = seed_state(seed, 1);
    ref_clk = 1'b0;
    edge_index = 1;
    forever begin
      jitter_ps = 0.0;
      if (seed != 0) begin
        gaussian(noise_state, draw);
        jitter_ps = reference_jitter_ps * draw;
      end
      next_ps = real'(edge_index) * REFERENCE_PERIOD_PS + reference_phase_ps + jitter_ps;
      if (next_ps <= $realtime)
        $fatal(1, "pll_loop: reference phase moved back by more than a quarter period");
      #(next_ps - $realtime);
      ref_clk = 1'b1;
      #(REFERENCE_PERIOD_PS / 2.0);
      ref_clk = 1'b0;
      #(REFERENCE_PERIOD_PS / 4.0);
      edge_index++;
    end
  end

  // PHASE ERROR
  real fb_last_ps = -1.0e9;
  real fb_before_ps = -1.0e9;
  real reference_edge_ps = 0.0;

  always @(posedge fb_clk) begin
    fb_before_ps = fb_last_ps;
    fb_last_ps = $realtime;
  end

  always @(posedge ref_clk)
    reference_edge_ps = $realtime;

  // The fb edge nearest the reference edge is taken; with none within half a period the error
  // reads half a period, which counts as a slip.
  always @(negedge ref_clk) begin
    real early;
    real late;
    early = fb_before_ps - reference_edge_ps;
    late = fb_last_ps - reference_edge_ps;
    if (late > -REFERENCE_PERIOD_PS / 2.0 && (late < -early || early <= -REFERENCE_PERIOD_PS / 2.0))
      phase_error_ps = late - lock_ps;
    else if (early > -REFERENCE_PERIOD_PS / 2.0)
      phase_error_ps = early - lock_ps;
    else
      phase_error_ps = REFERENCE_PERIOD_PS / 2.0;
  end

endmodule
