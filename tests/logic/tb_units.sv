`timescale 1ps/1ps

module tb_units;

  import bench_pkg::*;

  logic ref_clk = 1'b0;
  logic fb_clk = 1'b0;
  logic rst_n;
  int   fb_half = 1600;
  bit   fb_running = 1'b0;

  always #(REF_PERIOD / 2) ref_clk = !ref_clk;

  initial forever begin
    #(fb_half);
    fb_clk = fb_running ? !fb_clk : 1'b0;
  end

  initial begin
    rst_n = 1'b0;
    #5000;
    rst_n = 1'b1;
  end

  // DIVIDER
  logic        divide_start = 1'b0;
  logic [23:0] numerator = '0;
  logic [9:0]  denominator = '0;
  logic        divide_done;
  logic [23:0] quotient;

  divide #(.NUMERATOR_BITS(24), .DENOMINATOR_BITS(10)) u_divide (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   (numerator),
    .denominator (denominator),
    .done        (divide_done),
    .quotient    (quotient)
  );

  task automatic divide_case(input int top, input int bottom);
    int expected;
    @(negedge ref_clk);
    #100;
    numerator    = 24'(top);
    denominator  = 10'(bottom);
    divide_start = 1'b1;
    @(negedge ref_clk);
    #100;
    divide_start = 1'b0;
    @(posedge divide_done);
    #100;
    expected = bottom == 0 ? 24'hffffff : top / bottom;
    check(quotient == 24'(expected), $sformatf("%0d / %0d = %0d, expected %0d", top, bottom, quotient,
                                               expected));
  endtask

  // LOCK DETECT
  logic              lock_run = 1'b0;
  logic              lock_fallback = 1'b0;
  logic signed [7:0] lock_error = '0;
  logic              lock_saturated = 1'b0;
  logic              locked;
  logic              lock_lost;
  int                lost_pulses = 0;

  lock_detect u_lock (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .run         (lock_run),
    .fallback    (lock_fallback),
    .phase_error (lock_error),
    .saturated   (lock_saturated),
    .locked      (locked),
    .lock_lost   (lock_lost)
  );

  always @(negedge ref_clk) if (lock_lost) lost_pulses++;

  // One block of 32 errors after a restart; returns the lock flag after the block.
  int errors[32];

  task automatic lock_block(input bit fallback, input int saturated_at, output bit result);
    @(posedge ref_clk);
    lock_run = 1'b0;
    lock_fallback = fallback;
    @(posedge ref_clk);
    lock_run = 1'b1;
    for (int k = 0; k < 32; k++) begin
      lock_error = 8'(errors[k]);
      lock_saturated = k == saturated_at;
      @(posedge ref_clk);
    end
    lock_saturated = 1'b0;
    lock_error = '0;
    #100;
    result = locked;
  endtask

  task automatic lock_cases();
    bit result;

    // the window is +-6 fine steps on the block mean, both signs
    foreach (errors[k]) errors[k] = 6;
    lock_block(1'b0, -1, result);
    check(result, "mean 6: no lock");
    foreach (errors[k]) errors[k] = k == 0 ? 7 : 6;
    lock_block(1'b0, -1, result);
    check(!result, "mean 6 + 1/32: lock");
    foreach (errors[k]) errors[k] = k % 2 == 0 ? -20 : 8;
    lock_block(1'b0, -1, result);
    check(result, "mean -6 from -20 and 8: no lock");
    foreach (errors[k]) errors[k] = -7;
    lock_block(1'b0, -1, result);
    check(!result, "mean -7: lock");
    foreach (errors[k]) errors[k] = 0;
    lock_block(1'b0, 17, result);
    check(!result, "one saturated cycle: lock");

    // fallback widens the window to one coarse step
    foreach (errors[k]) errors[k] = 8;
    lock_block(1'b1, -1, result);
    check(result, "fallback mean 8: no lock");
    foreach (errors[k]) errors[k] = k < 16 ? 16 : 8;
    lock_block(1'b1, -1, result);
    check(!result, "fallback mean 12: lock");

    // loss of lock needs four saturated cycles in a row, and only after lock
    foreach (errors[k]) errors[k] = 0;
    lock_block(1'b0, -1, result);
    check(result, "zero errors: no lock");
    lost_pulses = 0;
    repeat (2) begin
      lock_saturated = 1'b1;
      repeat (3) @(posedge ref_clk);
      lock_saturated = 1'b0;
      @(posedge ref_clk);
    end
    #100;
    check(locked && lost_pulses == 0, "three saturated cycles dropped lock");
    lock_saturated = 1'b1;
    repeat (4) @(posedge ref_clk);
    lock_saturated = 1'b0;
    @(negedge ref_clk);
    #100;
    check(!locked && lost_pulses == 1, $sformatf("four saturated cycles: locked %b, %0d pulses",
                                                 locked, lost_pulses));
    lock_saturated = 1'b1;
    repeat (10) @(posedge ref_clk);
    lock_saturated = 1'b0;
    @(posedge ref_clk);
    check(lost_pulses == 1, "loss of lock reported while not locked");
    lock_run = 1'b0;
  endtask

  // FREQUENCY COUNTER
  logic        count_start = 1'b0;
  logic [13:0] count_cycles = 14'd256;
  logic        count_done;
  logic [15:0] count;

  freq_count u_count (
    .ref_clk (ref_clk),
    .fb_clk  (fb_clk),
    .rst_n   (rst_n),
    .rst_fb_n (rst_n),
    .start   (count_start),
    .cycles  (count_cycles),
    .done    (count_done),
    .count   (count)
  );

  task automatic count_case(input int half_ps, input bit running, input int window, input int expected);
    fb_half = half_ps;
    fb_running = running;
    repeat (4) @(negedge ref_clk);
    #100;
    count_cycles = 14'(window);
    count_start = 1'b1;
    @(negedge ref_clk);
    #100;
    count_start = 1'b0;
    @(posedge count_done);
    #100;
    check(int'(count) >= expected - 1 && int'(count) <= expected + 1,
          $sformatf("fb half period %0d ps over %0d cycles: %0d edges, expected %0d", half_ps, window,
                    count, expected));
  endtask

  // TDC CALIBRATION
  // A phase model in TDC steps. The DCO runs r steps a cycle fast, and the fine code is a
  // first-order sigma-delta of the word 31 + fraction + walk + G_b D / 16. A code c moves the fb
  // edge by (c - word at rest) / G steps over the next cycle, so K_tdc = G dC / N.
  logic                calibration_start = 1'b0;
  logic signed [7:0]   calibration_error = '0;
  logic                calibration_saturated = 1'b0;
  logic [5:0]          applied_code = 6'd31;
  logic signed [7:0]   decoded_error = '0;
  logic                decoded_saturated = 1'b0;
  logic                walking;
  logic signed [13:0]  walk;
  logic                calibration_done;
  logic                calibration_fail;
  logic [15:0]         tdc_constant;
  logic [15:0]         step_fs;
  bit                  calibration_passed;
  bit                  calibration_failed;

  always @(negedge ref_clk) begin
    if (calibration_done)
      calibration_passed = 1'b1;
    if (calibration_fail)
      calibration_failed = 1'b1;
  end

  tdc_cal u_calibration (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .start        (calibration_start),
    .clock_enable (),
    .phase_error  (calibration_error),
    .saturated    (calibration_saturated),
    .applied_code (applied_code),
    .gain         (12'd137),
    .ratio        (5'd20),
    .band_slope   (10'd111),
    .walking      (walking),
    .walk         (walk),
    .done         (calibration_done),
    .fail         (calibration_fail),
    .tdc_constant (tdc_constant),
    .step_fs      (step_fs)
  );

  task automatic calibration_case(input real gain, input real drift, input real start,
                                  input real fraction, input bit expect_fail);
    real phase;
    real expected;
    real rest;
    real accumulator;
    real word;
    int  rounded;
    int  code;

    phase = start;
    decoded_error = '0;
    decoded_saturated = 1'b0;
    rest = 31.0 + fraction;
    accumulator = 0.0;
    code = 31;
    calibration_passed = 1'b0;
    calibration_failed = 1'b0;
    @(negedge ref_clk);
    #100;
    calibration_start = 1'b1;
    @(negedge ref_clk);
    #100;
    calibration_start = 1'b0;
    while (!calibration_passed && !calibration_failed) begin
      @(posedge ref_clk);
      if (walking) begin
        phase = phase + drift - (real'(code) - rest) / gain;
        // the walk and the weak proportional path of the filter
        word = rest + real'(walk) / 64.0 + 137.0 / 256.0 * real'(calibration_error) / 16.0;
      end else begin
        // the loop is closed between shots and brings the phase back
        phase = start;
        word = rest;
      end
      accumulator += word - $floor(word);
      code = int'($floor(word));
      if (accumulator >= 1.0) begin
        accumulator -= 1.0;
        code++;
      end
      #50;
      applied_code = 6'(code);
      // D reaches the unit a cycle after its conversion, as from pll_top's register
      calibration_saturated = decoded_saturated;
      calibration_error = decoded_error;
      rounded = int'($floor(phase + 0.5));
      decoded_saturated = rounded > 31 || rounded < -31;
      decoded_error = 8'(rounded > 36 ? 36 : (rounded < -36 ? -36 : rounded));
      @(negedge ref_clk);
      #100;
    end
    #100;
    calibration_saturated = 1'b0;
    calibration_error = '0;
    expected = gain * 111.0 / 20.0 * 4096.0;
    if (expect_fail)
      check(calibration_failed && !calibration_passed,
            $sformatf("G %.3f drift %.2f: no failure (K %0d)", gain, drift, tdc_constant));
    else
      check(calibration_passed && real'(tdc_constant) > 0.98 * expected
            && real'(tdc_constant) < 1.02 * expected,
            $sformatf("G %.3f drift %.2f: K %0d, expected %.0f, fail %b", gain, drift, tdc_constant,
                      expected, calibration_failed));
  endtask

  // REGISTERS
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [2:0]  ctrl;
  logic        recalibrate;
  logic        ratio_request;
  logic [15:0] ratio_value;
  logic [7:0]  gain_acquire;
  logic [7:0]  gain_track;
  logic [6:0]  manual_band;
  logic [11:0] manual_code;
  logic [11:0] manual_gain;
  logic        lock_lost_clear;
  logic        ratio_error_clear;

  regs u_regs (
    .ref_clk           (ref_clk),
    .rst_n             (rst_n),
    .reg_write         (reg_write),
    .reg_addr          (reg_addr),
    .reg_wdata         (reg_wdata),
    .reg_rdata         (reg_rdata),
    .status            (16'h00a5),
    .tdc_step          (16'd1312),
    .loop_gain         (16'd122),
    .band              (16'd98),
    .code              (16'd1984),
    .table_range       (16'h2350),
    .drift             (16'h0102),
    .ratio             (5'd22),
    .ctrl              (ctrl),
    .recalibrate       (recalibrate),
    .ratio_request     (ratio_request),
    .ratio_value       (ratio_value),
    .gain_acquire      (gain_acquire),
    .gain_track        (gain_track),
    .manual_band       (manual_band),
    .manual_code       (manual_code),
    .manual_gain       (manual_gain),
    .lock_lost_clear   (lock_lost_clear),
    .ratio_error_clear (ratio_error_clear)
  );

  task automatic read_case(input int address, input int expected);
    @(negedge ref_clk);
    reg_addr = 4'(address);
    @(posedge ref_clk);
    #100;
    check(reg_rdata == 16'(expected), $sformatf("register %0d reads 0x%04x, expected 0x%04x", address,
                                                reg_rdata, expected));
  endtask

  task automatic write_case(input int address, input int data);
    @(negedge ref_clk);
    reg_addr  = 4'(address);
    reg_wdata = 16'(data);
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  int recalibrations = 0;

  always @(posedge ref_clk) if (recalibrate) recalibrations++;

  task automatic register_cases();
    int reset_values[16] = '{0, 22, 'h52, 'h83, 64, 1984, 128, 'h00a5, 1312, 122, 98, 1984, 'h2350,
                             'h0102, 0, 0};
    for (int address = 0; address < 16; address++)
      read_case(address, reset_values[address]);

    // READ LATENCY
    // A new address shows on reg_rdata only from the next rising edge.
    read_case(8, 1312);
    @(negedge ref_clk);
    reg_addr = 4'd10;
    #100;
    check(reg_rdata == 16'd1312, $sformatf("read data 0x%04x before the rising edge", reg_rdata));
    @(posedge ref_clk);
    #100;
    check(reg_rdata == 16'd98, $sformatf("read data 0x%04x after the rising edge", reg_rdata));
    write_case(0, 16'hffff);
    read_case(0, 7);
    write_case(2, 16'h1234);
    read_case(2, 16'h34);
    write_case(4, 16'hffff);
    read_case(4, 127);
    write_case(5, 16'hffff);
    read_case(5, 4095);
    write_case(6, 16'h0123);
    read_case(6, 16'h0123);
    write_case(7, 16'hffff);
    read_case(7, 16'h00a5);
    check(ctrl == 3'd7 && gain_acquire == 8'h34 && manual_band == 7'd127, "register outputs");
    recalibrations = 0;
    write_case(0, 16'h0009);
    write_case(0, 16'h0001);
    repeat (2) @(negedge ref_clk);
    check(recalibrations == 1, $sformatf("%0d recalibration pulses for one write", recalibrations));
    read_case(0, 1);
    fork
      write_case(1, 16'd24);
      begin
        @(posedge ratio_request);
        #100;
        check(ratio_value == 16'd24, $sformatf("ratio request carries %0d", ratio_value));
      end
    join
    read_case(1, 22);
  endtask

  // RUN
  initial begin
    @(posedge rst_n);
    repeat (2) @(negedge ref_clk);

    divide_case(0, 1);
    divide_case(16777215, 1);
    divide_case(16777215, 1023);
    divide_case(1000, 0);
    divide_case(3968 * 17, 62);
    divide_case(1022, 1023);
    for (int k = 0; k < 40; k++)
      divide_case((k * 2654435761) & 24'hffffff, 1 + (k * 40503) % 1023);

    lock_cases();

    count_case(1600, 1'b1, 256, 320);
    count_case(1600, 1'b1, 2048, 2560);
    count_case(2000, 1'b1, 32, 32);
    count_case(2500, 1'b1, 8192, 6554);
    count_case(1600, 1'b0, 256, 0);

    // provisional gain 137/256 walks 17/64 code a cycle; G is the true code per TDC step
    calibration_case(0.468, 0.0, 0.0, 0.0, 1'b0);
    calibration_case(0.468, 0.1, 4.0, 0.3, 1'b0);
    calibration_case(0.468, -0.1, -4.0, 0.7, 1'b0);
    calibration_case(0.25, 0.05, 0.0, 0.55, 1'b0);
    calibration_case(0.8, -0.05, 0.0, 0.9, 1'b0);
    calibration_case(0.468, 2.5, 0.0, 0.0, 1'b1);
    calibration_case(0.02, 0.0, 0.0, 0.0, 1'b1);

    register_cases();
    finish("tb_units");
  end

endmodule
