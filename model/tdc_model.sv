// Two-step TDC as its measured code table: one coarse bin swept finely, repeated every tau_c.
`timescale 1ps/1fs

module tdc_model (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       ta_en,
  input  real        temperature_c,
  input  real        reference_period_ps,
  output logic [7:0] therm_c,
  output logic [9:0] therm_f,
  output real        lock_ps          // fb - ref at the centre of code 0 at this temperature
);

  import model_params::*;

  real tau_c_ps;                // coarse step at the fit temperature
  real fit_lock_ps;             // fb - ref at the centre of code 0 at the fit temperature
  real tau_cold_ratio;          // tau_c at 0 C over tau_c at the fit temperature
  real tau_hot_ratio;           // the same at 100 C
  real fit_temperature_c;
  real origin_ps;               // fb - ref at which the swept bin starts
  int  origin_count;            // coarse count of the swept bin
  real segment_start_ps [$];    // inside the swept bin
  int  segment_coarse   [$];    // coarse count relative to the bin
  int  segment_fine     [$];
  int  low_fine;                // fine count with the coarse line saturated low
  int  high_fine;               // and high
  real settle_ps;               // outputs valid after ref

  real fb_last_ps;
  real fb_before_ps;

  // PARAMETERS
  initial begin
    values_t values;
    int      segments;

    tau_c_ps          = scalar("tdc_tau_c_ps");
    tau_cold_ratio    = scalar("tdc_tau_cold_ratio");
    tau_hot_ratio     = scalar("tdc_tau_hot_ratio");
    fit_temperature_c = scalar("fit_temperature_c");
    origin_ps         = scalar("tdc_origin_ps");
    origin_count      = int'(scalar("tdc_origin_count"));
    settle_ps         = scalar("tdc_settle_ps");
    fit_lock_ps       = scalar("tdc_lock_ps");
    values = lookup("tdc_saturation_fine", 2);
    low_fine  = int'(values[0]);
    high_fine = int'(values[1]);
    segments  = int'(scalar("tdc_segment_count"));
    values = lookup("tdc_segments", 3 * segments);
    for (int k = 0; k < segments; k++) begin
      segment_start_ps.push_back(values[3 * k]);
      segment_coarse.push_back(int'(values[3 * k + 1]));
      segment_fine.push_back(int'(values[3 * k + 2]));
    end

    if (tau_c_ps <= 0.0 || settle_ps <= 0.0)
      $fatal(1, "tdc_model: tau_c and settling time must be positive");
    if (origin_count < 1 || origin_count > 7)
      $fatal(1, "tdc_model: swept bin %0d is not inside the line", origin_count);
    if (segment_start_ps[0] != 0.0)
      $fatal(1, "tdc_model: the first segment must start the bin");
    for (int k = 1; k < segments; k++)
      if (segment_start_ps[k] <= segment_start_ps[k - 1] || segment_start_ps[k] >= tau_c_ps)
        $fatal(1, "tdc_model: segment %0d is out of order or beyond tau_c", k);
    for (int k = 0; k < segments; k++)
      if (segment_fine[k] < 0 || segment_fine[k] > 10)
        $fatal(1, "tdc_model: segment %0d holds fine count %0d, beyond the line", k, segment_fine[k]);
    if (low_fine < 0 || low_fine > 10 || high_fine < 0 || high_fine > 10)
      $fatal(1, "tdc_model: saturation fine counts %0d and %0d lie beyond the line", low_fine,
             high_fine);
    fb_last_ps = -1.0e9;
    fb_before_ps = -1.0e9;
    therm_c = 8'h0f;
    therm_f = 10'h01f;
    lock_ps = fit_lock_ps;
  end

  // TEMPERATURE SCALE
  // Every threshold of the line is a buffer delay, so the whole table scales with tau_c.
  function automatic real time_scale(input real at_c);
    if (fit_temperature_c <= 0.0)
      return 1.0 + (tau_hot_ratio - 1.0) * (at_c - fit_temperature_c) / (100.0 - fit_temperature_c);
    if (fit_temperature_c >= 100.0 || at_c <= fit_temperature_c)
      return tau_cold_ratio + (1.0 - tau_cold_ratio) * at_c / fit_temperature_c;
    return 1.0 + (tau_hot_ratio - 1.0) * (at_c - fit_temperature_c) / (100.0 - fit_temperature_c);
  endfunction

  // CODE TABLE
  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic convert(input real offset_ps, input real scale, output int coarse,
                         output int fine);
    real position;
    real residue_ps;
    int  bin;
    int  segment;

    position = (offset_ps / scale - origin_ps) / tau_c_ps;
    position = position > 100.0 ? 100.0 : position < -100.0 ? -100.0 : position;
    bin = $rtoi(position + 1000.0) - 1000;  // floor
    residue_ps = (position - real'(bin)) * tau_c_ps;
    segment = 0;
    while (segment + 1 < segment_start_ps.size() && segment_start_ps[segment + 1] <= residue_ps)
      segment++;

    coarse = origin_count + bin + segment_coarse[segment];
    fine = segment_fine[segment];
    if (coarse <= 0) begin
      coarse = 0;
      fine = low_fine;
    end else if (coarse >= 8) begin
      coarse = 8;
      fine = high_fine;
    end
  endtask

  function automatic logic [9:0] thermometer(input int count);
    return 10'((16'd1 << count) - 16'd1);
  endfunction

  // CONVERSIONS
  always @(posedge fb_clk) begin
    fb_before_ps = fb_last_ps;
    fb_last_ps = $realtime;
  end

  // The fb edge nearest the reference edge within half a reference period is the stop. With no
  // fb edge by the time the outputs settle, fb is later than the line's range.
  always @(posedge ref_clk) begin
    real reference_ps;
    real offset_ps;
    real candidate_ps;
    int  coarse;
    int  fine;

    reference_ps = $realtime;
    #(settle_ps);
    offset_ps = 1.0e9;
    candidate_ps = fb_before_ps;
    if (candidate_ps > reference_ps - reference_period_ps / 2.0)
      offset_ps = candidate_ps - reference_ps;
    candidate_ps = fb_last_ps;
    if (candidate_ps > reference_ps - reference_period_ps / 2.0 && magnitude(candidate_ps - reference_ps) < magnitude(offset_ps))
      offset_ps = candidate_ps - reference_ps;

    lock_ps = fit_lock_ps * time_scale(temperature_c);
    convert(offset_ps, time_scale(temperature_c), coarse, fine);
    therm_c = 8'(thermometer(coarse));
    therm_f = ta_en ? thermometer(fine) : 10'h000;
  end

endmodule
