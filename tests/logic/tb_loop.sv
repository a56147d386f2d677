`timescale 1ps/1fs

module tb_loop;

  // REGISTER MAP
  localparam int CTRL        = 0;
  localparam int RATIO       = 1;
  localparam int STATUS      = 7;
  localparam int TDC_STEP    = 8;
  localparam int LOOP_GAIN   = 9;
  localparam int TABLE_RANGE = 12;
  localparam int DRIFT       = 13;

  localparam int ENABLE   = 1;
  localparam int FALLBACK = 2;

  localparam int STATE_SELECT  = 3;
  localparam int STATE_PRELOCK = 4;
  localparam int STATE_TRACK   = 7;
  localparam int STATE_FAIL    = 8;

  localparam int START_LIMIT = 2_000_000;   // reference cycles from enable to lock

  logic        rst_n = 1'b0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  real         reference_phase_ps = 0.0;
  real         temperature_c = 25.0;
  int          seed = 0;
  logic        ref_clk;
  logic        fb_clk;
  real         phase_error_ps;
  logic        locked;
  logic        cal_fail;
  logic [6:0]  band;
  logic [62:0] fine;
  logic [2:0]  div_m;

  pll_loop u_loop (.*);

  // PROBES
  logic [3:0]  state;
  logic [17:0] integrator;     // Q6.12
  logic [11:0] word;
  logic        fallback;
  logic [11:0] gain;

  assign state      = u_loop.u_logic.state;
  assign integrator = u_loop.u_logic.integrator;
  assign word       = u_loop.u_logic.word;
  assign fallback   = u_loop.u_logic.fallback;
  assign gain       = u_loop.u_logic.gain;

  function automatic real code_of(input logic [17:0] value);
    return real'(value) / 4096.0;
  endfunction

  // RESULTS
  string case_name = "";
  int    case_failures = 0;
  int    failures = 0;

  function automatic void check(input bit ok, input string what);
    if (!ok) begin
      case_failures++;
      failures++;
      $display("FAIL %s: %0d ns: %s", case_name, longint'($realtime / 1000.0), what);
    end
  endfunction

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    $display("CASE %s at %0d ns", name, longint'($realtime / 1000.0));
  endtask

  task automatic end_case();
    $display("case_%s = %0d", case_name, case_failures == 0 ? 0 : 1);
  endtask

  // REGISTER PORT
  task automatic write_register(input int address, input int data);
    @(negedge ref_clk);
    reg_addr  = 4'(address);
    reg_wdata = 16'(data);
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  // The read data is registered on the rising edge after the address.
  task automatic read_register(input int address, output int data);
    @(negedge ref_clk);
    reg_addr = 4'(address);
    @(posedge ref_clk);
    #10;
    data = int'(reg_rdata);
  endtask

  // WAITS
  task automatic cycles(input int count);
    repeat (count) @(negedge ref_clk);
  endtask

  task automatic wait_lock(input int limit, output int taken);
    taken = 0;
    while (!(locked && state == 4'(STATE_TRACK)) && taken < limit) begin
      @(negedge ref_clk);
      taken++;
    end
  endtask

  task automatic wait_state(input int wanted, input int limit, output int taken);
    taken = 0;
    while (state != 4'(wanted) && taken < limit) begin
      @(negedge ref_clk);
      taken++;
    end
  endtask

  // fb_clk edges over a number of reference cycles; in lock this equals the cycle count.
  int fb_edges = 0;

  always @(posedge fb_clk)
    fb_edges++;

  task automatic count_fb(input int reference_cycles, output int edges);
    int first;
    @(posedge ref_clk);
    first = fb_edges;
    repeat (reference_cycles) @(posedge ref_clk);
    edges = fb_edges - first;
  endtask

  // One reference cycle, after which worst holds the larger of itself and the phase error's size.
  task automatic cycle_peak(inout real worst);
    @(negedge ref_clk);
    #1;
    if (phase_error_ps > worst)
      worst = phase_error_ps;
    if (-phase_error_ps > worst)
      worst = -phase_error_ps;
  endtask

  // Largest phase error over a number of cycles.
  task automatic worst_phase(input int count, output real worst);
    worst = 0.0;
    repeat (count)
      cycle_peak(worst);
  endtask

  task automatic reset_loop();
    rst_n = 1'b0;
    cycles(4);
    rst_n = 1'b1;
    cycles(2);
  endtask

  // COLD START
  task automatic cold_start(input int ratio, output int taken);
    int value;
    write_register(RATIO, ratio);
    write_register(CTRL, ENABLE);
    wait_lock(START_LIMIT, taken);
    $display("lock_cycles = %0d", taken);
    read_register(STATUS, value);
    $display("status = 0x%04x", value);
  endtask

  task automatic case_cold_start();
    int  taken;
    int  edges;
    int  value;
    real worst;

    begin_case("cold_start");
    cold_start(20, taken);
    check(locked && state == 4'(STATE_TRACK), $sformatf("no lock after %0d cycles", taken));
    check(!cal_fail, "cal_fail raised");
    check(div_m == 3'd2, $sformatf("div_m %0d for N = 20", div_m));
    cycles(500);
    count_fb(1000, edges);
    check(edges == 1000, $sformatf("%0d fb_clk edges in 1000 reference cycles", edges));
    worst_phase(500, worst);
    $display("cold_start_phase_ps = %.2f", worst);
    check(worst < 20.0, $sformatf("phase error up to %.1f ps in lock", worst));
    read_register(TABLE_RANGE, value);
    $display("table_base = %0d table_size = %0d", value & 127, value >> 8);
    read_register(TDC_STEP, value);
    $display("tdc_step_fs = %0d", value);
    read_register(LOOP_GAIN, value);
    $display("loop_gain_q8 = %0d", value);
    check(code_of(integrator) >= 8.0 && code_of(integrator) < 55.0,
          $sformatf("code %.2f outside 8 to 54", code_of(integrator)));
    end_case();
  endtask

  // R2: TDC STEP TO WORD
  // The reference is delayed by 2 tau_c. The conversion of that edge must move D on its falling
  // edge and the word on the next one (d = 2), and the fb_clk domain must load that word on its
  // next rising edge.
  task automatic case_delay();
    int  error_before;
    int  word_before;
    int  word_step;
    int  loaded;

    begin_case("r2_delay");
    @(negedge ref_clk);
    #1;
    error_before = u_loop.u_logic.phase_error;
    word_before  = word;
    reference_phase_ps = reference_phase_ps + 21.0;
    @(negedge ref_clk);
    #1;
    check(u_loop.u_logic.phase_error - error_before <= -12,
          $sformatf("D went from %0d to %0d on the step", error_before, u_loop.u_logic.phase_error));
    @(negedge ref_clk);
    #1;
    word_step = int'(word) - word_before;
    check(word_step < 0, $sformatf("word moved by %0d/64 one falling edge after the step", word_step));
    @(posedge fb_clk);
    #1;
    loaded = $countones(u_loop.u_logic.fine_held);
    check(loaded == int'(word[11:6]) || loaded == int'(word[11:6]) + 1,
          $sformatf("fb_clk edge after the step loaded code %0d for word %0d/64", loaded, word));
    cycles(400);
    check(locked, "lock lost after a 2 tau_c step");
    end_case();
  endtask

  // R7: ILLEGAL RATIO WRITES
  task automatic case_illegal_ratio();
    int  values[8] = '{0, 14, 15, 17, 25, 26, 30, 31};
    int  ratio_before;
    int  ratio_after;
    int  status;
    int  band_before;
    real code_before;

    begin_case("illegal_ratio");
    foreach (values[k]) begin
      write_register(STATUS, 8);
      read_register(RATIO, ratio_before);
      band_before = band;
      code_before = code_of(integrator);
      write_register(RATIO, values[k]);
      cycles(100);
      read_register(RATIO, ratio_after);
      read_register(STATUS, status);
      check(ratio_after == ratio_before, $sformatf("write %0d: ratio %0d from %0d", values[k],
                                                    ratio_after, ratio_before));
      check(div_m == 3'((ratio_before - 16) / 2), $sformatf("write %0d: div_m %0d", values[k], div_m));
      check(band == 7'(band_before), $sformatf("write %0d: band %0d from %0d", values[k], band,
                                               band_before));
      check(code_of(integrator) - code_before < 0.25 && code_before - code_of(integrator) < 0.25,
            $sformatf("write %0d: code %.3f from %.3f", values[k], code_of(integrator), code_before));
      check(status[3], $sformatf("write %0d: ratio_error not set", values[k]));
      check(locked, $sformatf("write %0d: lock lost", values[k]));
    end
    write_register(STATUS, 8);
    end_case();
  endtask

  // RATIO STEPS
  // Each one-step change must be taken, pre-stepped, relocked without a slip and counted right.
  // A phase error beyond one output period counts as a slip.
  task automatic case_ratio_steps();
    int  sequence_n[9] = '{20, 22, 24, 22, 20, 18, 16, 18, 20};
    int  taken;
    int  status;
    int  value;
    int  edges;
    real worst;
    real limit;

    begin_case("ratio_steps");
    for (int k = 1; k < 9; k++) begin
      limit = 4000.0 / real'(sequence_n[k]);
      write_register(STATUS, 10);
      fork
        write_register(RATIO, sequence_n[k]);
        worst_phase(600, worst);
      join
      wait_lock(4000, taken);
      read_register(STATUS, status);
      read_register(RATIO, value);
      check(value == sequence_n[k], $sformatf("step %0d to %0d: ratio reads %0d", sequence_n[k - 1],
                                              sequence_n[k], value));
      check(!status[3], $sformatf("step to %0d refused", sequence_n[k]));
      check(!status[1], $sformatf("step to %0d lost lock", sequence_n[k]));
      check(div_m == 3'((sequence_n[k] - 16) / 2), $sformatf("step to %0d: div_m %0d", sequence_n[k],
                                                             div_m));
      check(locked && state == 4'(STATE_TRACK), $sformatf("step to %0d: no lock", sequence_n[k]));
      check(worst < limit, $sformatf("step to %0d: phase error %.1f ps, slip limit %.1f ps",
                                     sequence_n[k], worst, limit));
      cycles(200);
      count_fb(500, edges);
      check(edges == 500, $sformatf("step to %0d: %0d fb_clk edges in 500 cycles", sequence_n[k],
                                    edges));
      $display("ratio_step %0d -> %0d: peak %.1f ps, band %0d, code %.2f", sequence_n[k - 1],
               sequence_n[k], worst, band, code_of(integrator));
    end
    end_case();
  endtask

  // R8: MODE CHANGES AT CODES 54, 31 AND 8
  // Temperature moves the DCO until the locked integrator sits on the wanted code, then the
  // mode is switched each way. A warmer DCO is slower, so the loop answers with a higher code.
  task automatic steer_code(input real target);
    int guard = 0;
    while ((code_of(integrator) < target - 0.3 || code_of(integrator) > target + 0.3) && guard < 5000) begin
      temperature_c += code_of(integrator) < target ? 0.02 : -0.02;
      cycles(20);
      guard++;
    end
    cycles(600);
  endtask

  // The integrator change on the switching edge must be its ordinary update, at most
  // G_b beta |D|, which is well under 1/64 LSB in the tracking gear.
  real integrator_last;
  bit  fallback_last;
  real mode_step;
  bit  mode_switched = 1'b0;

  always @(negedge ref_clk) begin
    integrator_last = code_of(integrator);
    fallback_last   = fallback;
    #1;
    if (fallback != fallback_last) begin
      mode_step = code_of(integrator) - integrator_last;
      mode_step = mode_step < 0.0 ? -mode_step : mode_step;
      mode_switched = 1'b1;
    end
  end

  task automatic switch_mode(input bit to_fallback, input real target);
    int lost = 0;
    mode_switched = 1'b0;
    write_register(CTRL, to_fallback ? ENABLE + FALLBACK : ENABLE);
    repeat (600) begin
      @(negedge ref_clk);
      if (!locked)
        lost++;
    end
    check(mode_switched, $sformatf("code %.1f: the mode did not change", target));
    check(mode_step < 1.0 / 64.0, $sformatf("code %.1f, to fallback %0d: integrator stepped %.4f",
                                           target, to_fallback, mode_step));
    check(lost == 0, $sformatf("code %.1f, to fallback %0d: unlocked for %0d cycles", target,
                               to_fallback, lost));
    check(state == 4'(STATE_TRACK), $sformatf("code %.1f: state %0d after the mode change", target,
                                              state));
    $display("mode_change code %.2f to fallback %0d: integrator step %.5f", code_of(integrator),
             to_fallback, mode_step);
  endtask

  task automatic case_mode_change();
    real targets[3] = '{54.5, 31.5, 8.5};
    begin_case("mode_change");
    foreach (targets[k]) begin
      steer_code(targets[k]);
      check(code_of(integrator) > targets[k] - 0.5 && code_of(integrator) < targets[k] + 0.5,
            $sformatf("code %.2f, wanted %.1f", code_of(integrator), targets[k]));
      switch_mode(1'b1, targets[k]);
      switch_mode(1'b0, targets[k]);
    end
    while (temperature_c > 25.01 || temperature_c < 24.99) begin
      temperature_c += temperature_c < 25.0 ? 0.01 : -0.01;
      cycles(10);
    end
    cycles(1000);
    end_case();
  endtask

  int learn_writes = 0;

  always @(negedge ref_clk)
    if (u_loop.u_logic.learn_valid) begin
      learn_writes++;
      $display("relearn band %0d up %0d: offset %.3f, table %.3f", u_loop.u_logic.learn_band,
               u_loop.u_logic.learn_up, u_loop.u_logic.learn_offset / 64.0,
               u_loop.u_logic.u_drift.table_offset / 64.0);
    end

  // R7, R11: DRIFT BAND SWITCHES
  // Temperature drives the code out of 8 to 54 once each way. The band moves by one with the
  // table offset on the same edge, the phase kick stays under 20 ps, and the relearned offset
  // is taken.
  task automatic drift_until(input real rate_c, input int switches_wanted, output real worst);
    int guard = 0;
    worst = 0.0;
    while (u_loop.u_logic.switches != 8'(switches_wanted) && guard < 40000) begin
      temperature_c += rate_c;
      cycle_peak(worst);
      guard++;
    end
  endtask

  real sweep_rate[2] = '{0.002, -0.002};

  task automatic drift_switches();
    int  band_before;
    int  first;
    int  learned;
    int  value;
    real worst;
    real after;

    write_register(STATUS, 2);
    first = u_loop.u_logic.switches;
    learned = learn_writes;
    foreach (sweep_rate[k]) begin
      band_before = band;
      drift_until(sweep_rate[k], first + k + 1, worst);
      worst_phase(1000, after);
      if (after > worst)
        worst = after;
      check(band == 7'(band_before + (sweep_rate[k] > 0.0 ? 1 : -1)),
            $sformatf("band %0d after a drift switch from %0d", band, band_before));
      check(worst < 20.0, $sformatf("phase error %.1f ps around the band switch", worst));
      check(locked, "lock lost at a drift switch");
      $display("drift_switch band %0d -> %0d at %.2f C: code %.2f, peak %.1f ps", band_before,
               band, temperature_c, code_of(integrator), worst);
    end
    read_register(STATUS, value);
    check(!value[1], "lock_lost set during the drift switches");
    read_register(DRIFT, value);
    check(value[15:8] == 8'd0, $sformatf("%0d relearned offsets rejected", value[15:8]));
    check(learn_writes == learned + 2, $sformatf("%0d offsets relearned for two switches",
                                                 learn_writes - learned));
    while (temperature_c > 25.01 || temperature_c < 24.99) begin
      temperature_c += temperature_c < 25.0 ? 0.01 : -0.01;
      cycles(10);
    end
    cycles(2000);
  endtask

  task automatic case_drift_switch();
    begin_case("drift_switch");
    drift_switches();
    end_case();
  endtask

  // R7, R11: DRIFT AFTER A COLD START AT RATIO 24
  // A cold start at 0 C and ratio 24, whose band search ends on the ratio-24 entry's own band, so
  // the band does not move when the table becomes valid; then 0 to 100 C and back, which takes
  // the code past both ends of the fine range unless drift tracking switches the band. The lock
  // flag must hold in every cycle, the phase stay under 20 ps and the band come back to where it
  // started. The logic bench runs this case in Verilator and in Icarus, which evaluate a
  // continuous assignment differently when it calls a function that reads module signals.
  task automatic ramp_to(input real end_c, input real rate_c, inout int unlocked,
                         inout real worst);
    while (rate_c > 0.0 ? temperature_c < end_c : temperature_c > end_c) begin
      temperature_c += rate_c;
      cycle_peak(worst);
      if (!locked)
        unlocked++;
    end
  endtask

  task automatic case_drift_24(input string label);
    int  taken;
    int  first;
    int  start_band;
    int  top_band;
    int  unlocked;
    int  value;
    real worst;

    begin_case(label);
    temperature_c = 0.0;
    cold_start(24, taken);
    check(locked && state == 4'(STATE_TRACK), $sformatf("no lock after %0d cycles", taken));
    check(div_m == 3'd4, $sformatf("div_m %0d for N = 24", div_m));
    cycles(500);
    write_register(STATUS, 2);
    first = u_loop.u_logic.switches;
    start_band = band;
    unlocked = 0;
    worst = 0.0;
    ramp_to(100.0, 0.002, unlocked, worst);
    top_band = band;
    $display("%s band %0d at 0 C, %0d at 100 C, code %.2f, %0d switches", label, start_band,
             top_band, code_of(integrator), 8'(u_loop.u_logic.switches - 8'(first)));
    ramp_to(0.0, -0.002, unlocked, worst);
    cycles(1000);
    $display("%s band %0d back at 0 C, code %.2f, %0d switches, %0d cycles unlocked, peak %.1f ps",
             label, band, code_of(integrator), 8'(u_loop.u_logic.switches - 8'(first)), unlocked,
             worst);
    check(top_band > start_band, $sformatf("band %0d at 100 C, %0d at 0 C", top_band, start_band));
    check(band == 7'(start_band), $sformatf("band %0d back at 0 C, %0d before", band, start_band));
    check(unlocked == 0, $sformatf("lock flag low for %0d cycles of the ramp", unlocked));
    check(worst < 20.0, $sformatf("phase error up to %.1f ps through the ramp", worst));
    read_register(STATUS, value);
    check(!value[1], "lock_lost set during the ramp");
    temperature_c = 25.0;
    end_case();
  endtask

  // R7, S3: RATIO STEPS AFTER DRIFT
  // A ratio write lands 10 cycles after a drift band switch, which must cancel the relearn, and
  // the steps that follow near 68 C pre-step from the cold table scaled by the present drift.
  task automatic ratio_step_checked(input int ratio, input int limit_cycles);
    int  taken;
    int  status;
    real worst;
    write_register(STATUS, 10);
    fork
      write_register(RATIO, ratio);
      worst_phase(600, worst);
    join
    wait_lock(limit_cycles, taken);
    read_register(STATUS, status);
    check(!status[3] && !status[1], $sformatf("step to %0d at %.1f C: status 0x%04x", ratio,
                                              temperature_c, status));
    check(locked && state == 4'(STATE_TRACK) && div_m == 3'((ratio - 16) / 2),
          $sformatf("step to %0d at %.1f C: no lock", ratio, temperature_c));
    check(worst < 4000.0 / real'(ratio), $sformatf("step to %0d at %.1f C: phase error %.1f ps",
                                                  ratio, temperature_c, worst));
    $display("drift_ratio_step to %0d at %.1f C: peak %.1f ps", ratio, temperature_c, worst);
  endtask

  task automatic case_ratio_after_drift();
    int  first;
    int  learned;
    real worst;

    begin_case("ratio_after_drift");
    first = u_loop.u_logic.switches;
    drift_until(0.002, first + 1, worst);
    check(u_loop.u_logic.switches == 8'(first + 1), "no drift switch on the way up");
    learned = learn_writes;
    cycles(10);
    ratio_step_checked(22, 4000);
    cycles(1000);
    check(learn_writes == learned, "relearn not cancelled by the ratio step");
    ratio_step_checked(24, 4000);
    ratio_step_checked(22, 4000);
    ratio_step_checked(20, 4000);
    ratio_step_checked(18, 4000);
    ratio_step_checked(16, 4000);
    ratio_step_checked(18, 4000);
    ratio_step_checked(20, 4000);
    while (temperature_c > 25.01) begin
      temperature_c -= 0.002;
      @(negedge ref_clk);
    end
    temperature_c = 25.0;
    cycles(1000);
    check(locked && state == 4'(STATE_TRACK), "no lock after the ramp back");
    end_case();
  endtask

  // LOSS OF LOCK AND RECOVERY
  task automatic case_lock_loss();
    int  taken;
    int  status;
    int  dropped = 0;
    real worst;

    begin_case("lock_loss");
    write_register(STATUS, 2);
    reference_phase_ps = reference_phase_ps + 1000.0;
    while (locked && dropped < 50) begin
      @(negedge ref_clk);
      dropped++;
    end
    check(!locked, "lock held through a 1 ns reference step");
    read_register(STATUS, status);
    check(status[1], "lock_lost not set");
    wait_lock(20000, taken);
    $display("relock_cycles = %0d", taken);
    check(locked && state == 4'(STATE_TRACK), $sformatf("no relock after %0d cycles", taken));
    cycles(300);
    worst_phase(300, worst);
    check(worst < 20.0, $sformatf("phase error up to %.1f ps after relock", worst));
    check(!cal_fail, "cal_fail after a loss of lock");
    end_case();
  endtask

  // R1: CAPTURE AFTER A FREQUENCY STEP
  // A 25 C step moves the DCO by 1%, 40 ps of phase a cycle, beyond the TDC range in one cycle.
  // The saturation gear must act and relock the loop within 1000 cycles. The counts of the
  // capture unit resolve such a step only after hundreds of cycles, so they are printed, not
  // required.
  int capture_steps = 0;
  int gear_cycles = 0;

  task automatic case_capture();
    int  taken = 0;
    int  steps_before;
    int  gear_before;
    real worst;

    begin_case("capture");
    write_register(STATUS, 2);
    steps_before = capture_steps;
    gear_before = gear_cycles;
    temperature_c = 50.0;
    while (locked && taken < 100) begin
      @(negedge ref_clk);
      taken++;
    end
    check(!locked, "lock held through a 1% frequency step");
    wait_lock(50000, taken);
    $display("capture_relock_cycles = %0d", taken);
    $display("capture_steps = %0d", capture_steps - steps_before);
    $display("capture_gear_cycles = %0d", gear_cycles - gear_before);
    check(locked && state == 4'(STATE_TRACK) && taken <= 1000,
          $sformatf("no relock %0d cycles after a 1%% step", taken));
    check(gear_cycles > gear_before, "the saturation gear never acted");
    cycles(300);
    worst_phase(300, worst);
    check(worst < 20.0, $sformatf("phase error up to %.1f ps after relock", worst));
    temperature_c = 25.0;
    taken = 0;
    while (locked && taken < 100) begin
      @(negedge ref_clk);
      taken++;
    end
    wait_lock(50000, taken);
    $display("capture_back_cycles = %0d", taken);
    check(locked && state == 4'(STATE_TRACK), "no relock after the step back");
    check(!cal_fail, "cal_fail after a frequency step");
    end_case();
  endtask

  always @(negedge ref_clk) begin
    if (u_loop.u_logic.capture_step_valid)
      capture_steps++;
    if (u_loop.u_logic.u_filter.saturation_gear)
      gear_cycles++;
  end

  // SATURATION GEAR AT THE TDC STEP OF A CORNER
  // Each start puts D into saturation: a 1 ns reference step and frequency steps of +1% and -1%.
  // The loop must relock within 1000 cycles with the gear acting. A limit cycle across the
  // gear's switching shows in the phase trace, so the trace is printed and judged. The phase may
  // cross the TDC range to the other saturated end, since the integrator still carries frequency
  // there, but each excursion past the range must peak at most half as far out as the one before,
  // the gear may act in at most three episodes, D may not saturate after the gear's last cycle,
  // and the phase must settle within 20 ps. Each line of the trace gives the cycle, the phase
  // (ps), D, saturated, gear and locked.
  real peaks[$];   // module-wide: Icarus cannot size a queue local to an automatic task

  task automatic gear_start(input string label, input string start);
    int  taken = 0;
    int  gear_total = 0;
    int  episodes = 0;
    int  side = 0;
    int  last_gear = 0;
    int  last_saturated = 0;
    int  late = 0;
    bit  gear_before = 1'b0;
    real peak = 0.0;
    real worst;
    bit  decays = 1'b1;

    peaks.delete();

    while (!(locked && state == 4'(STATE_TRACK) && taken > 10) && taken < 1000) begin
      @(negedge ref_clk);
      #1;
      taken++;
      $display("trace %s %s %0d %.3f %0d %0d %0d %0d", label, start, taken, phase_error_ps,
               u_loop.u_logic.phase_error, u_loop.u_logic.saturated,
               u_loop.u_logic.u_filter.saturation_gear, locked);
      if (u_loop.u_logic.u_filter.saturation_gear) begin
        gear_total++;
        last_gear = taken;
        if (!gear_before)
          episodes++;
      end
      gear_before = u_loop.u_logic.u_filter.saturation_gear;
      if (u_loop.u_logic.saturated) begin
        last_saturated = taken;
        if (side != 0 && (u_loop.u_logic.phase_error > 0 ? 1 : -1) != side) begin
          peaks.push_back(peak);
          peak = 0.0;
        end
        side = u_loop.u_logic.phase_error > 0 ? 1 : -1;
        if ((phase_error_ps < 0.0 ? -phase_error_ps : phase_error_ps) > peak)
          peak = phase_error_ps < 0.0 ? -phase_error_ps : phase_error_ps;
      end
    end
    peaks.push_back(peak);
    repeat (300) begin
      @(negedge ref_clk);
      if (u_loop.u_logic.saturated)
        late++;
    end
    worst_phase(300, worst);

    for (int k = 1; k < peaks.size(); k++)
      if (peaks[k] > 0.5 * peaks[k - 1])
        decays = 1'b0;
    $display("%s_%s_relock_cycles = %0d", label, start, taken);
    $display("%s_%s_gear_cycles = %0d", label, start, gear_total);
    $display("%s_%s_gear_episodes = %0d", label, start, episodes);
    $display("%s_%s_excursions = %0d", label, start, peaks.size());
    for (int k = 0; k < peaks.size(); k++)
      $display("%s_%s_excursion%0d_ps = %.0f", label, start, k + 1, peaks[k]);
    $display("%s_%s_settled_ps = %.2f", label, start, worst);
    check(locked && state == 4'(STATE_TRACK) && taken < 1000,
          $sformatf("%s: no relock within %0d cycles", start, taken));
    check(gear_total > 0, $sformatf("%s: the saturation gear never acted", start));
    check(decays, $sformatf("%s: an excursion past the TDC range did not halve", start));
    check(episodes <= 3, $sformatf("%s: the gear acted in %0d episodes", start, episodes));
    check(last_saturated <= last_gear && late == 0,
          $sformatf("%s: D saturated after the gear's last cycle", start));
    check(worst < 20.0, $sformatf("%s: phase error up to %.1f ps after relock", start, worst));
  endtask

  task automatic case_gear(input string label);
    int taken;

    begin_case(label);
    cold_start(20, taken);
    check(locked && state == 4'(STATE_TRACK), $sformatf("no lock after %0d cycles", taken));
    cycles(500);

    write_register(STATUS, 2);
    reference_phase_ps = reference_phase_ps + 1000.0;
    gear_start(label, "phase");
    cycles(200);
    temperature_c = 50.0;
    gear_start(label, "fast");
    cycles(200);
    temperature_c = 25.0;
    gear_start(label, "slow");
    check(!cal_fail, "cal_fail after a saturated start");
    end_case();
  endtask

  // U4: WORD CROSSING OUT OF LOCK
  // The RTL hands every fb_clk flop the new word from the falling edge on. With crossing_model
  // set, each changed bit of the bus into the fb_clk domain arrives instead at its own random time
  // up to the constraints' bound after the falling edge, so an fb_clk edge inside that window
  // takes old and new bits mixed, as a flop at an unrelated phase would.
  localparam real CROSSING_BOUND_PS = 1200.0;   // ref_clk fall to fb_clk in flow/constraint.sdc
  localparam real CROSSING_STEP_PS  = 20.0;
  localparam int  CROSSING_BITS     = 46;
  localparam int  DIRECT_BITS       = 22;       // word, band and div_m at the bus's low end
  localparam int  HISTORY           = 12;       // reference cycles of words a handshake can hold

  bit                       crossing_model = 1'b0;
  logic [CROSSING_BITS-1:0] crossing_view;
  logic [CROSSING_BITS-1:0] crossing_target;
  bit                       crossing_mixing = 1'b0;
  int unsigned              crossing_random = 32'h2545f491;

  function automatic real crossing_arrival();
    crossing_random ^= crossing_random << 13;
    crossing_random ^= crossing_random >> 17;
    crossing_random ^= crossing_random << 5;
    return CROSSING_BOUND_PS * real'(crossing_random % 1000) / 1000.0;
  endfunction

  always @(negedge ref_clk) begin
    logic [CROSSING_BITS-1:0] old_bits;
    logic [CROSSING_BITS-1:0] new_bits;
    real arrival [CROSSING_BITS];
    real elapsed;
    if (crossing_model) begin
      old_bits = u_loop.u_logic.to_fb;
      #1;
      new_bits = u_loop.u_logic.to_fb;
      if (new_bits != old_bits) begin
        foreach (arrival[k])
          arrival[k] = crossing_arrival();
        crossing_view = old_bits;
        crossing_target = new_bits;
        force u_loop.u_logic.to_fb = crossing_view;
        crossing_mixing = 1'b1;
        for (elapsed = 1.0; elapsed < CROSSING_BOUND_PS; elapsed += CROSSING_STEP_PS) begin
          foreach (arrival[k])
            if (arrival[k] <= elapsed)
              crossing_view[k] = new_bits[k];
          #(CROSSING_STEP_PS);
        end
        release u_loop.u_logic.to_fb;
        crossing_mixing = 1'b0;
      end
    end
  end

  // WORDS ON THE REFERENCE SIDE
  int word_history[$];
  int band_history[$];
  int div_m_history[$];

  always @(negedge ref_clk) begin
    #2;
    word_history.push_back(int'(u_loop.u_logic.word));
    band_history.push_back(int'(u_loop.u_logic.band_word));
    div_m_history.push_back(int'(u_loop.u_logic.div_m_word));
    if (word_history.size() > HISTORY + 1) begin
      void'(word_history.pop_front());
      void'(band_history.pop_front());
      void'(div_m_history.pop_front());
    end
  end

  // LOADS ON THE FB_CLK SIDE
  // A direct load must take one of the two words on either side of the falling edge before it,
  // and a load through the handshake a word that the reference side held in the last HISTORY
  // cycles. The applied code, band and div_m must then come from such words; the dither adds at
  // most one code to the word's whole part.
  bit  crossing_watch = 1'b0;
  int  crossing_loads = 0;
  int  crossing_direct = 0;
  int  crossing_mixed = 0;
  int  crossing_mixed_direct = 0;
  int  crossing_bad = 0;
  int  crossing_bins [8];
  real fall_ps = 0.0;

  always @(negedge ref_clk)
    fall_ps = $realtime;

  // The three histories are pushed together, so one size serves them all. Called only from
  // procedural code, where the histories are read at the call.
  localparam int WORDS  = 0;
  localparam int BANDS  = 1;
  localparam int DIV_MS = 2;

  function automatic bit in_history(input int which, input int value, input int last);
    int held;
    for (int k = word_history.size() - last; k < word_history.size(); k++) begin
      if (k < 0)
        continue;
      held = which == WORDS ? word_history[k]
             : (which == BANDS ? band_history[k] : div_m_history[k]);
      if (held == value)
        return 1'b1;
    end
    return 1'b0;
  endfunction

  always @(posedge fb_clk) begin
    int  applied;
    int  code;
    bit  direct;
    bit  mixed;
    bit  word_found;
    bit  code_found;
    string words;
    if (crossing_watch) begin
      applied = int'(u_loop.u_logic.u_dither.word);
      direct  = u_loop.u_logic.direct;
      mixed   = crossing_mixing && crossing_view[DIRECT_BITS-1:0] != crossing_target[DIRECT_BITS-1:0];
      crossing_bins[int'(($realtime - fall_ps) / 500.0) % 8]++;
      #1;
      crossing_loads++;
      if (direct)
        crossing_direct++;
      if (mixed)
        crossing_mixed++;
      if (mixed && direct)
        crossing_mixed_direct++;
      code = $countones(fine);
      word_found = in_history(WORDS, applied, direct ? 2 : HISTORY + 1);
      code_found = 1'b0;
      foreach (word_history[k])
        if (code == word_history[k] / 64 || code == word_history[k] / 64 + 1)
          code_found = 1'b1;
      if ($test$plusargs("crossing_trace"))
        $display("xtrace %0d %.1f %0d %0d %0d %0d %0d %0d %0d %0d", longint'($realtime / 1000.0),
                 phase_error_ps, u_loop.u_logic.phase_error, u_loop.u_logic.saturated, direct,
                 applied, code, band, locked, mixed);
      if (!(word_found && code_found && in_history(BANDS, int'(band), HISTORY + 1)
            && in_history(DIV_MS, int'(div_m), HISTORY + 1))) begin
        crossing_bad++;
        if (crossing_bad <= 5) begin
          words = "";
          foreach (word_history[k])
            words = {words, $sformatf(" 0x%03x", word_history[k])};
          $display("crossing load at %0d ns: direct %0d word 0x%03x code %0d band %0d div_m %0d",
                   longint'($realtime / 1000.0), direct, applied, code, band, div_m);
          $display("  words held:%s", words);
        end
      end
    end
  end

  // A supply step moves the DCO by 2.5% for 200 cycles, beyond what the loop can hold, so lock
  // is lost and fb_clk slips through every phase of the reference while the saturation gear
  // moves the word each cycle. The loop must relock once the step is gone. A fast DCO slips the
  // fb_clk edge early, where the handshake takes every load near the falling edge. A slow one
  // slips it late, across the falling edge, and the one edge that crosses it first takes the
  // direct word; only that load may fall inside the window, and only it may carry a mixed word.
  task automatic crossing_slip(input string label, input real step, input int direct_allowed);
    int  taken;
    int  visited = 0;
    real worst;

    begin_case(label);
    write_register(STATUS, 2);
    crossing_loads = 0;
    crossing_direct = 0;
    crossing_mixed = 0;
    crossing_mixed_direct = 0;
    crossing_bad = 0;
    foreach (crossing_bins[k])
      crossing_bins[k] = 0;
    crossing_model = 1'b1;
    cycles(HISTORY + 2);
    crossing_watch = 1'b1;

    u_loop.u_dco.offset_hz = step * 5.0e9;
    taken = 0;
    while (locked && taken < 200) begin
      @(negedge ref_clk);
      taken++;
    end
    check(!locked, $sformatf("lock held through a %.1f%% supply step", 100.0 * step));
    cycles(200 - taken);
    u_loop.u_dco.offset_hz = 0.0;
    wait_lock(20000, taken);
    $display("%s_relock_cycles = %0d", label, taken);
    check(locked && state == 4'(STATE_TRACK), $sformatf("no relock %0d cycles after the step", taken));
    cycles(300);
    worst_phase(300, worst);
    check(worst < 20.0, $sformatf("phase error up to %.1f ps after relock", worst));
    crossing_watch = 1'b0;
    crossing_model = 1'b0;

    foreach (crossing_bins[k])
      if (crossing_bins[k] > 0)
        visited++;
    $display("%s_loads = %0d", label, crossing_loads);
    $display("%s_direct_loads = %0d", label, crossing_direct);
    $display("%s_window_loads = %0d", label, crossing_mixed);
    $display("%s_window_direct_loads = %0d", label, crossing_mixed_direct);
    $display("%s_phases = %0d", label, visited);
    $display("%s_bad_loads = %0d", label, crossing_bad);
    check(visited == 8, $sformatf("fb_clk visited %0d of 8 phases", visited));
    check(crossing_mixed >= 20, $sformatf("only %0d loads inside the crossing window", crossing_mixed));
    check(crossing_mixed_direct <= direct_allowed,
          $sformatf("%0d direct loads inside the crossing window", crossing_mixed_direct));
    check(crossing_bad <= crossing_mixed_direct,
          $sformatf("%0d loads outside the words on either side", crossing_bad));
    end_case();
  endtask

  task automatic case_crossing();
    int taken;

    begin_case("crossing_start");
    cold_start(20, taken);
    check(locked && state == 4'(STATE_TRACK), $sformatf("no lock after %0d cycles", taken));
    cycles(500);
    end_case();
    crossing_slip("crossing_early", 0.025, 0);
    cycles(1000);
    crossing_slip("crossing_late", -0.025, 1);
  endtask

  // SAFE STATE AFTER A FAILED CALIBRATION
  task automatic expect_safe(input int limit);
    int taken;
    int status;
    int code_held;
    int moves = 0;

    wait_state(STATE_FAIL, limit, taken);
    check(cal_fail, $sformatf("cal_fail not raised after %0d cycles", taken));
    read_register(STATUS, status);
    check(status[2] && !status[0], $sformatf("status 0x%04x after the failure", status));
    cycles(50);
    code_held = $countones(fine);
    repeat (2000) begin
      @(posedge fb_clk);
      #1;
      if (band != 7'd64 || $countones(fine) != 31 || div_m !== div_m)
        moves++;
    end
    check(moves == 0, $sformatf("DCO left band 64 code 31 on %0d fb_clk cycles (code %0d)", moves,
                                code_held));
    check(!locked, "locked raised with cal_fail");
    check(!$isunknown(band) && !$isunknown(div_m) && !$isunknown(fine[62:32])
          && !$isunknown(fine[31:0]), "unknown DCO word after the failure");
  endtask

  task automatic case_no_band();
    begin_case("no_band");
    write_register(RATIO, 20);
    write_register(CTRL, ENABLE);
    expect_safe(START_LIMIT);
    end_case();
  endtask

  // The TDC is held at its centre code and a recalibration is asked for, so the walks see no
  // slope.
  localparam int RECALIBRATE = 8;

  task automatic case_tdc_fail();
    begin_case("tdc_cal_fail");
    force u_loop.therm_c = 8'h0f;
    force u_loop.therm_f = 10'h01f;
    write_register(CTRL, ENABLE + RECALIBRATE);
    expect_safe(40000);
    end_case();
  endtask

  // R5: TDC STEP WITH A RESIDUAL FREQUENCY ERROR
  // Once the band table is built the temperature moves the DCO by the error that acquisition
  // may leave (2.44 MHz plus half an LSB, 838 ppm or 2.1 C of the model's slope), slow in the
  // first calibration and fast in a recalibration. Each step must come within 5%.
  task automatic measure_step(input real tau_c_ps, output int value, output real expected);
    int  taken;
    real scale;
    wait_lock(100000, taken);
    check(locked && state == 4'(STATE_TRACK), $sformatf("no lock at %.2f C", temperature_c));
    read_register(TDC_STEP, value);
    scale = temperature_c > 25.0 ? 1.0 + 0.15 * (temperature_c - 25.0) / 75.0
                                 : 0.95 + 0.05 * temperature_c / 25.0;
    expected = tau_c_ps * scale / 8.0 * 1000.0;
  endtask

  task automatic check_step(input string name, input real tau_c_ps);
    int  value;
    real expected;
    measure_step(tau_c_ps, value, expected);
    $display("%s_step_fs = %0d", name, value);
    $display("%s_model_fs = %.0f", name, expected);
    check(real'(value) > 0.95 * expected && real'(value) < 1.05 * expected,
          $sformatf("step %0d fs, model %.0f fs", value, expected));
  endtask

  task automatic recalibrate_at(input real at_c);
    int taken;
    temperature_c = at_c;
    write_register(CTRL, ENABLE + RECALIBRATE);
    wait_state(STATE_PRELOCK, 100, taken);
    check(state == 4'(STATE_PRELOCK), "no recalibration");
  endtask

  task automatic case_step(input real tau_c_ps);
    int    taken;
    int    value;
    real   expected;
    real   error;
    real   worst;
    string name;

    name = $sformatf("r5_tau%0d_slow", int'(tau_c_ps));
    begin_case(name);
    write_register(RATIO, 20);
    write_register(CTRL, ENABLE);
    wait_state(STATE_SELECT, START_LIMIT, taken);
    temperature_c = 25.0 + 2.095;
    check_step(name, tau_c_ps);
    end_case();

    name = $sformatf("r5_tau%0d_fast", int'(tau_c_ps));
    begin_case(name);
    recalibrate_at(25.0 - 2.095);
    check_step(name, tau_c_ps);
    end_case();

    // Twelve more recalibrations across the same error range put the integrator, and so the
    // dither pattern of the walks, on different fractions.
    name = $sformatf("r5_tau%0d_sweep", int'(tau_c_ps));
    begin_case(name);
    worst = 0.0;
    for (int k = 0; k < 12; k++) begin
      recalibrate_at(25.0 - 2.095 + 4.19 * real'(k) / 11.0);
      measure_step(tau_c_ps, value, expected);
      error = 100.0 * (real'(value) - expected) / expected;
      if (error > worst || -error > worst)
        worst = error < 0.0 ? -error : error;
      check(error < 5.0 && error > -5.0, $sformatf("%.2f C: step %0d fs, model %.0f fs",
                                                   temperature_c, value, expected));
    end
    $display("%s_worst_pct = %.2f", name, worst);
    end_case();
  endtask

  // S1: LOCK WITH PHASE NOISE AT THE JITTER LIMIT
  // The DCO has 0.25 ps of period jitter and the reference 4 ps, which gives about 5 ps rms of
  // phase error at tau_c = 6 ps, where the lock window is +-4.5 ps. The lock flag must rise from
  // a cold start and hold. The calibrated step is printed against the model's.
  task automatic case_noisy(input real tau_c_ps);
    int  taken;
    int  value;
    int  dropped = 0;
    int  search_open = 0;
    int  calibration_open = 0;
    int  capture_open = 0;
    real sum = 0.0;
    real expected;

    begin_case("noisy_lock");
    write_register(RATIO, 20);
    write_register(CTRL, ENABLE);
    wait_lock(START_LIMIT, taken);
    check(locked && state == 4'(STATE_TRACK), $sformatf("no lock after %0d cycles", taken));
    check(!cal_fail, "cal_fail raised");
    measure_step(tau_c_ps, value, expected);
    $display("noisy_lock_step_fs = %0d", value);
    $display("noisy_lock_model_fs = %.0f", expected);
    repeat (4000) begin
      @(negedge ref_clk);
      #1;
      sum += phase_error_ps * phase_error_ps;
      if (!locked)
        dropped++;
      search_open      += int'(u_loop.u_logic.search_clock_enable);
      calibration_open += int'(u_loop.u_logic.calibration_clock_enable);
      capture_open     += int'(u_loop.u_logic.capture_clock_enable);
    end
    $display("noisy_lock_rms_ps = %.2f", $sqrt(sum / 4000.0));

    // GATED CLOCKS IN LOCK
    $display("noisy_lock_search_gate_open = %0d", search_open);
    $display("noisy_lock_calibration_gate_open = %0d", calibration_open);
    $display("noisy_lock_capture_gate_open = %0d", capture_open);
    check(search_open + calibration_open + capture_open <= 40,
          $sformatf("clock gates open for %0d gate-cycles of 4000 in lock", search_open + calibration_open + capture_open));
    check(dropped == 0, $sformatf("lock dropped for %0d of 4000 cycles", dropped));
    end_case();
  endtask

  // RUN
  initial begin
    string which;
    string label;
    real   tau_c_ps;

    if (!$value$plusargs("case=%s", which))
      $fatal(1, "tb_loop: no +case=NAME");
    if (!$value$plusargs("tau_c=%f", tau_c_ps))
      tau_c_ps = 10.5;
    void'($value$plusargs("seed=%d", seed));
    reset_loop();

    // an if chain, since Icarus does not compare strings in a case statement
    if (which == "main") begin
      case_cold_start();
      case_delay();
      case_illegal_ratio();
      case_ratio_steps();
      case_mode_change();
      case_drift_switch();
      case_ratio_after_drift();
      case_lock_loss();
      case_capture();
      case_tdc_fail();
    end else if (which == "drift_24") begin
      if (!$value$plusargs("label=%s", label))
        $fatal(1, "tb_loop: no +label=NAME for the drift case");
      case_drift_24(label);
    end else if (which == "no_band")
      case_no_band();
    else if (which == "crossing")
      case_crossing();
    else if (which == "r5")
      case_step(tau_c_ps);
    else if (which == "noisy")
      case_noisy(tau_c_ps);
    else if (which == "gear") begin
      if (!$value$plusargs("label=%s", label))
        $fatal(1, "tb_loop: no +label=NAME for the gear case");
      case_gear(label);
    end else
      $fatal(1, "tb_loop: unknown case %s", which);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
