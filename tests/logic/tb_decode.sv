`timescale 1ps/1ps

module tb_decode;

  import bench_pkg::*;

  logic              fallback;
  logic [7:0]        therm_c;
  logic [7:0]        therm_f;
  logic signed [7:0] phase_error;
  logic              saturated;

  tdc_decode u_decode (.*);

  // EVERY CODE PAIR, BUBBLES INCLUDED
  initial begin
    for (int mode = 0; mode < 2; mode++) begin
      for (int c = 0; c < 256; c++) begin
        for (int f = 0; f < 256; f++) begin
          int ones_c;
          int ones_f;
          fallback = mode[0];
          therm_c  = 8'(c);
          therm_f  = 8'(f);
          ones_c   = $countones(therm_c);
          ones_f   = $countones(therm_f);
          #1;
          check(phase_error == expected_error(ones_c, ones_f, fallback),
                $sformatf("fallback %0d therm_c %b therm_f %b: D = %0d", fallback, therm_c, therm_f,
                          phase_error));
          check(saturated == (ones_c == 0 || ones_c == 8),
                $sformatf("therm_c %b: saturated = %b", therm_c, saturated));
        end
      end
    end
    finish("tb_decode");
  end

endmodule
