`timescale 1ps/1ps

module tb_delay;

  import bench_pkg::*;

  `include "harness_signals.svh"

  time fb_edges[$];
  time fine_change;

  always @(posedge fb_clk) fb_edges.push_back($time);
  always @(fine) fine_change = $time;

  // STEP RESPONSE FROM TDC TO FINE BANK
  task automatic step_case(input int ones_c, input int ones_f);
    int  code_before;
    int  word_before;

    restart(31 * 64, 256);
    repeat (40) next_update();
    code_before = count_ones(fine);
    word_before = word;
    check(code_before == 31, $sformatf("code %0d before the step", code_before));

    // The TDC shows the step in cycle k, D is registered at ref falling of cycle k and the word
    // takes it at ref falling of cycle k + 1.
    fine_change = 0;
    set_tdc(ones_c, ones_f);
    next_update();
    check(phase_error == expected_error(ones_c, ones_f, 1'b0),
          $sformatf("D %0d registered at the step's falling edge", phase_error));
    check(word == word_before, "word moved at the step's own falling edge");
    next_update();
    check(word != word_before, "word did not take the step one falling edge later");
    check(fine_change == 0 && count_ones(fine) == code_before,
          "fine moved before the fb_clk edge of cycle k + 2");

    // The fine bank must move exactly on the fb_clk rising edge of cycle k + 2 (loop delay d = 2).
    fb_edges.delete();
    next_update();
    check(fb_edges.size() == 1, $sformatf("%0d fb_clk edges in one cycle", fb_edges.size()));
    check(fine_change != 0, "fine unchanged on the fb_clk edge of cycle k + 2");
    check(fine_change == fb_edges[0],
          $sformatf("fine changed at %0t, fb_clk of cycle k + 2 rose at %0t", fine_change, fb_edges[0]));
    check(count_ones(fine) == word[11:6] || count_ones(fine) == word[11:6] + 1,
          $sformatf("fine code %0d for word %0d/64", count_ones(fine), word));
    check(count_ones(fine) != code_before, "fine code unchanged two cycles after the step");
    set_tdc(4, 5);
  endtask

  initial begin
    step_case(5, 6);
    step_case(3, 4);
    step_case(8, 9);
    step_case(2, 5);
    finish("tb_delay");
  end

endmodule
