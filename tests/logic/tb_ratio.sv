`timescale 1ps/1ps

module tb_ratio;

  import bench_pkg::*;

  localparam int TABLE_BITS = 7;
  localparam int ENTRIES    = 96;
  localparam int CODE_LOW   = 8 * 64;
  localparam int CODE_HIGH  = 54 * 64;
  localparam int STEP_LIMIT = 42;        // reference cycles from the write to apply

  logic ref_clk = 1'b0;
  logic rst_n;

  always #(REF_PERIOD / 2) ref_clk = !ref_clk;

  // BAND TABLE
  int table_start [ENTRIES];
  int table_slope [ENTRIES];
  int size;
  int present;

  logic                  request = 1'b0;
  logic [15:0]           value = '0;
  logic                  configure = 1'b0;
  logic                  select = 1'b0;
  logic [11:0]           code = '0;
  logic [TABLE_BITS-1:0] scan_index;
  logic [11:0]           scan_start;
  logic [9:0]            scan_slope;
  logic [4:0]            ratio;
  logic                  busy;
  logic                  apply;
  logic [6:0]            apply_band;
  logic [11:0]           apply_code;
  logic [2:0]            apply_div_m;
  logic                  select_fail;
  logic                  ratio_error;

  assign scan_start = scan_index < ENTRIES ? 12'(table_start[scan_index]) : '0;
  assign scan_slope = scan_index < ENTRIES ? 10'(table_slope[scan_index]) : '0;

  ratio_step #(.TABLE_BITS(TABLE_BITS)) u_ratio (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .request      (request),
    .value        (value),
    .configure    (configure),
    .step_allowed (1'b1),
    .select       (select),
    .code         (code),
    .scan_index   (scan_index),
    .scan_start   (scan_start),
    .scan_slope   (scan_slope),
    .table_size   (TABLE_BITS'(size)),
    .table_base   (7'd20),
    .band_start   (12'(table_start[present])),
    .band_slope   (10'(table_slope[present])),
    .ratio        (ratio),
    .busy         (busy),
    .apply        (apply),
    .apply_band   (apply_band),
    .apply_code   (apply_code),
    .apply_div_m  (apply_div_m),
    .select_fail  (select_fail),
    .ratio_error  (ratio_error)
  );

  // RECORD
  int worst_cycles = 0;
  int ratio_error_seen = 0;
  int illegal_values[5] = '{17, 26, 14, 16'h0114, 0};

  always @(negedge ref_clk)
    if (ratio_error)
      ratio_error_seen++;

  // TABLES
  task automatic rising_table(input int entries);
    size = entries;
    for (int k = 0; k < ENTRIES; k++) begin
      table_start[k] = k < entries ? 1800 + 24 * k : 0;
      table_slope[k] = k < entries ? 180 + k : 0;
    end
  endtask

  // REFERENCE: THE WHOLE TABLE SCANNED
  function automatic int middle(input int index);
    return table_start[index] * 64 + table_slope[index] * 32;
  endfunction

  function automatic int target_count(input int target);
    longint count;
    count = longint'(table_start[present]) * 64 + (longint'(table_slope[present]) * code) / 62;
    return int'((longint'(target) * count) / ratio);
  endfunction

  function automatic int closest(input int count);
    int best = 0;
    for (int k = 1; k < size; k++)
      if ((middle(k) > count ? middle(k) - count : count - middle(k))
          < (middle(best) > count ? middle(best) - count : count - middle(best)))
        best = k;
    return best;
  endfunction

  function automatic int solved_code(input int count, input int index);
    if (count < table_start[index] * 64)
      return -1;
    return (count - table_start[index] * 64) * 62 / table_slope[index];
  endfunction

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

  // A step must pick the band the whole scan picks, with its code, or be refused when that code
  // lies outside 8 to 54.
  task automatic step_case(input int target, input int from_index, input int from_code);
    int  count;
    int  best;
    int  solved;
    int  waited;
    int  previous;
    bit  taken;
    bit  legal_code;

    present = from_index;
    code = 12'(from_code);
    previous = ratio;
    count = target_count(target);
    best = closest(count);
    solved = solved_code(count, best);
    legal_code = solved >= CODE_LOW && solved <= CODE_HIGH;
    write_ratio(target, taken, waited);
    check(taken == legal_code, $sformatf("%0d to %0d from entry %0d: taken %0b, code %0d in entry %0d",
                                         previous, target, from_index, taken, solved, best));
    if (taken) begin
      check(apply_band == 7'(20 + best) && apply_code == 12'(solved)
            && apply_div_m == 3'((target - 16) / 2),
            $sformatf("%0d to %0d: band %0d code %0d, expected %0d code %0d", previous, target,
                      apply_band, apply_code, 20 + best, solved));
      check(waited <= STEP_LIMIT, $sformatf("%0d to %0d: %0d cycles", previous, target, waited));
      @(negedge ref_clk);
      check(ratio == 5'(target), $sformatf("ratio %0d after a step to %0d", ratio, target));
    end else begin
      @(negedge ref_clk);
      check(ratio == 5'(previous), $sformatf("ratio %0d after a refused step", ratio));
    end
    if (waited > worst_cycles)
      worst_cycles = waited;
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

  initial begin
    bit taken;
    int waited;

    rst_n = 1'b0;
    rising_table(83);
    present = 40;
    #5000;
    rst_n = 1'b1;
    repeat (2) @(negedge ref_clk);

    // one-step changes across a rising table of 83 entries
    configure_ratio(20);
    step_case(22, 40, 31 * 64 + 17);
    step_case(24, 52, 20 * 64);
    step_case(22, 70, 40 * 64 + 5);
    step_case(20, 58, 12 * 64);
    step_case(18, 40, 50 * 64);
    step_case(16, 25, 33 * 64);
    step_case(18, 5, 31 * 64);
    step_case(20, 20, 31 * 64);

    // table edges: the first and the last entry, and targets beyond either end
    configure_ratio(20);
    step_case(16, 0, 31 * 64);
    configure_ratio(20);
    step_case(24, 82, 31 * 64);
    configure_ratio(16);
    step_case(24, 82, 54 * 64);
    configure_ratio(24);
    step_case(16, 0, 8 * 64);
    configure_ratio(20);
    step_case(20, 0, 31 * 64);
    step_case(20, 82, 31 * 64);
    configure_ratio(22);
    step_case(24, 70, 31 * 64);

    // entries whose middle counts step back near the crossing, and steps to the present ratio
    // that must land on those entries' own bands
    rising_table(83);
    table_start[49] = table_start[47] - 10;
    table_start[50] = table_start[51] + 30;
    configure_ratio(20);
    step_case(20, 49, 31 * 64);
    step_case(20, 50, 31 * 64);
    step_case(22, 40, 31 * 64);
    step_case(20, 50, 31 * 64);
    step_case(18, 48, 31 * 64);
    step_case(20, 40, 31 * 64);

    // small tables
    rising_table(1);
    configure_ratio(20);
    step_case(20, 0, 31 * 64);
    step_case(22, 0, 31 * 64);
    rising_table(2);
    configure_ratio(20);
    step_case(22, 0, 50 * 64);

    // illegal values and a write while a step is worked out are refused
    rising_table(83);
    configure_ratio(20);
    foreach (illegal_values[k]) begin
      write_ratio(illegal_values[k], taken, waited);
      check(!taken && ratio == 5'd20, $sformatf("write %0d taken", illegal_values[k]));
    end
    present = 40;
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
