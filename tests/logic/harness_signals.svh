// HARNESS SIGNALS
logic              rst_n;
logic              fallback = 1'b0;
logic              fb_run = 1'b1;
logic [7:0]        tdc_c = 8'h0f;
logic [9:0]        tdc_f = 10'h01f;
logic [6:0]        preset_band = 7'd40;
logic [11:0]       preset_code = 12'd1984;
logic [11:0]       preset_gain = 12'd256;
logic [2:0]        preset_div_m = 3'd2;
logic              ref_clk;
logic              fb_clk;
logic [6:0]        band;
logic [62:0]       fine;
logic [2:0]        div_m;
logic              ta_en;
logic [11:0]       word;
logic [25:0]       integrator;
logic signed [7:0] phase_error;
logic              saturated;
logic              gear;

harness u_harness (.*);

initial rst_n = 1'b0;

// COMMON STEPS
task automatic set_tdc(input int ones_c, input int ones_f);
  tdc_c = therm8(ones_c);
  tdc_f = therm10(ones_f);
endtask

// Reset with the given presets and stop just after the handover edge, the third falling edge
// after the release because of the reset synchroniser. D is registered on the handover edge, so
// a TDC code set before the restart acts from the first update.
task automatic restart(input int code, input int gain);
  preset_code = 12'(code);
  preset_gain = 12'(gain);
  @(posedge ref_clk);
  rst_n = 1'b0;
  #100;
  rst_n = 1'b1;
  repeat (3) @(negedge ref_clk);
  #100;
endtask

// Wait for the next loop update and step past its register delay.
task automatic next_update();
  @(negedge ref_clk);
  #100;
endtask

function automatic real integrator_code();
  return integrator / real'(1 << 20);
endfunction
