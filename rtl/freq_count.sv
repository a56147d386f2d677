// Counts fb_clk edges over a window of reference cycles.
module freq_count (
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        rst_n,
  input  logic        rst_fb_n,   // rst_n released in the fb_clk domain
  input  logic        start,
  input  logic [13:0] cycles,     // window W in reference cycles
  output logic        done,
  output logic [15:0] count       // zero when fb_clk did not run
);

  localparam int SETTLE_CYCLES = 6;

  // REFERENCE DOMAIN
  logic        busy;
  logic        window;
  logic [13:0] remaining;
  logic [2:0]  settle;
  logic        epoch;
  logic        epoch_seen_meta;
  logic        epoch_seen_sync;
  logic        epoch_seen;        // fb domain
  logic [15:0] edges;             // fb domain

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      window          <= 1'b0;
      remaining       <= '0;
      settle          <= '0;
      epoch           <= 1'b0;
      epoch_seen_meta <= 1'b0;
      epoch_seen_sync <= 1'b0;
      busy            <= 1'b0;
      done            <= 1'b0;
      count           <= '0;
    end else begin
      epoch_seen_meta <= epoch_seen;
      epoch_seen_sync <= epoch_seen_meta;
      done <= 1'b0;
      if (start) begin
        window    <= 1'b1;
        remaining <= cycles;
        epoch     <= !epoch;
        busy      <= 1'b1;
      end else if (window) begin
        remaining <= remaining - 1'b1;
        if (remaining == 14'd1) begin
          window <= 1'b0;
          settle <= 3'(SETTLE_CYCLES);
        end
      end else if (busy) begin
        settle <= settle - 1'b1;
        if (settle == 3'd1) begin
          busy  <= 1'b0;
          done  <= 1'b1;
          count <= epoch_seen_sync == epoch ? edges : '0;
        end
      end
    end
  end

  // FEEDBACK DOMAIN
  // The window crosses through two flops. Its delay is the same at both ends, so the count is
  // right to one edge, and the epoch tells the reference side whether fb_clk ran at all.
  logic window_meta;
  logic window_sync;
  logic window_last;

  always_ff @(posedge fb_clk or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      window_meta <= 1'b0;
      window_sync <= 1'b0;
      window_last <= 1'b0;
      epoch_seen  <= 1'b0;
      edges       <= '0;
    end else begin
      window_meta <= window;
      window_sync <= window_meta;
      window_last <= window_sync;
      if (window_sync && !window_last) begin
        edges      <= 16'd1;
        epoch_seen <= !epoch_seen;
      end else if (window_sync) begin
        edges <= edges + 1'b1;
      end
    end
  end

endmodule
