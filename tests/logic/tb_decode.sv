`timescale 1ps/1ps

module tb_decode;

  import bench_pkg::*;

  logic              fallback;
  logic [7:0]        therm_c;
  logic [9:0]        therm_f;
  logic signed [7:0] phase_error;
  logic              saturated;

  tdc_decode u_decode (.*);

  task automatic known(input bit mode, input logic [7:0] c, input logic [9:0] f, input int error,
                       input bit flag);
    fallback = mode;
    therm_c  = c;
    therm_f  = f;
    #1;
    check(phase_error == error && saturated == flag,
          $sformatf("fallback %0d therm_c %b therm_f %b: D = %0d saturated %b, expected %0d and %b",
                    mode, c, f, phase_error, saturated, error, flag));
  endtask

  initial begin
    // KNOWN ANSWERS
    known(1'b0, 8'h0f, 10'h01f, 0, 1'b0);
    known(1'b0, 8'h0f, 10'h000, -5, 1'b0);
    known(1'b0, 8'h0f, 10'h001, -4, 1'b0);
    known(1'b0, 8'h0f, 10'h0ff, 3, 1'b0);
    known(1'b0, 8'h0f, 10'h1ff, 4, 1'b0);
    known(1'b0, 8'h0f, 10'h3ff, 5, 1'b0);
    known(1'b0, 8'h1f, 10'h001, 4, 1'b0);    // the next bin's first step meets fine count 9
    known(1'b0, 8'h07, 10'h3ff, -3, 1'b0);
    known(1'b0, 8'h7f, 10'h000, 19, 1'b0);
    known(1'b0, 8'h01, 10'h003, -27, 1'b0);
    known(1'b0, 8'h00, 10'h000, -37, 1'b1);
    known(1'b0, 8'hff, 10'h3ff, 37, 1'b1);
    known(1'b0, 8'h2b, 10'h215, -1, 1'b0);   // bubbles: 4 and 4 ones
    known(1'b1, 8'h1f, 10'h3ff, 8, 1'b0);
    known(1'b1, 8'h07, 10'h000, -8, 1'b0);
    known(1'b1, 8'h00, 10'h01f, -32, 1'b1);
    known(1'b1, 8'hff, 10'h000, 32, 1'b1);

    // EVERY CODE PAIR, BUBBLES INCLUDED
    for (int mode = 0; mode < 2; mode++) begin
      for (int c = 0; c < 256; c++) begin
        for (int f = 0; f < 1024; f++) begin
          int ones_c;
          int ones_f;
          fallback = mode[0];
          therm_c  = 8'(c);
          therm_f  = 10'(f);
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
