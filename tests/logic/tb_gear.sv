`timescale 1ps/1ps

module tb_gear;

  import bench_pkg::*;

  `include "harness_signals.svh"

  // INTEGRATOR STEP PER UPDATE FOR A HELD ERROR
  task automatic gear_case(input int gain, input int ones_c, input int ones_f);
    int  error;
    int  acquisition_updates = 0;
    real previous;
    real increment;
    real expected;
    real proportional;

    set_tdc(ones_c, ones_f);
    restart(31 * 64, gain);
    check(gear == 1'b0, "tracking gear at handover");
    check(integrator_code() == 31.0, $sformatf("integrator %f after handover", integrator_code()));
    error = expected_error(ones_c, ones_f, 1'b0);

    for (int n = 1; n <= 40; n++) begin
      previous = integrator_code();
      next_update();
      increment = integrator_code() - previous;
      expected = gain / 256.0 * error / (n <= ACQUIRE_CYCLES ? 32.0 : 256.0);
      check(increment == expected, $sformatf("G_b %0d/256 D %0d update %0d: integrator increment %e, expected %e",
                                        gain, error, n, increment, expected));
      check(increment != 0.0, $sformatf("G_b %0d/256 D %0d update %0d: no integrator increment", gain, error, n));
      if (increment == gain / 256.0 * error / 32.0)
        acquisition_updates++;

      proportional = word / 64.0 - integrator_code();
      expected = gain / 256.0 * error / (n <= ACQUIRE_CYCLES ? 4.0 : 8.0);
      check(proportional <= expected && proportional > expected - 1.0 / 64.0,
            $sformatf("update %0d: proportional %f, expected %f", n, proportional, expected));
      check(gear == (n >= ACQUIRE_CYCLES), $sformatf("gear %0d after update %0d", gear, n));
    end

    check(acquisition_updates == ACQUIRE_CYCLES,
          $sformatf("acquisition gains held for %0d updates", acquisition_updates));
    set_tdc(4, 5);
  endtask

  initial begin
    gear_case(256, 4, 8);
    gear_case(77, 4, 6);
    gear_case(200, 3, 2);
    finish("tb_gear");
  end

endmodule
