// Start-up sequencer from reset through phase lock to tracking.
module sequencer (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [6:0] preset_band,
  input  logic [2:0] preset_div_m,
  output logic       load,
  output logic       run,
  output logic       gear,          // 0 acquisition, 1 tracking
  output logic [6:0] band,
  output logic [2:0] div_m
);

  localparam int ACQUIRE_CYCLES = 24;

  typedef enum logic [1:0] {
    START,
    LOCK,
    TRACK
  } state_t;

  state_t     state;
  logic [4:0] count;

  // STATE
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= START;
      count <= '0;
      band  <= '0;
      div_m <= '0;
    end else begin
      case (state)
        START: begin
          state <= LOCK;
          count <= '0;
          band  <= preset_band;
          div_m <= preset_div_m;
        end
        LOCK: begin
          count <= count + 5'd1;
          if (count == 5'(ACQUIRE_CYCLES - 1))
            state <= TRACK;
        end
        default: ;
      endcase
    end
  end

  // CONTROLS
  assign load = state == START;
  assign run  = state != START;
  assign gear = state == TRACK;

endmodule
