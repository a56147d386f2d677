// Ring DCO as a period set by the switched capacitance of its band and fine banks.
`timescale 1ps/1fs

module dco_model (
  input  logic [6:0]  band,
  input  logic [62:0] fine,
  input  real         temperature_c,
  output real         period_ps
);

  import model_params::*;

  localparam int TEMPERATURE_POINTS = 5;

  real top_period_ps;                    // every band bit and fine unit set
  real band_step_ps [7];                 // load of each cleared band bit
  real fine_step_ps;                     // load of each cleared fine unit
  real curvature_per_ps;                 // second-order growth of the period with the load
  real fit_temperature_c;
  int  read_first;                       // bands read on transistors, one period each
  int  read_count;
  int  read_units;                       // fine units set in those reads
  real read_period_ps [];
  real read_lsb_ps [];                   // period of one fine unit in each read band
  real temperature_ghz  [TEMPERATURE_POINTS];
  real cold_ratio       [TEMPERATURE_POINTS];  // period at 0 C over period at the fit temperature
  real hot_ratio        [TEMPERATURE_POINTS];  // the same at 100 C
  bit  loaded = 0;

  // A bench can set this to skew even bands up and odd bands down in frequency, which gives the
  // band search's counts their worst error of one count on every band offset.
  real count_error_hz = 0.0;

  // A bench can also step the frequency of every code, as a supply or load step would.
  real offset_hz = 0.0;

  // PARAMETERS
  initial begin
    values_t values;
    top_period_ps     = scalar("dco_top_period_ps");
    fine_step_ps      = scalar("dco_fine_step_ps");
    curvature_per_ps  = scalar("dco_curvature_per_ps");
    fit_temperature_c = scalar("fit_temperature_c");
    values = lookup("dco_band_step_ps", 7);
    foreach (band_step_ps[bit_index])
      band_step_ps[bit_index] = values[bit_index];
    read_first = int'(scalar("dco_read_first_band"));
    read_count = int'(scalar("dco_read_count"));
    read_units = int'(scalar("dco_read_fine_units"));
    if (read_first < 0 || read_count < 0 || read_first + read_count > 128 || read_units < 0
        || read_units > 63)
      $fatal(1, "dco_model: the read bands or their fine units lie outside the bank");
    values = lookup("dco_read_period_ps", read_count);
    read_period_ps = new[read_count];
    foreach (read_period_ps[index])
      read_period_ps[index] = values[index];
    values = lookup("dco_read_lsb_ps", read_count);
    read_lsb_ps = new[read_count];
    foreach (read_lsb_ps[index]) begin
      read_lsb_ps[index] = values[index];
      if (read_period_ps[index] <= 0.0 || read_lsb_ps[index] <= 0.0)
        $fatal(1, "dco_model: read periods and LSBs must be positive");
    end
    values = lookup("dco_temperature_ghz", TEMPERATURE_POINTS);
    foreach (temperature_ghz[point])
      temperature_ghz[point] = values[point];
    values = lookup("dco_cold_ratio", TEMPERATURE_POINTS);
    foreach (cold_ratio[point])
      cold_ratio[point] = values[point];
    values = lookup("dco_hot_ratio", TEMPERATURE_POINTS);
    foreach (hot_ratio[point])
      hot_ratio[point] = values[point];

    if (top_period_ps <= 0.0 || fine_step_ps <= 0.0)
      $fatal(1, "dco_model: periods must be positive");
    // Neighbouring ratios can share a band where the range has a gap, so equal points are taken
    // and the interpolation below steps over them.
    for (int point = 1; point < TEMPERATURE_POINTS; point++)
      if (temperature_ghz[point] < temperature_ghz[point - 1])
        $fatal(1, "dco_model: dco_temperature_ghz must not fall");
    loaded = 1;
  end

  // PERIOD AT THE FIT TEMPERATURE
  // The switched load is counted as the period it adds at the fast end of the range, and the
  // period grows with its square as well, because a heavier load also slows the ring's edges.
  function automatic real law_period(input logic [6:0] band_code, input int fine_units);
    real load_ps;
    load_ps = fine_step_ps * real'(63 - fine_units);
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if (!band_code[bit_index])
        load_ps += band_step_ps[bit_index];
    return top_period_ps + load_ps + curvature_per_ps * load_ps * load_ps;
  endfunction

  // A read band keeps its transistor period and moves with the fine code by its own LSB, so the
  // band steps are the bank's own wherever its loads do not add.
  function automatic real fit_period(input logic [6:0] band_code, input logic [62:0] fine_code);
    int index;
    index = int'(band_code) - read_first;
    if (index >= 0 && index < read_count)
      return read_period_ps[index] + read_lsb_ps[index] * real'(read_units - $countones(fine_code));
    return law_period(band_code, $countones(fine_code));
  endfunction

  // TEMPERATURE FACTOR
  // Piecewise linear in temperature through the 0 C, fit and 100 C points, and linear in
  // frequency between the measured bands, held flat beyond the outer ones.
  function automatic real through(input real x0, input real y0, input real x1, input real y1,
                                  input real x);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real temperature_factor(input real frequency_ghz, input real at_c);
    real cold;
    real hot;
    real share;
    int  low;

    low = 0;
    share = 0.0;
    if (frequency_ghz >= temperature_ghz[TEMPERATURE_POINTS - 1]) begin
      low = TEMPERATURE_POINTS - 2;
      share = 1.0;
    end else if (frequency_ghz > temperature_ghz[0]) begin
      while (frequency_ghz > temperature_ghz[low + 1])
        low++;
      share = (frequency_ghz - temperature_ghz[low]) / (temperature_ghz[low + 1] - temperature_ghz[low]);
    end
    cold = cold_ratio[low] + share * (cold_ratio[low + 1] - cold_ratio[low]);
    hot  = hot_ratio[low]  + share * (hot_ratio[low + 1]  - hot_ratio[low]);

    if (fit_temperature_c <= 0.0)
      return through(fit_temperature_c, 1.0, 100.0, hot, at_c);
    if (fit_temperature_c >= 100.0 || at_c <= fit_temperature_c)
      return through(0.0, cold, fit_temperature_c, 1.0, at_c);
    return through(fit_temperature_c, 1.0, 100.0, hot, at_c);
  endfunction

  // OUTPUT PERIOD
  always @(band or fine or temperature_c or loaded or count_error_hz or offset_hz) begin
    real nominal;
    real skew;
    if (loaded) begin
      nominal = fit_period(band, fine);
      skew = band[0] ? -count_error_hz : count_error_hz;
      period_ps = 1.0 / (1.0 / (nominal * temperature_factor(1000.0 / nominal, temperature_c))
                         + (skew + offset_hz) * 1.0e-12);
    end else begin
      period_ps = 0.0;
    end
  end

endmodule
