`timescale 1ps/1ps

module tb_reset_top;

  logic        ref_clk = 1'b0;
  logic        fb_run = 1'b0;
  logic        fb_phase = 1'b0;
  logic        fb_clk;
  logic        rst_n;
  logic [7:0]  therm_c = 8'h0f;
  logic [9:0]  therm_f = 10'h01f;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [6:0]  band;
  logic [62:0] fine;
  logic [2:0]  div_m;
  logic        ta_en;
  logic        locked;
  logic        cal_fail;

  pll_top u_top (.*);

  initial rst_n = 1'b0;

  // CLOCKS
  always #2000 ref_clk = !ref_clk;

  initial begin
    #1040;
    forever #2000 fb_phase = !fb_phase;
  end

  assign fb_clk = fb_phase & fb_run;

  // EVERY OUTPUT, AND EVERY REGISTER ON THE READ PORT, SAMPLED EVERY 50 PS
  // Each output is tested alone, because Icarus 13 misreads $isunknown on concatenations wider
  // than 64 bits.
  int unknowns = 0;
  int samples = 0;

  initial begin
    forever begin
      #50;
      samples++;
      if ($isunknown(band) || $isunknown(fine[62:32]) || $isunknown(fine[31:0]) || $isunknown(div_m)
          || $isunknown(ta_en) || $isunknown(locked) || $isunknown(cal_fail)
          || $isunknown(reg_rdata)) begin
        unknowns++;
        if (unknowns <= 10)
          $display("unknown at %0t ps: band %b div_m %b ta_en %b locked %b cal_fail %b rdata %b",
                   $time, band, div_m, ta_en, locked, cal_fail, reg_rdata);
      end
    end
  end

  always @(negedge ref_clk)
    if (!reg_write)
      reg_addr <= reg_addr + 4'd1;

  task automatic write_register(input int address, input int data);
    @(negedge ref_clk);
    reg_write = 1'b1;
    reg_addr  = 4'(address);
    reg_wdata = 16'(data);
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  // SEQUENCE
  initial begin
    repeat (8) @(posedge ref_clk);
    fb_run = 1'b1;
    repeat (8) @(posedge ref_clk);
    fb_run = 1'b0;
    #700;
    rst_n = 1'b1;
    repeat (16) @(posedge ref_clk);
    fb_run = 1'b1;
    repeat (16) @(posedge ref_clk);
    write_register(1, 20);
    write_register(0, 1);
    repeat (300) @(posedge ref_clk);
    write_register(0, 0);
    repeat (16) @(posedge ref_clk);
    #1234;
    rst_n = 1'b0;
    repeat (16) @(posedge ref_clk);
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
