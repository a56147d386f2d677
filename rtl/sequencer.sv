// Start-up sequencer from reset through calibration and phase lock to tracking.
module sequencer (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       manual,
  input  logic       recalibrate,
  input  logic       search_busy,
  input  logic       search_gains,      // band search past its binary search
  input  logic       search_done,
  input  logic       select_done,
  input  logic       select_fail,
  input  logic       calibration_done,
  input  logic       calibration_fail,
  input  logic       locked,
  input  logic       lock_lost,
  input  logic       ratio_applied,
  input  logic       saturated,
  output logic [3:0] state,
  output logic       start_search,
  output logic       start_select,
  output logic       start_calibration,
  output logic       load,              // word and band from the idle or fail setting
  output logic       run,
  output logic       gear,              // 0 acquisition, 1 tracking
  output logic       phase_lock,        // lock detect and capture on
  output logic       cal_fail
);

  localparam int ACQUIRE_CYCLES = 24;
  localparam int PRELOCK_LIMIT  = 16384;
  localparam int SETTLE_CYCLES  = 512;

  localparam logic [3:0] IDLE      = 4'd0;
  localparam logic [3:0] SEARCH    = 4'd1;
  localparam logic [3:0] GAINS     = 4'd2;
  localparam logic [3:0] SELECT    = 4'd3;
  localparam logic [3:0] PRELOCK   = 4'd4;
  localparam logic [3:0] CALIBRATE = 4'd5;
  localparam logic [3:0] LOCK      = 4'd6;
  localparam logic [3:0] TRACK     = 4'd7;
  localparam logic [3:0] FAIL      = 4'd8;

  logic [4:0]  count;
  logic [14:0] timer;
  logic [8:0]  held;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state             <= IDLE;
      count             <= '0;
      timer             <= '0;
      held              <= '0;
      start_search      <= 1'b0;
      start_select      <= 1'b0;
      start_calibration <= 1'b0;
    end else begin
      start_search      <= 1'b0;
      start_select      <= 1'b0;
      start_calibration <= 1'b0;

      if (!enable) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE: begin
            count <= '0;
            timer <= '0;
            held  <= '0;
            if (!manual) begin
              start_search <= 1'b1;
              state        <= SEARCH;
            end else begin
              state <= LOCK;
            end
          end
          SEARCH: begin
            if (search_gains)
              state <= GAINS;
          end
          GAINS: begin
            if (search_done) begin
              start_select <= 1'b1;
              state        <= SELECT;
            end else if (!search_busy && !start_search) begin
              state <= FAIL;
            end
          end
          SELECT: begin
            if (select_done)
              state <= PRELOCK;
            else if (select_fail)
              state <= FAIL;
          end

          // PHASE LOCK WITH THE NOMINAL STEP, THEN THE TDC WALKS
          // The walks start once the loop has held lock for SETTLE_CYCLES, so that the
          // integrator has taken out the frequency error of the pre-step.
          PRELOCK: begin
            timer <= timer + 1'b1;
            held  <= locked ? held + 1'b1 : '0;
            if (locked && held == 9'(SETTLE_CYCLES - 1)) begin
              start_calibration <= 1'b1;
              state             <= CALIBRATE;
            end else if (timer == 15'(PRELOCK_LIMIT - 1)) begin
              state <= FAIL;
            end
          end
          CALIBRATE: begin
            count <= '0;
            if (calibration_done)
              state <= LOCK;
            else if (calibration_fail)
              state <= FAIL;
          end

          // ACQUISITION GEAR, COUNTED IN UNSATURATED CYCLES
          LOCK: begin
            if (ratio_applied) begin
              count <= '0;
            end else if (!saturated) begin
              count <= count + 5'd1;
              if (count == 5'(ACQUIRE_CYCLES - 1))
                state <= TRACK;
            end
          end
          TRACK: begin
            count <= '0;
            timer <= '0;
            held  <= '0;
            if (lock_lost || ratio_applied)
              state <= LOCK;
            else if (recalibrate && !manual)
              state <= PRELOCK;
          end
          FAIL: ;
          default: state <= FAIL;
        endcase
      end
    end
  end

  // CONTROLS
  assign load       = state == IDLE || state == SEARCH || state == GAINS || state == SELECT
                      || state == FAIL;
  assign run        = !load;
  assign gear       = state == TRACK || (state == PRELOCK && timer > 15'(ACQUIRE_CYCLES));
  assign phase_lock = state == PRELOCK || state == LOCK || state == TRACK;
  assign cal_fail   = state == FAIL;

endmodule
