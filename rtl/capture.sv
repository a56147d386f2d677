// Frequency steering from short fb_clk counts while the TDC is saturated.
module capture (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               run,
  input  logic               steer_enable,  // a band table exists
  input  logic               saturated,
  input  logic [4:0]         ratio,
  input  logic [9:0]         band_slope,    // counts from code 0 to 62 over 2048 cycles at N = 16

  output logic               count_start,
  output logic [13:0]        count_cycles,
  input  logic               count_done,
  input  logic [11:0]        count,

  output logic               clock_enable,  // an edge is needed on the next falling edge
  output logic               step_valid,
  output logic signed [13:0] step           // Q7.6
);

  localparam int WINDOW_CYCLES = 32;
  localparam int MAX_WINDOWS   = 64;
  localparam int QUIET_CYCLES  = 8;         // unsaturated cycles that end a capture
  localparam int CODE_LIMIT    = 62 * 64;

  typedef enum logic [1:0] {
    IDLE,
    COUNT,
    DIVIDE
  } state_t;

  state_t             state;
  logic               active;
  logic [3:0]         quiet;
  logic signed [12:0] error_sum;   // expected minus counted edges
  logic [6:0]         windows;
  logic               divide_start;
  logic               divide_done;
  logic [29:0]        quotient;
  logic [11:0]        error_magnitude;
  logic signed [12:0] error_total;

  assign count_cycles = 14'(WINDOW_CYCLES);
  assign clock_enable = (run && steer_enable && saturated) || active || state != IDLE || step_valid;
  assign error_total  = error_sum + 13'(WINDOW_CYCLES) - 13'($signed({1'b0, count}));
  assign error_magnitude = error_sum[12] ? 12'(-error_sum) : error_sum[11:0];

  // STEP FROM THE COUNT ERROR
  // One count in 32 cycles is 248 N / dC codes, so k windows with E counts give
  // E N 15872 / (dC k) in Q6.6.
  divide #(.NUMERATOR_BITS(30), .DENOMINATOR_BITS(17)) u_divide (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   (30'(error_magnitude) * 30'(ratio) * 30'd15872),
    .denominator (17'(band_slope) * 17'(windows)),
    .done        (divide_done),
    .quotient    (quotient)
  );

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      active       <= 1'b0;
      quiet        <= '0;
      error_sum    <= '0;
      windows      <= '0;
      count_start  <= 1'b0;
      divide_start <= 1'b0;
      step_valid   <= 1'b0;
      step         <= '0;
    end else begin
      count_start  <= 1'b0;
      divide_start <= 1'b0;
      step_valid   <= 1'b0;

      // CAPTURE SPAN
      if (!run || !steer_enable) begin
        active <= 1'b0;
        quiet  <= '0;
      end else if (saturated) begin
        active <= 1'b1;
        quiet  <= '0;
      end else if (active) begin
        quiet <= quiet + 1'b1;
        if (quiet == 4'(QUIET_CYCLES - 1))
          active <= 1'b0;
      end

      // COUNT WINDOWS
      case (state)
        IDLE: begin
          error_sum <= '0;
          windows   <= '0;
          if (active) begin
            count_start <= 1'b1;
            state       <= COUNT;
          end
        end
        COUNT: begin
          if (count_done) begin
            error_sum <= error_total;
            windows   <= windows + 1'b1;
            if (!active) begin
              state <= IDLE;
            end else if ((windows & (windows + 1'b1)) == 7'd0
                         && (error_total >= 13'sd2 || error_total <= -13'sd2)) begin
              divide_start <= 1'b1;
              state        <= DIVIDE;
            end else if (windows == 7'(MAX_WINDOWS - 1)) begin
              state <= IDLE;
            end else begin
              count_start <= 1'b1;
            end
          end
        end
        DIVIDE: begin
          if (divide_done) begin
            step_valid <= active;
            step       <= quotient > 30'(CODE_LIMIT)
                          ? (error_sum[12] ? -14'sd3968 : 14'sd3968)
                          : (error_sum[12] ? -$signed(14'(quotient)) : $signed(14'(quotient)));
            state      <= IDLE;
          end
        end
        default: state <= IDLE;
      endcase
    end
  end

endmodule
