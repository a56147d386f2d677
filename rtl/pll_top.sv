// ADPLL loop logic between the TDC and the DCO, with its register port.
module pll_top #(
  parameter int DIV_M_LEAD = 1     // fb_clk edges by which div_m leads the new code
) (
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        rst_n,
  input  logic [7:0]  therm_c,
  input  logic [9:0]  therm_f,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [6:0]  band,
  output logic [62:0] fine,
  output logic [2:0]  div_m,
  output logic        ta_en,
  output logic        locked,
  output logic        cal_fail
);

  localparam logic [3:0] IDLE   = 4'd0;
  localparam logic [3:0] SEARCH = 4'd1;
  localparam logic [3:0] GAINS  = 4'd2;
  localparam logic [3:0] SELECT = 4'd3;
  localparam logic [3:0] LOCK   = 4'd6;
  localparam logic [3:0] TRACK  = 4'd7;
  localparam logic [3:0] FAIL   = 4'd8;

  // RESET SYNCHRONISERS
  // rst_n asserts asynchronously and is released through two flops in each clock domain. The
  // ref_clk domain's pair runs on the falling edge, where most of that domain registers, and
  // the register bank on the rising edge sees the release half a period later. fb_clk may be
  // stopped at release, and its domain then stays in reset until two edges have run.
  logic [1:0] ref_reset_sync;
  logic [1:0] fb_reset_sync;
  logic       rst_ref_n;
  logic       rst_fb_n;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      ref_reset_sync <= '0;
    else
      ref_reset_sync <= {ref_reset_sync[0], 1'b1};
  end

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n)
      fb_reset_sync <= '0;
    else
      fb_reset_sync <= {fb_reset_sync[0], 1'b1};
  end

  assign rst_ref_n = ref_reset_sync[1];
  assign rst_fb_n  = fb_reset_sync[1];

  // REGISTERS
  logic [2:0]  ctrl;
  logic [4:0]  ratio;
  logic        ratio_request;
  logic        recalibrate;
  logic [15:0] ratio_value;
  logic [7:0]  gain_acquire;
  logic [7:0]  gain_track;
  logic [6:0]  manual_band;
  logic [11:0] manual_code;
  logic [11:0] manual_gain;
  logic        lock_lost_clear;
  logic        ratio_error_clear;
  logic [15:0] status;
  logic        lock_lost_flag;
  logic        ratio_error_flag;

  logic        enable;
  logic        manual;
  logic        fallback;

  assign enable = ctrl[0];
  assign manual = ctrl[2];

  // LOOP SIGNALS
  logic signed [7:0]  phase_error;
  logic               saturated;
  logic [3:0]         state;
  logic               load;
  logic               run;
  logic               gear;
  logic               phase_lock;
  logic [11:0]        word;
  logic [17:0]        integrator;         // Q6.12
  logic [11:0]        gain;
  logic [15:0]        tdc_constant;
  logic [15:0]        step_fs;
  logic [6:0]         band_word;
  logic [2:0]         div_m_word;
  logic [5:0]         code_held;          // fine code loaded by fb_clk
  logic               wrap;               // late D turned early, see WORD CROSSING
  logic               crossing_hold;      // words cross through the handshake

  // TABLE SIGNALS
  logic        search_start;
  logic        search_busy;
  logic        search_gains;
  logic        search_done;
  logic [6:0]  search_band;
  logic [11:0] search_code;
  logic        table_valid;
  logic [6:0]  table_base;
  logic [7:0]  table_size;
  logic [2:0]  entry_index;
  logic        entry_valid;
  logic [6:0]  entry_band;
  logic [11:0] entry_code;
  logic [11:0] entry_slope;
  logic [9:0]  present_slope;
  logic [11:0] present_offset_up;
  logic [11:0] present_offset_down;
  logic        up_allowed;
  logic        down_allowed;
  logic [6:0]  walk_band;
  logic [11:0] walk_offset_up;
  logic [11:0] walk_offset_down;
  logic        walk_up_allowed;
  logic        walk_down_allowed;

  // COUNTER SIGNALS
  logic        count_start;
  logic [13:0] count_cycles;
  logic        count_done;
  logic [15:0] count;
  logic        search_count_start;
  logic [13:0] search_count_cycles;
  logic        capture_count_start;
  logic [13:0] capture_count_cycles;

  // STEP SIGNALS
  logic               select_start;
  logic               ratio_busy;
  logic               apply;
  logic [6:0]         apply_band;
  logic [11:0]        apply_code;
  logic [2:0]         apply_div_m;
  logic               code_apply;          // band and code of a ratio step
  logic               select_fail;
  logic               ratio_error;
  logic               calibration_start;
  logic               calibration_done;
  logic               calibration_fail;
  logic               walking;
  logic signed [13:0] walk;
  logic               lock_flag;
  logic               lock_lost;
  logic               saturation;
  logic               capture_step_valid;
  logic signed [13:0] capture_step;
  logic               switch_valid;
  logic [6:0]         switch_band;
  logic signed [13:0] switch_step;
  logic               learn_valid;
  logic               learn_up;
  logic [6:0]         learn_band;
  logic [11:0]        learn_offset;
  logic signed [13:0] learn_change;
  logic [7:0]         switches;
  logic [7:0]         rejects;

  regs u_regs (
    .ref_clk       (ref_clk),
    .rst_n         (rst_ref_n),
    .reg_write     (reg_write),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .status        (status),
    .tdc_step      (step_fs),
    .loop_gain     ({4'd0, gain}),
    .band          ({9'd0, band_word}),
    .code          ({4'd0, integrator[17:6]}),
    .table_range   ({table_size, 1'b0, table_base}),
    .drift         ({rejects, switches}),
    .ctrl          (ctrl),
    .recalibrate   (recalibrate),
    .ratio         (ratio),
    .ratio_request (ratio_request),
    .ratio_value   (ratio_value),
    .gain_acquire  (gain_acquire),
    .gain_track    (gain_track),
    .manual_band   (manual_band),
    .manual_code   (manual_code),
    .manual_gain   (manual_gain),
    .lock_lost_clear   (lock_lost_clear),
    .ratio_error_clear (ratio_error_clear)
  );

  // STATUS FLAGS
  always_ff @(negedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      lock_lost_flag   <= 1'b0;
      ratio_error_flag <= 1'b0;
    end else begin
      lock_lost_flag   <= lock_lost || (lock_lost_flag && !lock_lost_clear);
      ratio_error_flag <= ratio_error || (ratio_error_flag && !ratio_error_clear);
    end
  end

  assign locked   = lock_flag && (state == LOCK || state == TRACK);
  assign status   = {8'd0, state, ratio_error_flag, cal_fail, lock_lost_flag, locked};

  // MODE
  // The mode is taken on the falling edge, so the amplifier and the decoder change together
  // for the conversion of the next rising edge.
  always_ff @(negedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n)
      fallback <= 1'b0;
    else
      fallback <= ctrl[1];
  end

  assign ta_en = !fallback;

  // PHASE ERROR
  logic signed [7:0] decoded_error;
  logic              decoded_saturated;

  tdc_decode u_decode (
    .fallback    (fallback),
    .therm_c     (therm_c),
    .therm_f     (therm_f),
    .phase_error (decoded_error),
    .saturated   (decoded_saturated)
  );

  // D and its flag are registered on the falling edge, 0.6 ns after the TDC settles, so that the
  // multiply and the filter's clamped adds get a full period to the next falling edge. The loop
  // delay is therefore d = 2, and every unit sees the same registered D.
  always_ff @(negedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      phase_error <= '0;
      saturated   <= 1'b0;
    end else begin
      phase_error <= decoded_error;
      saturated   <= decoded_saturated;
    end
  end

  // SEQUENCE
  sequencer u_sequencer (
    .ref_clk           (ref_clk),
    .rst_n             (rst_ref_n),
    .enable            (enable),
    .manual            (manual),
    .recalibrate       (recalibrate),
    .search_busy       (search_busy),
    .search_gains      (search_gains),
    .search_done       (search_done),
    .select_done       (apply),
    .select_fail       (select_fail),
    .calibration_done  (calibration_done),
    .calibration_fail  (calibration_fail),
    .locked            (lock_flag),
    .lock_lost         (lock_lost),
    .ratio_applied     (apply),
    .saturated         (saturated),
    .state             (state),
    .start_search      (search_start),
    .start_select      (select_start),
    .start_calibration (calibration_start),
    .load              (load),
    .run               (run),
    .gear              (gear),
    .phase_lock        (phase_lock),
    .cal_fail          (cal_fail)
  );

  // CLOCK GATES
  // The band search, the step calibration and the capture sit idle in lock, where each clock
  // stops until the unit's own enable asks for an edge. Their start and wake inputs all come from
  // falling-edge registers, so the gate opens for the edge that samples them. Each gate is also
  // open during reset, so that a reset held from power-up, with no edge on rst_n, still reaches
  // the gated registers in simulation.
  logic search_clock_enable;
  logic calibration_clock_enable;
  logic capture_clock_enable;
  logic search_clk;
  logic calibration_clk;
  logic capture_clk;

  clock_gate u_search_gate (
    .clk       (ref_clk),
    .enable    (search_clock_enable || !rst_ref_n),
    .gated_clk (search_clk)
  );

  clock_gate u_calibration_gate (
    .clk       (ref_clk),
    .enable    (calibration_clock_enable || !rst_ref_n),
    .gated_clk (calibration_clk)
  );

  clock_gate u_capture_gate (
    .clk       (ref_clk),
    .enable    (capture_clock_enable || !rst_ref_n),
    .gated_clk (capture_clk)
  );

  // FREQUENCY COUNTER, SHARED BY THE BAND SEARCH AND CAPTURE
  assign count_start  = search_busy ? search_count_start : capture_count_start;
  assign count_cycles = search_busy ? search_count_cycles : capture_count_cycles;

  freq_count u_count (
    .ref_clk (ref_clk),
    .fb_clk  (fb_clk),
    .rst_n   (rst_ref_n),
    .rst_fb_n (rst_fb_n),
    .start   (count_start),
    .cycles  (count_cycles),
    .done    (count_done),
    .count   (count)
  );

  band_search u_search (
    .ref_clk             (search_clk),
    .rst_n               (rst_ref_n),
    .start               (search_start),
    .busy                (search_busy),
    .clock_enable        (search_clock_enable),
    .gains               (search_gains),
    .done                (search_done),
    .band                (search_band),
    .code                (search_code),
    .count_start         (search_count_start),
    .count_cycles        (search_count_cycles),
    .count_done          (count_done && search_busy),
    .count               (count),
    .table_valid         (table_valid),
    .table_base          (table_base),
    .table_size          (table_size),
    .entry_index         (entry_index),
    .entry_valid         (entry_valid),
    .entry_band          (entry_band),
    .entry_code          (entry_code),
    .entry_slope         (entry_slope),
    .ratio               (ratio),
    .present_slope       (present_slope),
    .present_band        (band_word),
    .present_offset_up   (present_offset_up),
    .present_offset_down (present_offset_down),
    .up_allowed          (up_allowed),
    .down_allowed        (down_allowed),
    .walk_band           (walk_band),
    .walk_offset_up      (walk_offset_up),
    .walk_offset_down    (walk_offset_down),
    .walk_up_allowed     (walk_up_allowed),
    .walk_down_allowed   (walk_down_allowed),
    .learn_valid         (learn_valid),
    .learn_up            (learn_up),
    .learn_band          (learn_band),
    .learn_offset        (learn_offset)
  );

  ratio_step u_ratio (
    .ref_clk           (ref_clk),
    .rst_n             (rst_ref_n),
    .request           (ratio_request),
    .value             (ratio_value),
    .configure         (state == IDLE),
    .step_allowed      (state == TRACK && lock_flag && table_valid && !manual),
    .select            (select_start),
    .code              (integrator[17:6]),
    .switch_valid      (switch_valid),
    .switch_step       (switch_step),
    .learn_valid       (learn_valid),
    .learn_up          (learn_up),
    .learn_change      (learn_change),
    .entry_index       (entry_index),
    .entry_valid       (entry_valid),
    .entry_band        (entry_band),
    .entry_code        (entry_code),
    .entry_slope       (entry_slope),
    .walk_band         (walk_band),
    .walk_offset_up    (walk_offset_up),
    .walk_offset_down  (walk_offset_down),
    .walk_up_allowed   (walk_up_allowed),
    .walk_down_allowed (walk_down_allowed),
    .ratio             (ratio),
    .busy              (ratio_busy),
    .apply             (apply),
    .apply_band        (apply_band),
    .apply_code        (apply_code),
    .apply_div_m       (apply_div_m),
    .select_fail       (select_fail),
    .ratio_error       (ratio_error)
  );

  tdc_cal u_calibration (
    .ref_clk      (calibration_clk),
    .rst_n        (rst_ref_n),
    .start        (calibration_start),
    .clock_enable (calibration_clock_enable),
    .phase_error  (phase_error),
    .saturated    (saturated),
    .applied_code (code_held),
    .gain         (gain),
    .ratio        (ratio),
    .band_slope   (present_slope),
    .walking      (walking),
    .walk         (walk),
    .done         (calibration_done),
    .fail         (calibration_fail),
    .tdc_constant (tdc_constant),
    .step_fs      (step_fs)
  );

  lock_detect u_lock (
    .ref_clk     (ref_clk),
    .rst_n       (rst_ref_n),
    .run         (phase_lock),
    .fallback    (fallback),
    .phase_error (phase_error),
    .saturated   (saturated),
    .locked      (lock_flag),
    .lock_lost   (lock_lost)
  );

  capture u_capture (
    .ref_clk      (capture_clk),
    .rst_n        (rst_ref_n),
    .run          (phase_lock && !search_busy),
    .steer_enable (table_valid && !manual),
    .saturated    (saturated),
    .ratio        (ratio),
    .band_slope   (present_slope),
    .count_start  (capture_count_start),
    .count_cycles (capture_count_cycles),
    .count_done   (count_done && !search_busy),
    .count        (count[11:0]),
    .clock_enable (capture_clock_enable),
    .step_valid   (capture_step_valid),
    .step         (capture_step)
  );

  drift_track u_drift (
    .ref_clk      (ref_clk),
    .rst_n        (rst_ref_n),
    .run          (state == TRACK && lock_flag && table_valid && !manual),
    .cancel       (ratio_busy || apply || code_apply),
    .integrator   (integrator),
    .band         (band_word),
    .up_allowed   (up_allowed),
    .down_allowed (down_allowed),
    .offset_up    (present_offset_up),
    .offset_down  (present_offset_down),
    .switch_valid (switch_valid),
    .switch_band  (switch_band),
    .step         (switch_step),
    .learn_valid  (learn_valid),
    .learn_up     (learn_up),
    .learn_band   (learn_band),
    .learn_offset (learn_offset),
    .learn_change (learn_change),
    .switches     (switches),
    .rejects      (rejects)
  );

  // LOOP FILTER
  logic        filter_load;
  logic [11:0] preset_code;

  assign filter_load = load || code_apply;
  assign saturation  = phase_lock && saturated;

  // STEP CALIBRATED
  logic step_measured;

  always_ff @(negedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n)
      step_measured <= 1'b0;
    else if (calibration_done)
      step_measured <= 1'b1;
  end

  always_comb begin
    if (code_apply)
      preset_code = apply_code;
    else if (state == SEARCH || state == GAINS)
      preset_code = search_code;
    else if (state == SELECT)
      preset_code = word;
    else
      preset_code = manual_code;
  end

  loop_filter u_filter (
    .ref_clk         (ref_clk),
    .rst_n           (rst_ref_n),
    .load            (filter_load),
    .run             (run && !wrap),
    .saturated       (saturation),
    .handshake       (crossing_hold),
    .fallback        (fallback),
    .calibrated      (step_measured || manual),
    .walking         (walking),
    .gear            (gear),
    .gain_acquire    (gain_acquire),
    .gain_track      (gain_track),
    .phase_error     (phase_error),
    .preset_code     (preset_code),
    .step_valid      (switch_valid || capture_step_valid),
    .step            (switch_valid ? switch_step : capture_step),
    .walk            (walk),
    .manual          (manual),
    .manual_gain     (manual_gain),
    .tdc_constant    (tdc_constant),
    .ratio           (ratio),
    .band_slope      (present_slope),
    .gain            (gain),
    .word            (word),
    .integrator_code (integrator)
  );

  // BAND AND DIVIDER WORDS
  // Band, word and div_m are registered on falling edges, and the fb_clk domain takes them on
  // its next rising edge. The divider latches div_m during a count for the count after it, so on
  // a ratio step div_m goes out DIV_M_LEAD updates ahead of the band and code, and the new
  // modulus and the new frequency start on the same fb_clk edge.
  generate
    if (DIV_M_LEAD == 0) begin : g_together
      assign code_apply = apply;
    end else begin : g_lead
      logic apply_delayed;
      always_ff @(negedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n)
          apply_delayed <= 1'b0;
        else
          apply_delayed <= apply;
      end
      assign code_apply = apply_delayed;
    end
  endgenerate

  always_ff @(negedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n)
      band_word <= 7'd64;
    else if (code_apply)
      band_word <= apply_band;
    else if (switch_valid)
      band_word <= switch_band;
    else if (state == SEARCH || state == GAINS)
      band_word <= search_band;
    else if (state == IDLE || state == FAIL)
      band_word <= manual_band;
  end

  always_ff @(negedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n)
      div_m_word <= 3'd2;
    else if (apply)
      div_m_word <= apply_div_m;
    else if (state == SEARCH || state == GAINS)
      div_m_word <= 3'd0;
    else if (state == IDLE || state == FAIL)
      div_m_word <= 3'((ratio - 5'd16) >> 1);
  end

  // IDLE OUTPUTS
  // The DCO runs before the loop takes over and fb_clk comes from it. While the sequencer is idle
  // the outputs show the idle setting from the registers, also once fb_clk runs, because the
  // words registered on the falling edge still hold their reset values until the first one.
  logic        idle_outputs;
  logic [5:0]  start_code;
  logic [2:0]  idle_div_m;
  logic [62:0] fine_idle;

  assign idle_outputs = state == IDLE;
  assign idle_div_m   = 3'((ratio - 5'd16) >> 1);
  assign start_code   = idle_outputs ? (manual_code > 12'd4031 ? 6'd62 : manual_code[11:6]) : word[11:6];

  therm_encode u_idle_encode (
    .code  (start_code),
    .therm (fine_idle)
  );

  // WORD CROSSING
  // In lock the fb_clk edge sits inside the TDC range, half a period after the falling edge that
  // registers word, band and div_m, and the fb_clk domain takes them directly. That stays safe for
  // any edge between the rising edge and the next falling one, which a D saturated late shows,
  // since the TDC pairs each reference edge with the fb_clk edge nearest it within half a period.
  // An edge behind a D saturated early can reach the falling edge, so from the fourth such
  // conversion in a row the words cross through a toggle handshake instead, and it stays while D
  // stays saturated early. A late saturation ends it, since that edge lies before the falling
  // edge. Each offered set holds still until the fb_clk side has taken it and the taken toggle is
  // back through two flops. Shorter saturations keep the direct path, because the handshake's
  // delay breaks the saturation gear's recovery.
  //
  // An edge slipping late past the falling edge turns a late D into an early one at once. The
  // filter then holds its word for that update and the handshake takes over through a rising-edge
  // copy of the mode, which that edge cannot meet mid-change; only the edge that crossed took a
  // changing word. After such a slip the handshake stays until D has been in range twice in a
  // row, so the later slips of the same loss of lock are covered.
  localparam int HOLD_SATURATIONS = 4;

  (* keep *) logic early_now;       // kept apart from the decode's count, for the falling edge
  (* keep *) logic late_now;
  logic        in_range_now;
  logic [1:0]  early_run;           // earlier early saturations in a row, up to 3
  logic        late_before;
  logic        in_range_before;
  logic        slipped;
  logic        hold_next;
  logic        wrap_hold;           // handshake entered through a wrap
  logic        wrap_rise;           // the same on the rising edge
  logic        offer;
  logic [1:0]  taken_sync;
  logic        taken;               // fb domain
  logic [11:0] word_offered;
  logic [6:0]  band_offered;
  logic [2:0]  div_m_offered;

  // The coarse line alone tells the saturated ends, which keeps the decode off the path into the
  // filter's hold. Synthesis folded the two compares into the decode's count, 0.61 ns from therm_c
  // to in_range_now at the slow corner, so both are kept as nets of their own.
  assign early_now    = run && therm_c == 8'h00;
  assign late_now     = run && therm_c == 8'hff;
  assign in_range_now = run && !early_now && !late_now;
  assign wrap         = early_now && late_before && !crossing_hold;
  assign hold_next    = (crossing_hold && (early_now || (run && slipped && (late_now || !in_range_before))))
                        || (early_now && (late_before || early_run == 2'(HOLD_SATURATIONS - 1)));

  always_ff @(negedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      early_run       <= '0;
      late_before     <= 1'b0;
      in_range_before <= 1'b0;
      slipped         <= 1'b0;
      crossing_hold   <= 1'b0;
      wrap_hold       <= 1'b0;
      offer           <= 1'b0;
      taken_sync      <= '0;
      word_offered    <= '0;
      band_offered    <= '0;
      div_m_offered   <= '0;
    end else begin
      if (!early_now)
        early_run <= '0;
      else if (early_run != 2'(HOLD_SATURATIONS - 1))
        early_run <= early_run + 1'b1;
      late_before     <= late_now;
      in_range_before <= in_range_now;
      slipped         <= (slipped || wrap) && hold_next;
      crossing_hold   <= hold_next;
      wrap_hold       <= (wrap_hold || wrap) && hold_next;
      taken_sync      <= {taken_sync[0], taken};
      if (crossing_hold && taken_sync[1] == offer) begin
        word_offered  <= word;
        band_offered  <= band_word;
        div_m_offered <= div_m_word;
        offer         <= !offer;
      end
    end
  end

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n)
      wrap_rise <= 1'b0;
    else
      wrap_rise <= wrap_hold;
  end

  // Everything the fb_clk registers take from the falling edge, in one bus.
  logic [45:0] to_fb;
  logic        hold_in;
  logic        offer_in;
  logic [11:0] word_offered_in;
  logic [6:0]  band_offered_in;
  logic [2:0]  div_m_offered_in;
  logic [11:0] word_in;
  logic [6:0]  band_in;
  logic [2:0]  div_m_in;

  assign to_fb = {crossing_hold, offer, word_offered, band_offered, div_m_offered, word, band_word,
                  div_m_word};
  assign {hold_in, offer_in, word_offered_in, band_offered_in, div_m_offered_in, word_in, band_in,
          div_m_in} = to_fb;

  // FEEDBACK DOMAIN
  logic        fb_started;
  logic [5:0]  dither_code;
  logic [62:0] fine_next;
  logic [62:0] fine_held;
  logic [6:0]  band_held;
  logic [2:0]  div_m_held;
  logic [1:0]  hold_sync;
  logic [1:0]  offer_sync;
  logic [11:0] word_taken;
  logic        direct;
  logic        take;
  logic [11:0] word_handshake;
  logic [11:0] word_applied;
  logic [6:0]  band_applied;
  logic [2:0]  div_m_applied;

  // The handshake takes over through two flops or, after a wrap, through the rising-edge copy,
  // and the direct path comes back on the first fb_clk edge after crossing_hold falls. It falls
  // only half a period after a conversion that found the edge inside the TDC range, so the raw
  // bit is as safe to take there as the words, and it masks the other two while they change.
  assign direct = !((hold_sync[1] || wrap_rise) && hold_in);
  assign take   = offer_sync[1] != taken;

  assign word_handshake = take ? word_offered_in : word_taken;
  assign band_applied  = direct ? band_in : (take ? band_offered_in : band_held);
  assign div_m_applied = direct ? div_m_in : (take ? div_m_offered_in : div_m_held);

  // The applied code goes back to tdc_cal without a synchroniser, read on the falling edge half a
  // period after fb_clk loads it. Only the walks use it, and they run in lock.
  always_ff @(posedge fb_clk or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      fb_started <= 1'b0;
      fine_held  <= '0;
      code_held  <= '0;
      band_held  <= '0;
      div_m_held <= '0;
      hold_sync  <= '0;
      offer_sync <= '0;
      taken      <= 1'b0;
      word_taken <= '0;
    end else begin
      fb_started <= 1'b1;
      fine_held  <= idle_outputs ? fine_idle : fine_next;
      code_held  <= idle_outputs ? start_code : dither_code;
      band_held  <= idle_outputs ? manual_band : band_applied;
      div_m_held <= idle_outputs ? idle_div_m : div_m_applied;
      hold_sync  <= {hold_sync[0], hold_in};
      offer_sync <= {offer_sync[0], offer_in};
      taken      <= offer_sync[1];
      word_taken <= word_applied;
    end
  end

  dither u_dither (
    .fb_clk      (fb_clk),
    .rst_n       (rst_fb_n),
    .enable      (1'b1),
    .word_direct (word_in),
    .word_held   (word_handshake),
    .direct      (direct),
    .word        (word_applied),
    .code        (dither_code),
    .therm       (fine_next)
  );

  assign band  = fb_started ? band_held  : (idle_outputs ? manual_band : band_word);
  assign fine  = fb_started ? fine_held  : fine_idle;
  assign div_m = fb_started ? div_m_held : (idle_outputs ? idle_div_m : div_m_word);

endmodule
