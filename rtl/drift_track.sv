// Band switch when drift takes the fine code out of 8 to 54, then relearns the band offset.
module drift_track (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               run,
  input  logic               cancel,
  input  logic [17:0]        integrator,    // Q6.12
  input  logic [6:0]         band,
  input  logic               up_allowed,    // band + 1 is in the table
  input  logic               down_allowed,
  input  logic [11:0]        offset_up,     // table offset from band to band + 1, Q6.6
  input  logic [11:0]        offset_down,   // table offset from band to band - 1, Q6.6

  output logic               switch_valid,
  output logic [6:0]         switch_band,
  output logic signed [13:0] step,          // Q7.6, with switch_valid

  output logic               learn_valid,
  output logic               learn_up,      // offset from the lower band upwards
  output logic [6:0]         learn_band,    // lower band of the pair
  output logic [11:0]        learn_offset,  // Q6.6
  output logic signed [13:0] learn_change,  // relearned minus table offset
  output logic [7:0]         switches,
  output logic [7:0]         rejects
);

  localparam int CODE_LOW      = 8;
  localparam int CODE_HIGH     = 54;
  localparam int SETTLE_CYCLES = 256;
  localparam int AVERAGE_CYCLES = 256;       // two windows of 128
  localparam int REJECT_LIMIT  = 4 * 64;     // 4 LSB in Q6.6

  typedef enum logic [1:0] {
    WATCH,
    SETTLE,
    AVERAGE
  } state_t;

  state_t      state;
  logic [8:0]  timer;
  logic [17:0] settled;                      // Q6.12
  logic [24:0] early_sum;                   // Q6.12 times 128, cycles 256 to 383 after the switch
  logic [24:0] late_sum;                    // cycles 384 to 511
  logic        went_up;
  logic [6:0]  lower_band;
  logic [11:0] table_offset;
  logic [5:0]  code;

  logic signed [28:0] extrapolated;         // Q6.12 times 256
  logic signed [19:0] after;                // Q6.12
  logic signed [19:0] learned;              // Q6.12
  logic signed [13:0] learned_q6;
  logic signed [13:0] deviation;

  assign code       = integrator[17:12];
  // The two window means are extrapolated back to the switching edge, so that drift during the
  // relearn does not enter the offset: A - 2.5 (B - A) = (7 S_early - 5 S_late) / 256.
  assign extrapolated = 29'sd7 * $signed({4'b0, early_sum}) - 29'sd5 * $signed({4'b0, late_sum});
  assign after        = 20'(extrapolated >>> 8);
  assign learned      = went_up ? $signed({2'b0, settled}) - after : after - $signed({2'b0, settled});
  assign learned_q6 = 14'((learned + 20'sd32) >>> 6);
  assign deviation  = learned_q6 - $signed({2'b0, table_offset});

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= WATCH;
      timer        <= '0;
      settled       <= '0;
      early_sum    <= '0;
      late_sum     <= '0;
      went_up      <= 1'b0;
      lower_band   <= '0;
      table_offset <= '0;
      switch_valid <= 1'b0;
      switch_band  <= '0;
      step         <= '0;
      learn_valid  <= 1'b0;
      learn_up     <= 1'b0;
      learn_band   <= '0;
      learn_offset <= '0;
      learn_change <= '0;
      switches     <= '0;
      rejects      <= '0;
    end else begin
      switch_valid <= 1'b0;
      learn_valid  <= 1'b0;

      if (!run || cancel) begin
        state <= WATCH;
      end else begin
        case (state)
          // SWITCH ON THE WORD EDGE
          WATCH: begin
            if (code > 6'(CODE_HIGH) && up_allowed) begin
              switch_valid <= 1'b1;
              switch_band  <= band + 1'b1;
              step         <= -$signed({2'b0, offset_up});
              went_up      <= 1'b1;
              lower_band   <= band;
              table_offset <= offset_up;
              settled       <= integrator;
              switches     <= switches + 1'b1;
              timer        <= '0;
              state        <= SETTLE;
            end else if (code < 6'(CODE_LOW) && down_allowed) begin
              switch_valid <= 1'b1;
              switch_band  <= band - 1'b1;
              step         <= $signed({2'b0, offset_down});
              went_up      <= 1'b0;
              lower_band   <= band - 1'b1;
              table_offset <= offset_down;
              settled       <= integrator;
              switches     <= switches + 1'b1;
              timer        <= '0;
              state        <= SETTLE;
            end
          end

          // RELEARN FROM THE SETTLED INTEGRATOR
          SETTLE: begin
            timer <= timer + 1'b1;
            if (timer == 9'(SETTLE_CYCLES - 1)) begin
              timer     <= '0;
              early_sum <= '0;
              late_sum  <= '0;
              state     <= AVERAGE;
            end
          end
          AVERAGE: begin
            timer <= timer + 1'b1;
            if (timer[7])
              late_sum <= late_sum + 25'(integrator);
            else
              early_sum <= early_sum + 25'(integrator);
            if (timer == 9'(AVERAGE_CYCLES - 1))
              state <= WATCH;
          end
          default: state <= WATCH;
        endcase
      end

      // ACCEPT OR REJECT, ONE CYCLE AFTER THE AVERAGE ENDS
      if (run && !cancel && state == WATCH && timer == 9'(AVERAGE_CYCLES)) begin
        timer <= '0;
        if (deviation > 14'(REJECT_LIMIT) || deviation < -14'(REJECT_LIMIT) || learned_q6 < 0) begin
          rejects <= rejects + 1'b1;
        end else begin
          learn_valid  <= 1'b1;
          learn_up     <= went_up;
          learn_band   <= lower_band;
          learn_offset <= 12'(learned_q6);
          learn_change <= deviation;
        end
      end
    end
  end

endmodule
