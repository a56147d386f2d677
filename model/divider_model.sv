// Divide-by-2(8 + div_m) of the DCO phase, with the measured delay and the divider's program latch.
`timescale 1ps/1fs

module divider_model (
  input  real        period_ps,        // present DCO period
  input  logic [2:0] div_m,
  input  int         seed,             // 0 leaves the DCO noiseless
  output logic       fb_clk
);

  import model_params::*;

  real delay_ps;                      // last DCO edge of a count to fb_clk
  real latch_periods;                 // DCO periods before the end of a count where the latch closes
  real jitter_ps;                     // rms period jitter of the DCO

  real             phase;             // DCO periods since the first edge of this count
  logic [2:0]      program_bits;      // div_m of the count in progress
  logic [2:0]      latched;           // div_m of the next count
  longint unsigned noise_state;

  // PARAMETERS
  initial begin
    delay_ps      = scalar("divider_delay_ps");
    jitter_ps     = scalar("dco_jitter_ps");
    latch_periods = scalar("divider_latch_periods");
    if (delay_ps < 0.0 || jitter_ps < 0.0)
      $fatal(1, "divider_model: negative delay or jitter");
    if (latch_periods <= 0.0 || latch_periods >= 8.0)
      $fatal(1, "divider_model: the latch must close in the second half of the shortest count");
  end

  // PHASE ACCUMULATION
  // The period is sampled at every step, and a step ends just after each fb_clk edge, where the
  // logic loads a new word, so a new period starts within a femtosecond of its edge.
  task automatic advance_to(input real target);
    if (target > phase) begin
      #((target - phase) * period_ps);
      phase = target;
    end
  endtask

  task automatic advance_by_time(input real time_ps);
    #(time_ps);
    phase += time_ps / period_ps;
  endtask

  // COUNT CYCLES
  // The latch passes div_m until it closes near the end of a count, and the value it holds sets the
  // length of the following count. So div_m launched on an fb_clk edge counts from the next one.
  initial begin
    real modulus;
    real noise;
    real draw;

    fb_clk = 1'b0;
    phase = 0.0;
    wait (period_ps > 0.0);
    #1;
    noise_state = seed_state(seed, 2);
    program_bits = div_m;

    forever begin
      modulus = 2.0 * (8.0 + real'(program_bits));
      phase = 0.0;
      advance_by_time(delay_ps);
      fb_clk = 1'b1;
      advance_by_time(0.001);

      advance_to(modulus / 2.0);
      fb_clk = 1'b0;

      advance_to(modulus - latch_periods);
      latched = div_m;

      // white period jitter accumulates over the count
      noise = 0.0;
      if (seed != 0 && jitter_ps > 0.0) begin
        gaussian(noise_state, draw);
        noise = jitter_ps * $sqrt(modulus) * draw / period_ps;
      end
      advance_to(modulus + noise);
      program_bits = latched;
    end
  end

endmodule
