`timescale 1ps/1ps

module tb_sign;

  import bench_pkg::*;

  `include "harness_signals.svh"

  // WORD DIRECTION FOR A HELD ERROR
  task automatic sign_case(input bit mode, input int ones_c, input int ones_f, input int direction);
    int error;
    int word_before;
    int total;

    fallback = mode;
    set_tdc(ones_c, ones_f);
    restart(31 * 64, 128);
    error = expected_error(ones_c, ones_f, mode);

    repeat (8) begin
      word_before = word;
      next_update();
      check(phase_error == error, $sformatf("D = %0d, expected %0d", phase_error, error));
      check(direction > 0 ? word > word_before : word < word_before,
            $sformatf("fallback %0d D = %0d: word went from %0d to %0d", mode, phase_error,
                      word_before, word));
    end

    // The dither toggles the code, so its sum over eight fb_clk cycles is compared.
    total = 0;
    repeat (8) begin
      @(posedge fb_clk);
      #100;
      total += count_ones(fine);
    end
    check(direction > 0 ? total > 8 * 31 : total < 8 * 31,
          $sformatf("fallback %0d D = %0d: fine code sum %0d over 8 cycles from 248", mode, phase_error,
                    total));
    set_tdc(4, 5);
  endtask

  initial begin
    sign_case(1'b0, 5, 5, 1);
    sign_case(1'b0, 3, 5, -1);
    sign_case(1'b0, 4, 7, 1);
    sign_case(1'b0, 4, 3, -1);
    sign_case(1'b1, 5, 0, 1);
    sign_case(1'b1, 3, 10, -1);
    finish("tb_sign");
  end

endmodule
