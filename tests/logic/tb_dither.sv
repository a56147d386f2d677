`timescale 1ps/1ps

module tb_dither;

  import bench_pkg::*;

  `include "harness_signals.svh"

  // AVERAGE OVER 64 FB_CLK CYCLES
  task automatic average_case(input int whole, input int fraction);
    int code;
    int total;
    int word_q6;

    word_q6 = 64 * whole + fraction;
    restart(word_q6, 256);
    repeat (30) next_update();
    check(word == word_q6, $sformatf("word %0d/64 moved from preset %0d/64 with D = 0", word, word_q6));

    for (int window = 0; window < 3; window++) begin
      total = 0;
      repeat (64) begin
        @(posedge fb_clk);
        #100;
        code = count_ones(fine);
        check(code == whole || code == whole + 1,
              $sformatf("code %0d outside %0d and %0d", code, whole, whole + 1));
        total += code;
      end
      check(total >= word_q6 - 1 && total <= word_q6 + 1,
            $sformatf("word %0d + %0d/64: 64-cycle average %0d/64", whole, fraction, total));
      repeat (window + 5) @(posedge fb_clk);
    end
  endtask

  initial begin
    average_case(31, 1);
    average_case(31, 63);
    average_case(31, 32);
    average_case(31, 0);
    average_case(10, 17);
    average_case(0, 1);
    average_case(0, 63);
    average_case(62, 1);
    average_case(62, 63);
    average_case(54, 45);
    finish("tb_dither");
  end

endmodule
