// Lock flag from the mean phase error over blocks of 32 reference cycles.
module lock_detect (
  input  logic              ref_clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              fallback,
  input  logic signed [7:0] phase_error,
  input  logic              saturated,
  output logic              locked,
  output logic              lock_lost      // one cycle when lock drops
);

  localparam int BLOCK_CYCLES     = 32;
  localparam int WINDOW_STEPS     = 6;    // fine steps
  localparam int FALLBACK_STEPS   = 8;    // one coarse step
  localparam int LOSS_SATURATIONS = 4;

  logic signed [12:0] sum;
  logic [4:0]         cycle;
  logic               clean;
  logic [2:0]         saturated_run;
  logic signed [12:0] sum_next;
  logic signed [12:0] limit;

  assign sum_next = sum + 13'(phase_error);
  assign limit    = 13'(BLOCK_CYCLES * (fallback ? FALLBACK_STEPS : WINDOW_STEPS));

  // The block sum is compared with the window times the block length, so no division is needed.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sum           <= '0;
      cycle         <= '0;
      clean         <= 1'b1;
      saturated_run <= '0;
      locked        <= 1'b0;
      lock_lost     <= 1'b0;
    end else if (!run) begin
      sum           <= '0;
      cycle         <= '0;
      clean         <= 1'b1;
      saturated_run <= '0;
      locked        <= 1'b0;
      lock_lost     <= 1'b0;
    end else begin
      lock_lost <= 1'b0;

      // BLOCK MEAN
      cycle <= cycle + 1'b1;
      if (cycle == 5'(BLOCK_CYCLES - 1)) begin
        if (clean && !saturated && sum_next <= limit && sum_next >= -limit)
          locked <= 1'b1;
        sum   <= '0;
        clean <= 1'b1;
      end else begin
        sum   <= sum_next;
        clean <= clean && !saturated;
      end

      // LOSS OF LOCK, ARMED ONLY IN LOCK
      saturated_run <= saturated ? (saturated_run == 3'(LOSS_SATURATIONS) ? saturated_run
                                                                           : saturated_run + 1'b1)
                                 : 3'd0;
      if (locked && saturated && saturated_run == 3'(LOSS_SATURATIONS - 1)) begin
        locked    <= 1'b0;
        lock_lost <= 1'b1;
        sum       <= '0;
        cycle     <= '0;
        clean     <= 1'b1;
      end
    end
  end

endmodule
