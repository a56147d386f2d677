// Testbench that plays a scenario file into the loop model and logs every reference cycle.
`timescale 1ps/1fs

module model_harness;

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

  // MODULATION
  real step_ps = 0.0;
  real sine_ps = 0.0;
  real sine_mhz = 0.0;
  real sine_start_ps = 0.0;

  always @(negedge ref_clk)
    reference_phase_ps = step_ps + sine_ps *
                         $sin(6.283185307179586e-6 * sine_mhz * ($realtime + 2000.0 - sine_start_ps));

  // CYCLE LOG
  // One line a reference cycle: time, phase error, locked, cal_fail, band, fine units, div_m,
  // temperature, the DCO period, the phase of the reference edge the error belongs to and the
  // word (Q6.6) just registered, which the fb_clk domain applies on its next edge.
  int log_file;
  int log_every = 1;
  int cycle = 0;

  always @(negedge ref_clk) begin
    #1;
    if (log_file != 0 && cycle % log_every == 0)
      $fdisplay(log_file, "%0d %.4f %0d %0d %0d %0d %0d %.4f %.6f %.4f %0d", longint'($realtime),
                phase_error_ps, locked, cal_fail, band, $countones(fine), div_m, temperature_c,
                u_loop.period_ps, applied_phase_ps, u_loop.u_logic.word);
    cycle++;
  end

  // PHASE ALIGNMENT
  // A reference edge is placed offset_ps after the lock point of an fb edge. Just after an fb edge
  // the next one is known exactly in a noiseless run, because the count in progress has its DCO
  // period and modulus fixed. The reference takes its phase a quarter period after each falling
  // edge, so the edge moved is the first one not yet sampled, and when the target lies before
  // that sampling point the next fb edge is tried.
  real reference_last_ps = 0.0;
  real applied_phase_ps = 0.0;      // phase of the latest reference edge

  always @(posedge ref_clk) begin
    reference_last_ps = $realtime;
    applied_phase_ps = reference_phase_ps;
  end

  // With ahead set, the edge is placed one fb edge later when the reference's falling edge ahead of
  // the placed edge would come before the task returns, so that write_aligned can still use it.
  real aligned_fall_ps = -1.0;      // falling reference edge just ahead of the placed edge

  task automatic align(input real offset_ps, input bit ahead);
    real fb_period_ps;
    real next_fb_ps;
    real target_ps;
    real edge_ps;
    real sample_ps;
    bit  placed;

    placed = 0;
    while (!placed) begin
      @(posedge fb_clk);
      #0.01;
      fb_period_ps = 2.0 * (8.0 + real'(u_loop.u_divider.program_bits)) * u_loop.period_ps;
      next_fb_ps = $realtime - 0.01 + fb_period_ps;
      target_ps = next_fb_ps - u_loop.lock_ps - offset_ps;
      sample_ps = reference_last_ps + 3000.0;
      if (sample_ps <= $realtime)
        sample_ps += 4000.0;
      edge_ps = sample_ps + 1000.0;
      if (ahead && edge_ps - 2000.0 <= $realtime + 1.0) begin
        // the next edge keeps its phase: the step waits until that edge has been sampled
        target_ps += fb_period_ps;
        #(sample_ps + 1.0 - $realtime);
        sample_ps += 4000.0;
        edge_ps += 4000.0;
      end
      if (target_ps > sample_ps + 1.0) begin
        step_ps += target_ps - edge_ps;
        reference_phase_ps = step_ps;
        aligned_fall_ps = edge_ps - 2000.0;
        placed = 1;
        $display("ALIGN %0d", longint'(target_ps));
      end
    end
  endtask

  // A register write raised on the falling edge just ahead of the edge align_ahead placed, so that
  // the register holds it from that edge on, as when the logic starts from reset with it held.
  task automatic write_aligned(input int address, input int data);
    if (aligned_fall_ps < 0.0 || $realtime > aligned_fall_ps - 1.0)
      $fatal(1, "model_harness: write_aligned needs an align_ahead whose falling edge is still ahead");
    while ($realtime < aligned_fall_ps - 1.0)
      @(negedge ref_clk);
    pulse_register(address, data);
    aligned_fall_ps = -1.0;
  endtask

  // REGISTER WRITES
  // raises reg_write now and drops it on the next falling reference edge
  task automatic pulse_register(input int address, input int data);
    reg_addr = 4'(address);
    reg_wdata = 16'(data);
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic write_register(input int address, input int data);
    @(negedge ref_clk);
    pulse_register(address, data);
  endtask

  // TEMPERATURE RAMP
  // The ramp moves in 1000 equal steps, each over_ns / 1000 long, so one delay in ps is right.
  task automatic ramp(input real to_c, input real over_ns);
    real from_c;
    from_c = temperature_c;
    for (int k = 1; k <= 1000; k++) begin
      #(over_ns);
      temperature_c = from_c + (to_c - from_c) * real'(k) / 1000.0;
    end
  endtask

  // SCENARIO
  initial begin
    string scenario;
    string log_name;
    string command;
    int    handle;
    int    fields;
    int    first;
    int    second;
    real   value;
    real   other;

    if (!$value$plusargs("scenario=%s", scenario))
      $fatal(1, "model_harness: no +scenario=FILE given");
    if (!$value$plusargs("log=%s", log_name))
      $fatal(1, "model_harness: no +log=FILE given");
    handle = $fopen(scenario, "r");
    if (handle == 0)
      $fatal(1, "model_harness: cannot open %s", scenario);
    log_file = $fopen(log_name, "w");
    if (log_file == 0)
      $fatal(1, "model_harness: cannot write %s", log_name);

    forever begin
      fields = $fscanf(handle, "%s", command);
      if (fields != 1)
        $fatal(1, "model_harness: %s ends without a finish line", scenario);
      case (command)
        "seed": begin
          fields = $fscanf(handle, "%d", first);
          seed = first;
        end
        "log_every": begin
          fields = $fscanf(handle, "%d", first);
          log_every = first;
        end
        "temperature": begin
          fields = $fscanf(handle, "%f", value);
          temperature_c = value;
        end
        "reset": begin
          fields = 1;
          rst_n = 1'b0;
          repeat (2) @(negedge ref_clk);
          rst_n = 1'b1;
        end
        "write": begin
          fields = $fscanf(handle, "%d %d", first, second) - 1;
          write_register(first, second);
        end
        "wait_ns": begin
          fields = $fscanf(handle, "%f", value);
          #(value * 1000.0);
        end
        "step_ps": begin
          fields = $fscanf(handle, "%f", value);
          step_ps = value;
        end
        "sine": begin
          fields = $fscanf(handle, "%f %f", value, other) - 1;
          sine_ps = value;
          sine_mhz = other;
          sine_start_ps = $realtime;
        end
        "ramp": begin
          fields = $fscanf(handle, "%f %f", value, other) - 1;
          ramp(value, other);
        end
        "wait_lock": begin
          fields = $fscanf(handle, "%f", value);
          for (real waited = 0.0; waited < value && !locked; waited += 4.0)
            #4000;
        end
        "count_error": begin
          fields = $fscanf(handle, "%f", value);
          u_loop.u_dco.count_error_hz = value;
        end
        "align": begin
          fields = $fscanf(handle, "%f", value);
          align(value, 1'b0);
        end
        "align_ahead": begin
          fields = $fscanf(handle, "%f", value);
          align(value, 1'b1);
        end
        "write_aligned": begin
          fields = $fscanf(handle, "%d %d", first, second) - 1;
          write_aligned(first, second);
        end
        "frequency_offset": begin
          fields = $fscanf(handle, "%f", value);
          u_loop.u_dco.offset_hz = value;
        end
        "mark": begin
          fields = 1;
          $display("MARK %0d", longint'($realtime));
        end
        "finish": begin
          $fclose(log_file);
          $finish;
        end
        default:
          $fatal(1, "model_harness: unknown scenario command %s", command);
      endcase
      if (fields != 1)
        $fatal(1, "model_harness: %s: bad arguments to %s", scenario, command);
    end
  end

endmodule
