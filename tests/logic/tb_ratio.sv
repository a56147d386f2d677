`timescale 1ps/1ps

module tb_ratio;

  import bench_pkg::*;

  localparam int BASE       = 40;
  localparam int CODE_LOW   = 8 * 64;
  localparam int CODE_HIGH  = 54 * 64;
  localparam int STEP_LIMIT = 42;        // reference cycles from the write to apply

  logic ref_clk = 1'b0;
  logic rst_n;

  always #(REF_PERIOD / 2) ref_clk = !ref_clk;

  // BAND TABLE
  int entry_band_of  [5];
  int entry_code_of  [5];
  int entry_slope_of [5];
  bit entry_valid_of [5];
  int up_of   [7];
  int down_of [7];
  bit level_of [7];
  int size;

  logic               request = 1'b0;
  logic [15:0]        value = '0;
  logic               configure = 1'b0;
  logic               select = 1'b0;
  logic [11:0]        code = '0;
  logic               switch_valid = 1'b0;
  logic signed [13:0] switch_step = '0;
  logic               learn_valid = 1'b0;
  logic               learn_up = 1'b0;
  logic signed [13:0] learn_change = '0;
  logic [2:0]         entry_index;
  logic [6:0]         walk_band;
  logic [4:0]         ratio;
  logic               busy;
  logic               apply;
  logic [6:0]         apply_band;
  logic [11:0]        apply_code;
  logic [2:0]         apply_div_m;
  logic               select_fail;
  logic               ratio_error;

  function automatic int carry_level(input int lower);
    for (int k = 0; k < 7; k++)
      if (!lower[k])
        return k;
    return 6;
  endfunction

  function automatic bit pair_allowed(input int lower);
    return lower >= BASE && lower + 1 <= BASE + size - 1 && level_of[carry_level(lower)];
  endfunction

  ratio_step u_ratio (
    .ref_clk           (ref_clk),
    .rst_n             (rst_n),
    .request           (request),
    .value             (value),
    .configure         (configure),
    .step_allowed      (1'b1),
    .select            (select),
    .code              (code),
    .switch_valid      (switch_valid),
    .switch_step       (switch_step),
    .learn_valid       (learn_valid),
    .learn_up          (learn_up),
    .learn_change      (learn_change),
    .entry_index       (entry_index),
    .entry_valid       (entry_index < 5 && entry_valid_of[entry_index]),
    .entry_band        (7'(entry_band_of[entry_index])),
    .entry_code        (12'(entry_code_of[entry_index])),
    .entry_slope       (12'(entry_slope_of[entry_index])),
    .walk_band         (walk_band),
    .walk_offset_up    (12'(up_of[carry_level(walk_band)])),
    .walk_offset_down  (12'(down_of[carry_level(walk_band - 1)])),
    .walk_up_allowed   (pair_allowed(walk_band)),
    .walk_down_allowed (walk_band > 0 && pair_allowed(walk_band - 1)),
    .ratio             (ratio),
    .busy              (busy),
    .apply             (apply),
    .apply_band        (apply_band),
    .apply_code        (apply_code),
    .apply_div_m       (apply_div_m),
    .select_fail       (select_fail),
    .ratio_error       (ratio_error)
  );

  // RECORD
  int worst_cycles = 0;
  int ratio_error_seen = 0;
  int illegal_values[5] = '{17, 26, 14, 16'h0114, 0};
  int moved = 0;                          // reference of the code moved since the entry, Q6.6

  always @(negedge ref_clk)
    if (ratio_error)
      ratio_error_seen++;

  // TABLES
  // Entries about 24 bands apart near code 31, and carry offsets that differ by level and
  // between up and down.
  task automatic make_table(input int bands);
    size = bands;
    for (int k = 0; k < 5; k++) begin
      entry_band_of[k]  = BASE + 3 + 6 * k;
      entry_code_of[k]  = (28 + 2 * k) * 64 + 9 * k;
      entry_slope_of[k] = 240 + 48 * k + 3 * k * k;
      entry_valid_of[k] = 1'b1;
    end
    for (int k = 0; k < 7; k++) begin
      up_of[k]    = 24 * 64 + 70 * k - 100;
      down_of[k]  = up_of[k] + 37;
      level_of[k] = 1'b1;
    end
  endtask

  // REFERENCE STEP
  // Returns the band and code of a step, or -1 for a refusal.
  task automatic reference_step(input int from, input int target, output int band, output int position,
                                output int walked);
    int drift;
    int size_q6;
    longint shift;
    int from_index;
    int to_index;
    bit up_seen;
    bit down_seen;

    from_index = (from - 16) / 2;
    to_index = (target - 16) / 2;
    band = -1;
    walked = 0;
    if (!entry_valid_of[to_index])
      return;
    drift = int'(code) + moved - entry_code_of[from_index];
    size_q6 = drift < 0 ? -drift : drift;
    if (size_q6 > 32767)
      size_q6 = 32767;
    shift = (longint'(size_q6) * target * entry_slope_of[from_index]
             + (from * entry_slope_of[to_index]) / 2) / (from * entry_slope_of[to_index]);
    if (shift > 'h1ffff)
      shift = 'h1ffff;
    position = entry_code_of[to_index] + (drift < 0 ? -int'(shift) : int'(shift));
    band = entry_band_of[to_index];
    up_seen = 0;
    down_seen = 0;
    while (position > CODE_HIGH || position < CODE_LOW) begin
      if (position > CODE_HIGH) begin
        if (!pair_allowed(band) || down_seen) begin
          band = -1;
          return;
        end
        position -= up_of[carry_level(band)];
        walked += up_of[carry_level(band)];
        band++;
        up_seen = 1;
      end else begin
        if (band == 0 || !pair_allowed(band - 1) || up_seen) begin
          band = -1;
          return;
        end
        position += down_of[carry_level(band - 1)];
        walked -= down_of[carry_level(band - 1)];
        band--;
        down_seen = 1;
      end
    end
  endtask

  // STEPS
  // Writes one ratio and waits for its answer. taken is 1 for an apply and 0 for a refusal.
  task automatic write_ratio(input int written, output bit taken, output int waited);
    @(negedge ref_clk);
    #100;
    value   = 16'(written);
    request = 1'b1;
    @(negedge ref_clk);
    #100;
    request = 1'b0;
    waited = 1;
    while (!apply && !ratio_error && waited < 400) begin
      @(negedge ref_clk);
      #100;
      waited++;
    end
    taken = apply;
    check(apply || ratio_error, $sformatf("write %0d: no answer in %0d cycles", written, waited));
  endtask

  task automatic step_case(input int target, input int from_code);
    int  band;
    int  position;
    int  walked;
    int  waited;
    int  previous;
    bit  taken;

    code = 12'(from_code);
    previous = ratio;
    reference_step(previous, target, band, position, walked);
    write_ratio(target, taken, waited);
    check(taken == (band >= 0), $sformatf("%0d to %0d from code %0d moved %0d: taken %0b, band %0d code %0d",
                                          previous, target, from_code, moved, taken, band, position));
    if (taken) begin
      check(apply_band == 7'(band) && apply_code == 12'(position)
            && apply_div_m == 3'((target - 16) / 2),
            $sformatf("%0d to %0d: band %0d code %0d, expected %0d code %0d", previous, target,
                      apply_band, apply_code, band, position));
      check(waited <= STEP_LIMIT, $sformatf("%0d to %0d: %0d cycles", previous, target, waited));
      @(negedge ref_clk);
      check(ratio == 5'(target), $sformatf("ratio %0d after a step to %0d", ratio, target));
      moved = walked;
    end else begin
      @(negedge ref_clk);
      check(ratio == 5'(previous), $sformatf("ratio %0d after a refused step", ratio));
    end
    if (waited > worst_cycles)
      worst_cycles = waited;
  endtask

  // A known answer: the step's band and code given by hand.
  task automatic known_step(input int target, input int from_code, input int band, input int position);
    int  waited;
    bit  taken;
    code = 12'(from_code);
    write_ratio(target, taken, waited);
    check(taken && apply_band == 7'(band) && apply_code == 12'(position),
          $sformatf("known step to %0d: taken %0b band %0d code %0d, expected %0d code %0d", target,
                    taken, apply_band, apply_code, band, position));
    @(negedge ref_clk);
  endtask

  task automatic drift_switch(input bit up, input int band_below);
    @(negedge ref_clk);
    #100;
    switch_valid = 1'b1;
    switch_step  = up ? -14'(up_of[carry_level(band_below)]) : 14'(down_of[carry_level(band_below)]);
    moved += up ? up_of[carry_level(band_below)] : -down_of[carry_level(band_below)];
    @(negedge ref_clk);
    #100;
    switch_valid = 1'b0;
  endtask

  task automatic relearn(input bit up, input int change);
    @(negedge ref_clk);
    #100;
    learn_valid  = 1'b1;
    learn_up     = up;
    learn_change = 14'(change);
    moved += up ? change : -change;
    @(negedge ref_clk);
    #100;
    learn_valid = 1'b0;
  endtask

  task automatic pulse_request(input int written);
    @(negedge ref_clk);
    #100;
    value   = 16'(written);
    request = 1'b1;
    @(negedge ref_clk);
    #100;
    request = 1'b0;
  endtask

  // Sets the ratio while idle, where a legal value is simply stored.
  task automatic configure_ratio(input int written);
    configure = 1'b1;
    @(negedge ref_clk);
    #100;
    value   = 16'(written);
    request = 1'b1;
    @(negedge ref_clk);
    #100;
    request   = 1'b0;
    configure = 1'b0;
    @(negedge ref_clk);
    check(ratio == 5'(written), $sformatf("configure %0d: ratio %0d", written, ratio));
  endtask

  // Select of the present ratio, which applies its entry and clears the code moved.
  task automatic select_entry(output bit taken);
    int waited = 0;
    @(negedge ref_clk);
    #100;
    select = 1'b1;
    @(negedge ref_clk);
    #100;
    select = 1'b0;
    while (!apply && !select_fail && waited < 50) begin
      @(negedge ref_clk);
      #100;
      waited++;
    end
    taken = apply;
    check(apply || select_fail, "select: no answer");
    if (apply) begin
      check(apply_band == 7'(entry_band_of[(ratio - 16) / 2])
            && apply_code == 12'(entry_code_of[(ratio - 16) / 2]),
            $sformatf("select at %0d: band %0d code %0d", ratio, apply_band, apply_code));
      moved = 0;
    end
    @(negedge ref_clk);
  endtask

  initial begin
    bit taken;
    int waited;

    rst_n = 1'b0;
    make_table(60);
    #5000;
    rst_n = 1'b1;
    repeat (2) @(negedge ref_clk);

    // known answers with equal gains: a drift of +10 codes at 20 is +12 codes at 24, +12 codes
    // at 24 are +8 at 16, and -30 codes at 16 are -37.5 at 20, which walks one band down
    for (int k = 0; k < 5; k++) begin
      entry_slope_of[k] = 100;
      entry_code_of[k]  = 31 * 64;
    end
    configure_ratio(20);
    select_entry(taken);
    check(taken, "select at 20 refused");
    known_step(24, 41 * 64, BASE + 3 + 24, 43 * 64);
    select_entry(taken);
    known_step(16, (31 + 12) * 64, BASE + 3, 39 * 64);
    configure_ratio(16);
    select_entry(taken);
    known_step(20, 1 * 64, BASE + 14, 31 * 64 - 2400 + down_of[carry_level(BASE + 14)]);

    // one-step changes and long ones at drifts of either sign
    make_table(60);
    configure_ratio(20);
    select_entry(taken);
    step_case(22, 31 * 64 + 17);
    step_case(24, 20 * 64);
    step_case(22, 40 * 64 + 5);
    step_case(20, 12 * 64);
    step_case(18, 50 * 64);
    step_case(16, 33 * 64);
    step_case(24, 31 * 64);
    step_case(16, 31 * 64);
    step_case(20, 31 * 64);

    // drift switches, a relearned offset, and steps that walk across carry levels
    drift_switch(1'b1, apply_band);
    drift_switch(1'b1, apply_band + 1);
    relearn(1'b1, -45);
    step_case(24, 50 * 64);
    step_case(16, 10 * 64);
    drift_switch(1'b0, apply_band - 1);
    drift_switch(1'b0, apply_band - 2);
    drift_switch(1'b0, apply_band - 3);
    relearn(1'b0, 70);
    step_case(22, 9 * 64);
    step_case(18, 53 * 64);
    step_case(20, 31 * 64);

    // range edges: walks that leave the searched range or cross a level that was not measured
    // are refused, and an invalid entry refuses steps to its ratio
    make_table(30);
    configure_ratio(20);
    select_entry(taken);
    repeat (8) drift_switch(1'b1, 50);
    step_case(24, 50 * 64);
    step_case(22, 54 * 64);
    step_case(16, 54 * 64);
    make_table(60);
    configure_ratio(20);
    select_entry(taken);
    level_of[carry_level(entry_band_of[4])] = 1'b0;
    step_case(24, 54 * 64);
    step_case(22, 31 * 64);
    level_of[carry_level(entry_band_of[4])] = 1'b1;
    entry_valid_of[1] = 1'b0;
    step_case(18, 31 * 64);
    step_case(24, 31 * 64);

    // a select whose entry is invalid fails
    configure_ratio(18);
    select_entry(taken);
    check(!taken, "select with an invalid entry taken");
    entry_valid_of[1] = 1'b1;

    // illegal values and a write while a step is worked out are refused
    make_table(60);
    configure_ratio(20);
    select_entry(taken);
    foreach (illegal_values[k]) begin
      write_ratio(illegal_values[k], taken, waited);
      check(!taken && ratio == 5'd20, $sformatf("write %0d taken", illegal_values[k]));
    end
    code = 12'(31 * 64);
    repeat (2) @(negedge ref_clk);
    ratio_error_seen = 0;
    pulse_request(22);
    repeat (3) @(negedge ref_clk);
    pulse_request(24);
    while (busy || apply) @(negedge ref_clk);
    check(ratio_error_seen == 1, $sformatf("%0d refusals of a write while busy", ratio_error_seen));
    check(ratio == 5'd22, $sformatf("ratio %0d after a write while busy", ratio));

    $display("ratio_step_cycles = %0d", worst_cycles);
    finish("tb_ratio");
  end

endmodule
