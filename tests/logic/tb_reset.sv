`timescale 1ps/1ps

module tb_reset;

  import bench_pkg::*;

  `include "harness_signals.svh"

  int samples = 0;

  // Each output is tested alone, because Icarus 13 misreads $isunknown on concatenations wider
  // than 64 bits.
  function automatic bit outputs_known();
    return !($isunknown(band) || $isunknown(fine) || $isunknown(div_m) || $isunknown(ta_en));
  endfunction

  // EVERY OUTPUT KNOWN FROM THE FIRST PICOSECOND
  initial begin
    #1;
    forever begin
      check(outputs_known(),
            $sformatf("unknown output: band %b div_m %b ta_en %b fine %b", band, div_m, ta_en, fine));
      samples++;
      #50;
    end
  end

  always @(band or fine or div_m or ta_en)
    if ($time > 0)
      #0 check(outputs_known(), "unknown output after a change");

  task automatic expect_presets(input string when);
    check(band == preset_band && div_m == preset_div_m && count_ones(fine) == preset_code[11:6]
          && fine == (63'h1 << preset_code[11:6]) - 63'h1,
          $sformatf("%s: band %0d div_m %0d fine code %0d are not the presets", when, band, div_m,
                    count_ones(fine)));
    // The mode is a register, so the amplifier is on in reset whatever the held mode.
    check(ta_en == (!rst_n || !fallback), $sformatf("%s: ta_en %b with fallback %b", when, ta_en,
                                                    fallback));
  endtask

  initial begin
    preset_band  = 7'd93;
    preset_code  = 12'(45 * 64 + 11);
    preset_div_m = 3'd4;

    // HELD IN RESET WITH CLOCKS RUNNING
    #10;
    expect_presets("in reset");
    repeat (4) @(posedge ref_clk);
    expect_presets("in reset after clocks");

    // RELEASED WITH FB_CLK STOPPED
    fb_run = 1'b0;
    #100;
    rst_n = 1'b1;
    repeat (6) next_update();
    expect_presets("handover without fb_clk");

    // FB_CLK STARTS
    fb_run = 1'b1;
    @(posedge fb_clk);
    #100;
    expect_presets("first fb_clk edge after handover");
    repeat (30) next_update();
    check(band == preset_band && div_m == preset_div_m, "band or div_m lost after handover");
    check(count_ones(fine) == 45 || count_ones(fine) == 46,
          $sformatf("fine code %0d after handover", count_ones(fine)));

    // RESET AGAIN IN MID-RUN, THEN IN FALLBACK
    #1234;
    rst_n = 1'b0;
    #100;
    expect_presets("second reset");
    fallback = 1'b1;
    #100;
    expect_presets("second reset in fallback");
    rst_n = 1'b1;
    repeat (30) next_update();

    check(samples > 1000, $sformatf("only %0d samples", samples));
    finish("tb_reset");
  end

endmodule
