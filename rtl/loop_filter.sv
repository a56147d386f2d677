// Proportional-integral loop filter with its integrator in DCO code units.
module loop_filter (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               load,          // take the preset word and integrator
  input  logic               run,
  input  logic               saturated,     // TDC saturated: saturation gear
  input  logic               handshake,     // words cross through the handshake
  input  logic               fallback,      // D in whole coarse steps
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

  // SATURATION GEAR
  // A saturated D only bounds the phase error, so from the first saturated update the filter pulls
  // by half the TDC range a cycle and the integrator takes 1/32 of it. Before the TDC step is
  // measured G_b may be twice too high and the first phase lock starts from any phase, so until
  // then the gear is off and the integrator takes a saturated D at 1/64 of its rate. Held
  // altogether, it left a dead zone: a capture that ended with the integrator further off than
  // the saturated pull kept the phase just outside the range until the pre-lock timed out.
  //
  // At d = 2 a phase that enters saturation faster than that pull walks on for three cycles before
  // any word can stop it, so after such an entry the first saturated update pulls by twice the
  // range and the second by the range, each putting 5/16 of the range into the integrator. Both
  // words are still in flight when a fast phase comes back, and a pull that strong held any longer
  // carries it to the other end of the range, so the boost is armed again only after QUIET_CYCLES
  // unsaturated updates. The entry speed is taken from the jump into saturation or from the step
  // of the two updates before it, whichever is larger. The jump is measured to the clipped +-32,
  // which understates it, so 12 steps count there. A run whose first update after a load is
  // already saturated has no speed to read and takes the boost, as a phase step would. A larger
  // boost into the integrator turns a phase step of 1 ns into a frequency error that no longer
  // halves its next excursion.
  //
  // While the word crossing's handshake holds the words, each reaches the DCO about two cycles
  // later, and the integrator takes 1/64 so that a phase step's next excursion still halves.
  localparam logic [3:0]        SATURATION_ALPHA_SHIFT = 4'd1;
  localparam logic [3:0]        SATURATION_BETA_SHIFT  = 4'd5;
  localparam int                BOOST_STEPS            = 10;      // into the integrator, fine steps
  localparam logic [3:0]        HELD_SHIFT             = 4'd6;    // saturated D before calibration
  localparam logic signed [8:0] FAST_STEPS             = 9'sd16;   // a cycle, the gear's own pull
  localparam logic signed [8:0] ENTRY_STEPS            = 9'sd12;   // jump to the clipped +-32
  localparam int                QUIET_CYCLES           = 16;

  logic              saturation_gear;
  logic              boost;
  logic              boost_second;        // the next saturated update takes the second boost
  logic              boost_armed;
  logic [3:0]        quiet_count;
  logic              previous_valid;      // the last update ran, so the step below is a step
  logic              first_update;        // the first update after a load
  logic              previous_saturated;
  logic signed [7:0] previous_error;
  logic              rise_up;             // the last update moved D up by FAST_STEPS or more
  logic              rise_down;
  logic signed [7:0] clean_error;
  logic signed [8:0] error_step;
  logic              fast_entry;

  // A saturated D carries whatever the fine line read with the coarse line off its end, so the
  // filter takes +-32 steps instead.
  assign clean_error = saturated ? (phase_error[7] ? -8'sd32 : 8'sd32) : phase_error;
  assign error_step  = 9'(clean_error) - 9'(previous_error);
  assign fast_entry  = (previous_valid && !previous_saturated
                        && (phase_error[7] ? (error_step <= -ENTRY_STEPS || rise_down)
                                           : (error_step >= ENTRY_STEPS || rise_up)))
                       || (first_update && saturated);

  assign saturation_gear = saturated && calibrated_held;
  assign boost           = saturation_gear && ((fast_entry && boost_armed) || boost_second);

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      first_update <= 1'b0;
    else if (load)
      first_update <= 1'b1;
    else if (run)
      first_update <= 1'b0;
  end

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      boost_second       <= 1'b0;
      boost_armed        <= 1'b1;
      quiet_count        <= '0;
      previous_valid     <= 1'b0;
      previous_saturated <= 1'b0;
      previous_error     <= '0;
      rise_up            <= 1'b0;
      rise_down          <= 1'b0;
    end else if (!run) begin
      boost_second       <= 1'b0;
      boost_armed        <= 1'b1;
      quiet_count        <= '0;
      previous_valid     <= 1'b0;
      previous_saturated <= 1'b0;
      previous_error     <= '0;
      rise_up            <= 1'b0;
      rise_down          <= 1'b0;
    end else begin
      boost_second       <= boost && !boost_second;
      previous_valid     <= 1'b1;
      previous_saturated <= saturated;
      previous_error     <= clean_error;
      rise_up            <= previous_valid && !saturated && !previous_saturated
                            && error_step >= FAST_STEPS;
      rise_down          <= previous_valid && !saturated && !previous_saturated
                            && error_step <= -FAST_STEPS;

      // BOOST ARMED AFTER A QUIET SPELL
      if (saturated) begin
        quiet_count <= '0;
        if (boost)
          boost_armed <= 1'b0;
      end else if (quiet_count == 4'(QUIET_CYCLES - 1)) begin
        boost_armed <= 1'b1;
      end else begin
        quiet_count <= quiet_count + 1'b1;
      end
    end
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
  logic signed [20:0] saturated_product;     // G_b times +-32 steps
  logic signed [35:0] product_wide;
  logic signed [35:0] proportional;
  logic signed [35:0] increment;
  logic signed [35:0] step_wide;
  logic signed [35:0] boost_pull;
  logic signed [35:0] boost_increment;

  // FALLBACK GEAR
  // In fallback D moves in whole coarse steps, eight fine ones, and each step of the integrator
  // sets the size of the limit cycle across them, so tracking there integrates a quarter as fast.
  logic [3:0] track_beta_shift;

  assign track_beta_shift = !fallback ? track_shifts[7:4]
                            : (track_shifts[7:4] > 4'd13 ? 4'd15 : track_shifts[7:4] + 4'd2);

  // Before the TDC step is measured, G_b may be twice too high and the calibration's walks relock
  // under reference noise, so the acquisition gear integrates at half its beta until then.
  logic [3:0] acquire_beta_shift;

  assign acquire_beta_shift = calibrated_held || acquire_shifts[7:4] == 4'hf ? acquire_shifts[7:4]
                              : acquire_shifts[7:4] + 4'd1;

  assign alpha_shift  = saturation_gear ? SATURATION_ALPHA_SHIFT
                        : (gear ? track_shifts[3:0] : acquire_shifts[3:0]);
  assign beta_shift   = saturation_gear ? SATURATION_BETA_SHIFT + 4'(handshake)
                        : (gear ? track_beta_shift : acquire_beta_shift);

  // The saturated product comes from the gain register, off the path through the multiply.
  assign saturated_product = phase_error[7] ? -$signed({4'b0, gain, 5'b0}) : $signed({4'b0, gain, 5'b0});
  assign product      = saturated ? saturated_product : $signed({1'b0, gain}) * phase_error;
  assign product_wide = {{15{product[20]}}, product} <<< 12;

  // The boosted terms are multiples of G_b alone, so they also stay off the path through the
  // multiply.
  logic signed [35:0] boost_pull_size;
  logic signed [35:0] boost_increment_size;

  assign boost_pull_size      = $signed({24'b0, gain}) <<< (boost_second ? 17 : 18);
  assign boost_increment_size = ($signed({24'b0, gain}) * 36'(BOOST_STEPS)) <<< 12;
  assign boost_pull           = phase_error[7] ? -boost_pull_size : boost_pull_size;
  assign boost_increment      = phase_error[7] ? -boost_increment_size : boost_increment_size;

  // A saturated D before calibration reaches the integrator from the gain register as well.
  logic signed [35:0] saturated_wide;
  logic signed [35:0] held_increment;

  assign saturated_wide = {{15{saturated_product[20]}}, saturated_product} <<< 12;
  assign held_increment = saturated_wide >>> (5'(beta_shift) + 5'(HELD_SHIFT));

  assign proportional = boost ? boost_pull : product_wide >>> (walking ? 4'd4 : alpha_shift);
  assign increment    = walking ? 36'sd0
                        : (saturated && !calibrated_held ? held_increment
                        : (boost ? boost_increment : product_wide >>> beta_shift));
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
