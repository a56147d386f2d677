`timescale 1ps/1ps

module tb_gain;

  import bench_pkg::*;

  `include "harness_signals.svh"

  bit  watch_fine = 1'b0;
  int  fine_moves = 0;

  always @(fine) if (watch_fine) fine_moves++;

  // GAIN AND MODE CHANGES WITH D = 0
  task automatic hold_case(input int code);
    int gains[6] = '{256, 128, 4095, 77, 200, 77};
    int switch_at[6] = '{3, 10, 23, 24, 40, 50};
    int next_switch = 0;

    fallback = 1'b0;
    restart(code, 77);
    watch_fine = 1'b0;
    repeat (3) @(posedge fb_clk);
    #100;
    fine_moves = 0;
    watch_fine = (code % 64) == 0;

    for (int n = 1; n <= 60; n++) begin
      if (next_switch < 6 && n == switch_at[next_switch]) begin
        preset_gain = 12'(gains[next_switch]);
        fallback = next_switch[0];
        next_switch++;
      end
      next_update();
      check(word == code, $sformatf("update %0d, G_b %0d/256: word %0d from %0d", n, preset_gain,
                                    word, code));
      check(integrator == 26'(code) << 14,
            $sformatf("update %0d: integrator %f from %f", n, integrator_code(), code / 64.0));
    end

    check(fine_moves == 0, $sformatf("fine moved %0d times at an integer word", fine_moves));
    watch_fine = 1'b0;
    fallback = 1'b0;
  endtask

  // PROPORTIONAL AND INTEGRAL TERMS AGAINST THE FORMULA
  task automatic formula_case();
    int  gains[7] = '{77, 128, 200, 256, 512, 77, 256};
    int  errors_c[13] = '{4, 4, 5, 3, 4, 0, 8, 4, 8, 8, 8, 0, 4};
    int  errors_f[13] = '{6, 4, 6, 1, 2, 1, 9, 7, 2, 9, 1, 1, 3};
    int  error;
    int  gain;
    int  model_word;
    real model_integrator;
    real proportional;
    real measured;
    bit  tracking;
    bit  saturated_now;
    bit  slipped;
    int  unsaturated;
    int  filter_gear;
    int  previous_error;
    bit  previous_saturated;
    bit  rise_up;
    bit  rise_down;
    bit  armed;
    bit  second;
    bit  fast;
    bit  valid;
    bit  hold;
    bit  hold_used;
    bit  hold_next;
    bit  hold_slipped;
    bit  early;
    bit  late;
    bit  late_before;
    bit  in_range_before;
    int  early_run;
    int  quiet;
    real alpha;

    restart(31 * 64, 77);
    model_integrator = 31.0;
    unsaturated = 0;
    previous_error = 0;
    previous_saturated = 1'b0;
    rise_up = 1'b0;
    rise_down = 1'b0;
    armed = 1'b1;
    second = 1'b0;
    quiet = 0;
    valid = 1'b1;
    hold = 1'b0;
    hold_slipped = 1'b0;
    late_before = 1'b0;
    in_range_before = 1'b1;
    early_run = 0;

    // D and G_b are registered a cycle before the filter uses them, so update n acts on the code
    // and gain set for update n - 1, and the first on the restart's D = 0 and G_b.
    for (int n = 1; n <= 64; n++) begin
      gain  = n == 1 ? 77 : gains[(n - 1) % 7];
      error = n == 1 ? 0 : expected_error(errors_c[(n - 1) % 13], errors_f[(n - 1) % 13], 1'b0);
      preset_gain = 12'(gains[n % 7]);
      set_tdc(errors_c[n % 13], errors_f[n % 13]);
      next_update();

      // The acquisition gear lasts 24 unsaturated updates. A late saturated code followed by an
      // early one is an fb_clk edge slipping past the falling edge: the word crossing holds the
      // filter for that update, and the saturation gear's count starts again.
      tracking = unsaturated >= ACQUIRE_CYCLES;
      saturated_now = n > 1 && (errors_c[(n - 1) % 13] == 0 || errors_c[(n - 1) % 13] == 8);
      slipped = n > 1 && errors_c[n % 13] == 0 && errors_c[(n - 1) % 13] == 8 && !hold;
      if (!saturated_now)
        unsaturated++;

      // The word crossing's handshake, from the coarse code on the update's own edge. The filter
      // sees the flag of the edge before.
      early = errors_c[n % 13] == 0;
      late = errors_c[n % 13] == 8;
      hold_used = hold;
      hold_next = (hold || slipped || (early && early_run == 3))
                  && (early || (late && (hold_slipped || slipped))
                      || (hold_slipped && !early && !late && !in_range_before));
      hold_slipped = (hold_slipped || slipped) && hold_next;
      early_run = early ? (early_run == 3 ? 3 : early_run + 1) : 0;
      late_before = late;
      in_range_before = !early && !late;
      hold = hold_next;
      // Manual start counts as calibrated, so every saturated update takes the saturation gear,
      // with +-32 steps for D. A fast entry after 16 quiet updates takes the two boosts. A slip
      // stops the filter for one update, which clears the gear's state.
      if (slipped) begin
        valid = 1'b0;
        previous_error = 0;
        previous_saturated = 1'b0;
        rise_up = 1'b0;
        rise_down = 1'b0;
        armed = 1'b1;
        second = 1'b0;
        quiet = 0;
        filter_gear = 0;
      end else begin
        if (saturated_now)
          error = error < 0 ? -32 : 32;
        fast = valid && !previous_saturated && (error < 0 ? (error - previous_error <= -12 || rise_down)
                                                          : (error - previous_error >= 12 || rise_up));
        filter_gear = !saturated_now ? 0 : (second ? 3 : (fast && armed ? 2 : (hold_used ? 4 : 1)));
        rise_up = valid && !saturated_now && !previous_saturated && error - previous_error >= 16;
        rise_down = valid && !saturated_now && !previous_saturated && error - previous_error <= -16;
        second = filter_gear == 2;
        if (saturated_now) begin
          quiet = 0;
          if (filter_gear == 2 || filter_gear == 3)
            armed = 1'b0;
        end else if (quiet == 15) begin
          armed = 1'b1;
        end else begin
          quiet++;
        end
        valid = 1'b1;
        previous_error = error;
        previous_saturated = saturated_now;
        filter_step(model_integrator, error, gain, tracking, filter_gear, model_word);
      end
      check(word == model_word, $sformatf("update %0d G_b %0d/256 D %0d: word %0d, expected %0d",
                                          n, gain, error, word, model_word));
      check(integrator_code() == model_integrator,
            $sformatf("update %0d G_b %0d/256 D %0d: integrator %f, expected %f", n, gain, error,
                      integrator_code(), model_integrator));

      // The word is rounded down, so its proportional part lies within one LSB/64 below G_b alpha D.
      alpha = filter_gear == 1 || filter_gear == 4 ? 0.5 : (filter_gear == 2 ? 2.0 : (filter_gear == 3 ? 1.0
              : (tracking ? 0.125 : 0.25)));
      proportional = gain / 256.0 * error * alpha;
      measured = word / 64.0 - integrator_code();
      if (word > 0 && word < 4031 && !slipped)
        check(measured <= proportional && measured > proportional - 1.0 / 64.0,
              $sformatf("update %0d G_b %0d/256 D %0d: proportional %f, expected %f", n, gain,
                        error, measured, proportional));
    end
    set_tdc(4, 5);
  endtask

  initial begin
    hold_case(8 * 64);
    hold_case(31 * 64);
    hold_case(54 * 64);
    hold_case(31 * 64 + 37);
    formula_case();
    finish("tb_gain");
  end

endmodule
