// Proportional-integral loop filter with its integrator in DCO code units.
module loop_filter (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               load,          // take the preset word and integrator
  input  logic               run,
  input  logic               saturated,     // TDC saturated: saturation gear
  input  logic               calibrated,    // G_b from a measured TDC step or the register
  input  logic               walking,       // integrator frozen, word = integrator + walk + G_b D / 16
  input  logic               gear,          // 0 acquisition, 1 tracking
  input  logic [7:0]         gain_acquire,  // [3:0] alpha shift, [7:4] beta shift
  input  logic [7:0]         gain_track,
  input  logic signed [7:0]  phase_error,   // D, fine steps
  input  logic [11:0]        preset_code,   // Q6.6
  input  logic               step_valid,
  input  logic signed [13:0] step,          // added to the integrator, Q7.6
  input  logic signed [13:0] walk,          // added to the word while walking, Q7.6

  // GAIN NORMALISATION
  input  logic               manual,
  input  logic [11:0]        manual_gain,   // G_b, Q4.8
  input  logic [15:0]        tdc_constant,  // K_tdc, Q4.12
  input  logic [4:0]         ratio,
  input  logic [9:0]         band_slope,    // K_b as counts from code 0 to 62

  output logic [11:0]        gain,          // G_b, Q4.8
  output logic [11:0]        word,          // Q6.6
  output logic [17:0]        integrator_code  // Q6.12
);

  logic [25:0] integrator;    // Q6.20
  logic [7:0]  acquire_shifts;
  logic [7:0]  track_shifts;
  logic        calibrated_held;

  // A saturated D only bounds the phase error. Once it has lasted SATURATION_CYCLES updates, the
  // phase is walking out against the pull, and the pull rises to half the TDC range a cycle while
  // the integrator takes 1/32 of it. The delay keeps the gear off short saturations (sine peaks,
  // noise). With d = 2, two words of the gear are still in flight when D comes back into range,
  // so a pull of half the range carries the phase about to D = 0, where a full-range pull (alpha
  // 1, beta 1/8) carried it to the other saturated end and started a limit cycle. Before the
  // TDC step is measured, G_b may be twice too high (nominal step against tau_c = 6 ps), and the
  // first phase lock starts from any phase, where integrating would only wind up, so until then
  // the integrator is held while D is saturated and the pull keeps the gear's alpha.
  localparam int         SATURATION_CYCLES      = 3;
  localparam logic [3:0] SATURATION_ALPHA_SHIFT = 4'd1;
  localparam logic [3:0] SATURATION_BETA_SHIFT  = 4'd5;

  logic [1:0] saturated_run;      // earlier saturated updates in a row, up to 2
  logic       saturation_gear;

  assign saturation_gear = saturated && calibrated_held && saturated_run == 2'(SATURATION_CYCLES - 1);

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      saturated_run <= '0;
    else if (!run || !saturated)
      saturated_run <= '0;
    else if (saturated_run != 2'(SATURATION_CYCLES - 1))
      saturated_run <= saturated_run + 1'b1;
  end

  logic [11:0] word_next;
  logic [25:0] integrator_next;

  localparam logic signed [35:0] CODE_MAX = 36'sd4031 <<< 14;  // 62 + 63/64 in Q6.20

  // GAIN FROM THE BAND SLOPE AND THE TDC STEP
  // G_b = K_tdc N / (16 dC_b), recomputed all the time so that it follows band and ratio.
  logic        divide_running;
  logic        divide_done;
  logic [20:0] quotient;
  logic [11:0] normal_gain;

  divide #(.NUMERATOR_BITS(21), .DENOMINATOR_BITS(14)) u_divide (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .start       (!divide_running),
    .numerator   (21'(tdc_constant) * 21'(ratio)),
    .denominator ({band_slope, 4'b0}),
    .done        (divide_done),
    .quotient    (quotient)
  );

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      normal_gain    <= 12'd128;
      divide_running <= 1'b0;
    end else begin
      divide_running <= !divide_done;
      if (divide_done)
        normal_gain <= quotient > 21'd4095 ? 12'd4095 : (quotient == 21'd0 ? 12'd1 : quotient[11:0]);
    end
  end

  // SETTINGS ON THE FALLING EDGE
  // The register bank and CTRL.manual change on rising edges. They are taken on a falling edge
  // here so that the multiply and the adds see only falling-edge registers and get a whole period.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gain            <= 12'd128;
      acquire_shifts  <= 8'h52;
      track_shifts    <= 8'h83;
      calibrated_held <= 1'b0;
    end else begin
      gain            <= manual ? manual_gain : normal_gain;
      acquire_shifts  <= gain_acquire;
      track_shifts    <= gain_track;
      calibrated_held <= calibrated;
    end
  end

  // GEARED TERMS IN Q6.20
  logic [3:0]         alpha_shift;
  logic [3:0]         beta_shift;
  logic signed [20:0] product;               // G_b D, 8 fractional bits
  logic signed [35:0] product_wide;
  logic signed [35:0] proportional;
  logic signed [35:0] increment;
  logic signed [35:0] step_wide;

  // Before the TDC step is measured, G_b may be twice too high and the calibration's walks relock
  // under reference noise, so the acquisition gear integrates at half its beta until then.
  logic [3:0] acquire_beta_shift;

  assign acquire_beta_shift = calibrated_held || acquire_shifts[7:4] == 4'hf ? acquire_shifts[7:4]
                              : acquire_shifts[7:4] + 4'd1;

  assign alpha_shift  = saturation_gear ? SATURATION_ALPHA_SHIFT
                        : (gear ? track_shifts[3:0] : acquire_shifts[3:0]);
  assign beta_shift   = saturation_gear ? SATURATION_BETA_SHIFT
                        : (gear ? track_shifts[7:4] : acquire_beta_shift);
  assign product      = $signed({1'b0, gain}) * phase_error;
  assign product_wide = {{15{product[20]}}, product} <<< 12;
  assign proportional = product_wide >>> (walking ? 4'd4 : alpha_shift);
  assign increment    = walking || (saturated && !calibrated_held) ? 36'sd0 : product_wide >>> beta_shift;
  assign step_wide    = step_valid ? {{22{step[13]}}, step} <<< 14 : 36'sd0;

  // INTEGRATOR
  logic signed [35:0] integrator_sum;
  logic signed [35:0] output_sum;
  logic [25:0]        integrator_clamped;
  logic [11:0]        word_clamped;

  assign integrator_sum = $signed({10'b0, integrator}) + increment + step_wide;

  assign integrator_clamped = integrator_sum < 0        ? '0 :
                              integrator_sum > CODE_MAX ? CODE_MAX[25:0] :
                                                          integrator_sum[25:0];

  // OUTPUT WORD
  // The word is summed beside the integrator rather than after its clamp, which takes one
  // carry chain and one compare off the path from D. The two differ only while the integrator
  // sits on a rail of the code range.
  assign output_sum = $signed({10'b0, integrator}) + increment + step_wide + proportional
                      + (walking ? {{22{walk[13]}}, walk} <<< 14 : 36'sd0);

  assign word_clamped = output_sum < 0        ? '0 :
                        output_sum > CODE_MAX ? CODE_MAX[25:14] :
                                                output_sum[25:14];

  assign integrator_code = integrator[25:8];

  // REGISTERS ON REF FALLING EDGE
  always_comb begin
    if (load) begin
      word_next       = preset_code > 12'd4031 ? 12'd4031 : preset_code;
      integrator_next = {word_next, 14'b0};
    end else if (run) begin
      word_next       = word_clamped;
      integrator_next = integrator_clamped;
    end else begin
      word_next       = word;
      integrator_next = integrator;
    end
  end

  // D arrives registered on a falling edge and the word is taken on the next one, a full period
  // later, and the fb_clk domain reads it on its next rising edge. In lock that leaves half a
  // reference period either side.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      word       <= '0;
      integrator <= '0;
    end else begin
      word       <= word_next;
      integrator <= integrator_next;
    end
  end

endmodule
