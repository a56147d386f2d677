// TDC step calibration from frequency walks of opposite sign, averaged over shots.
module tdc_cal #(
  parameter int STEP_NOMINAL_FS = 1500
) (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic signed [7:0]  phase_error,
  input  logic               saturated,
  input  logic [5:0]         applied_code,  // fine code loaded on the last fb_clk edge
  input  logic [11:0]        gain,          // provisional G_b, Q4.8
  input  logic [4:0]         ratio,
  input  logic [9:0]         band_slope,

  output logic               clock_enable,  // an edge is needed on the next falling edge
  output logic               walking,
  output logic signed [13:0] walk,          // Q7.6
  output logic               done,
  output logic               fail,
  output logic [15:0]        tdc_constant,  // K_tdc = 7936 step / T_ref, Q4.12
  output logic [15:0]        step_fs
);

  // K_tdc in Q4.12 is the step in fs times 16384 / 2016.
  localparam int CONSTANT_NOMINAL = (STEP_NOMINAL_FS * 16384 + 1008) / 2016;
  localparam int SAMPLES          = 24;
  localparam int SKIP             = 2;
  localparam int EDGE_CYCLES      = 13;
  localparam int RELOCK_CYCLES    = 64;
  localparam int SHOTS            = 128;
  localparam int BAD_SHOTS        = 64;

  typedef enum logic [2:0] {
    IDLE,
    LEAD,
    PLUS,
    MINUS,
    TRAIL,
    RELOCK,
    SOLVE
  } state_t;

  state_t             state;
  logic [6:0]         cycle;
  logic [7:0]         shots;
  logic [6:0]         bad_shots;
  logic               last_bad;
  logic [11:0]        m_q6;
  logic [11:0]        walk_size;
  logic               clean;
  logic signed [5:0]  weight;
  logic               sampling;

  // WEIGHTED SUMS
  // Each pass fits D and the summed applied code against the cycle. The sum of applied codes
  // carries the dither exactly, so the dither's phase wander drops out of the step, and the
  // residual frequency error drops out of the difference of the two passes. The integrator is
  // held during a shot and only a weak proportional path (G_b D / 16) stays on, which keeps the
  // DCO's phase noise from walking the TDC into saturation. Its codes are in the sums like the
  // walk's, so it does not bias the step. The loop is closed between shots and the sums of the
  // clean shots are added up.
  logic [5:0]         code_applied;      // code loaded on the last fb_clk edge
  logic [5:0]         code_before;       // code two cycles back, which set this registered D
  logic [11:0]        code_sum;
  logic [11:0]        code_sum_next;
  logic signed [15:0] shot_error;        // SD_minus - SD_plus of this shot
  logic signed [19:0] shot_code;         // Sx_plus - Sx_minus of this shot
  logic signed [23:0] error_total;
  logic signed [27:0] code_total;

  assign weight        = 6'(2 * (32'(cycle) - SKIP) - (SAMPLES - 1));
  assign sampling      = cycle >= 7'(SKIP);
  assign code_sum_next = (cycle == '0 ? 12'd0 : code_sum) + 12'(code_before);
  assign walk_size     = 12'((14'(gain) * 14'd3) >> 4);
  assign clock_enable  = start || state != IDLE || done || fail;
  assign walking       = state == LEAD || state == PLUS || state == MINUS || state == TRAIL;
  assign walk          = (state == PLUS || state == TRAIL) ? $signed({2'b0, m_q6})
                                                           : -$signed({2'b0, m_q6});
  assign step_fs       = 16'((32'(tdc_constant) * 32'd2016 + 32'd8192) >> 14);

  // K_tdc = G_b dC / N with G_b = sum(Sx_plus - Sx_minus) / sum(SD_minus - SD_plus), in Q4.12
  logic        divide_start;
  logic        divide_done;
  logic [47:0] quotient;

  divide #(.NUMERATOR_BITS(48), .DENOMINATOR_BITS(29)) u_divide (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   ({code_total[25:0], 12'd0} * 48'(band_slope)),
    .denominator (29'(ratio) * 29'(error_total)),
    .done        (divide_done),
    .quotient    (quotient)
  );

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      cycle        <= '0;
      shots        <= '0;
      bad_shots    <= '0;
      last_bad     <= 1'b0;
      m_q6         <= '0;
      clean        <= 1'b1;
      code_applied <= '0;
      code_before  <= '0;
      code_sum     <= '0;
      shot_error   <= '0;
      shot_code    <= '0;
      error_total  <= '0;
      code_total   <= '0;
      done         <= 1'b0;
      fail         <= 1'b0;
      divide_start <= 1'b0;
      tdc_constant <= 16'(CONSTANT_NOMINAL);
    end else begin
      done         <= 1'b0;
      fail         <= 1'b0;
      divide_start <= 1'b0;
      code_applied <= applied_code;
      code_before  <= code_applied;

      case (state)
        IDLE: begin
          if (start) begin
            // The walk is sized for 0.75 TDC steps a cycle at the provisional gain.
            m_q6        <= walk_size == 12'd0 ? 12'd1 : walk_size;
            error_total <= '0;
            code_total  <= '0;
            shots       <= '0;
            bad_shots   <= '0;
            last_bad    <= 1'b0;
            shot_error  <= '0;
            shot_code   <= '0;
            clean       <= 1'b1;
            cycle       <= '0;
            state       <= LEAD;
          end
        end

        // WALKS
        LEAD: begin
          cycle <= cycle + 1'b1;
          if (cycle == 7'(EDGE_CYCLES - 1)) begin
            cycle <= '0;
            state <= PLUS;
          end
        end
        PLUS: begin
          cycle    <= cycle + 1'b1;
          code_sum <= code_sum_next;
          clean    <= clean && !saturated;
          if (sampling) begin
            shot_error <= shot_error - 16'(weight) * 16'(phase_error);
            shot_code  <= shot_code + 20'(weight) * 20'($signed({1'b0, code_sum_next}));
          end
          if (cycle == 7'(SKIP + SAMPLES - 1)) begin
            cycle <= '0;
            state <= MINUS;
          end
        end
        MINUS: begin
          cycle    <= cycle + 1'b1;
          code_sum <= code_sum_next;
          clean    <= clean && !saturated;
          if (sampling) begin
            shot_error <= shot_error + 16'(weight) * 16'(phase_error);
            shot_code  <= shot_code - 20'(weight) * 20'($signed({1'b0, code_sum_next}));
          end
          if (cycle == 7'(SKIP + SAMPLES - 1)) begin
            cycle <= '0;
            state <= TRAIL;
          end
        end
        TRAIL: begin
          cycle <= cycle + 1'b1;
          if (cycle == 7'(EDGE_CYCLES - 1)) begin
            cycle <= '0;
            state <= RELOCK;
            if (clean) begin
              error_total <= error_total + 24'(shot_error);
              code_total  <= code_total + 28'(shot_code);
              shots       <= shots + 1'b1;
              last_bad <= 1'b0;
            end else begin
              // A shot that saturated is dropped, and after two in a row the walk is halved,
              // because one alone is more often the DCO's phase noise than too long a walk.
              // Each shot's codes are summed as applied, so shots of different walk sizes add
              // up without bias.
              bad_shots <= bad_shots + 1'b1;
              last_bad  <= 1'b1;
              if (last_bad)
                m_q6 <= m_q6 > 12'd1 ? m_q6 >> 1 : 12'd1;
            end
          end
        end

        // LOOP CLOSED BETWEEN SHOTS
        RELOCK: begin
          cycle      <= cycle + 1'b1;
          shot_error <= '0;
          shot_code  <= '0;
          clean      <= 1'b1;
          if (bad_shots == 7'(BAD_SHOTS)) begin
            fail  <= 1'b1;
            state <= IDLE;
          end else if (shots == 8'(SHOTS)) begin
            if (error_total > 0 && code_total > 0) begin
              divide_start <= 1'b1;
              state        <= SOLVE;
            end else begin
              fail  <= 1'b1;
              state <= IDLE;
            end
          end else if (cycle == 7'(RELOCK_CYCLES - 1)) begin
            cycle <= '0;
            state <= LEAD;
          end
        end

        // STEP FROM THE SUMMED FITS
        SOLVE: begin
          if (divide_done) begin
            state <= IDLE;
            if (quotient >= 48'(CONSTANT_NOMINAL / 4) && quotient <= 48'(CONSTANT_NOMINAL * 4)) begin
              tdc_constant <= quotient[15:0];
              done         <= 1'b1;
            end else begin
              fail <= 1'b1;
            end
          end
        end
        default: state <= IDLE;
      endcase
    end
  end

endmodule
