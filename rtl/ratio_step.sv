// Ratio register: takes a legal ratio and pre-steps band, code and div_m from the band table.
module ratio_step #(
  parameter int TABLE_BITS = 7
) (
  input  logic                  ref_clk,
  input  logic                  rst_n,
  input  logic                  request,
  input  logic [15:0]           value,
  input  logic                  configure,     // sequencer idle: a legal value is simply stored
  input  logic                  step_allowed,  // locked with a band table
  input  logic                  select,        // first band and code for the present ratio
  input  logic [11:0]           code,          // present integrator, Q6.6

  output logic [TABLE_BITS-1:0] scan_index,
  input  logic [11:0]           scan_start,    // count at code 0 over 2048 cycles at N = 16
  input  logic [9:0]            scan_slope,    // counts from code 0 to 62
  input  logic [TABLE_BITS-1:0] table_size,
  input  logic [6:0]            table_base,
  input  logic [11:0]           band_start,
  input  logic [9:0]            band_slope,

  output logic [4:0]            ratio,
  output logic                  busy,
  output logic                  apply,         // band, code and div_m on this update
  output logic [6:0]            apply_band,
  output logic [11:0]           apply_code,
  output logic [2:0]            apply_div_m,
  output logic                  select_fail,
  output logic                  ratio_error    // one cycle per refused write
);

  localparam int CODE_LOW  = 8 * 64;
  localparam int CODE_HIGH = 54 * 64;
  localparam int BIT_BITS  = $clog2(TABLE_BITS);

  // A step looks for its band among the entries around the point where the middle counts
  // cross the target, which a binary search finds. Entries up to three either side of the
  // crossing are compared, so a table whose counts step back near a carry still gives its
  // closest band.
  localparam int WINDOW_BELOW = 3;
  localparam int WINDOW_ABOVE = 4;

  typedef enum logic [2:0] {
    IDLE,
    DRIFT,
    SCALE,
    SEARCH,
    WINDOW,
    CODE,
    SOLVE,
    FINISH
  } state_t;

  state_t                state;
  logic [4:0]            target;
  logic                  selecting;
  logic [19:0]           target_count;     // Q14.6, count at N = 16 over 2048 cycles
  logic                  reachable;
  logic [19:0]           best_distance;
  logic [TABLE_BITS-1:0] best_index;
  logic [TABLE_BITS-1:0] found;            // last entry whose middle count lies below the target
  logic [TABLE_BITS-1:0] found_next;
  logic [BIT_BITS-1:0]   search_bit;
  logic [TABLE_BITS-1:0] window_last;
  logic [TABLE_BITS:0]   window_top;
  logic                  closer;
  logic [19:0]           scan_middle;
  logic [19:0]           scan_distance;
  logic [19:0]           best_start;
  logic                  legal;

  logic                  divide_start;
  logic [23:0]           divide_numerator;
  logic [9:0]            divide_denominator;
  logic                  divide_done;
  logic [23:0]           quotient;

  assign legal = value[15:5] == 11'd0 && (value[4:0] == 5'd16 || value[4:0] == 5'd18
                 || value[4:0] == 5'd20 || value[4:0] == 5'd22 || value[4:0] == 5'd24);

  assign scan_middle   = {2'b0, scan_start, 6'b0} + {5'b0, scan_slope, 5'b0};
  assign scan_distance = scan_middle > target_count ? scan_middle - target_count
                                                    : target_count - scan_middle;
  assign best_start    = {2'b0, scan_start, 6'b0};
  assign closer        = scan_distance < best_distance;

  assign found_next = scan_index < table_size && scan_middle < target_count ? scan_index : found;
  assign window_top = (TABLE_BITS + 1)'(found_next) + (TABLE_BITS + 1)'(WINDOW_ABOVE);

  // Four quotient bits a cycle keep the three divisions of a step short.
  divide #(.NUMERATOR_BITS(24), .DENOMINATOR_BITS(10), .STEP_BITS(4)) u_divide (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   (divide_numerator),
    .denominator (divide_denominator),
    .done        (divide_done),
    .quotient    (quotient)
  );

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state              <= IDLE;
      ratio              <= 5'd20;
      target             <= 5'd20;
      selecting          <= 1'b0;
      target_count       <= '0;
      reachable          <= 1'b0;
      best_distance      <= '0;
      best_index         <= '0;
      found              <= '0;
      search_bit         <= '0;
      window_last        <= '0;
      scan_index         <= '0;
      busy               <= 1'b0;
      apply              <= 1'b0;
      apply_band         <= '0;
      apply_code         <= '0;
      apply_div_m        <= '0;
      select_fail        <= 1'b0;
      ratio_error        <= 1'b0;
      divide_start       <= 1'b0;
      divide_numerator   <= '0;
      divide_denominator <= '0;
    end else begin
      apply        <= 1'b0;
      select_fail  <= 1'b0;
      ratio_error  <= 1'b0;
      divide_start <= 1'b0;

      // A write while a step is being worked out is refused.
      if (request && state != IDLE)
        ratio_error <= 1'b1;

      case (state)
        // REQUESTS
        IDLE: begin
          busy <= 1'b0;
          if (select) begin
            selecting    <= 1'b1;
            target       <= ratio;
            target_count <= 20'({ratio, 13'b0});
            scan_index   <= '0;
            window_last  <= table_size - 1'b1;
            best_distance <= '1;
            busy         <= 1'b1;
            state        <= WINDOW;
          end else if (request) begin
            if (!legal) begin
              ratio_error <= 1'b1;
            end else if (configure) begin
              ratio <= value[4:0];
            end else if (!step_allowed) begin
              ratio_error <= 1'b1;
            end else begin
              // Present count on the table at the present code, then scaled to the new ratio.
              selecting          <= 1'b0;
              target             <= value[4:0];
              busy               <= 1'b1;
              divide_numerator   <= 24'(band_slope) * 24'(code);
              divide_denominator <= 10'd62;
              divide_start       <= 1'b1;
              state              <= DRIFT;
            end
          end
        end

        // DRIFT SCALING
        DRIFT: begin
          if (divide_done) begin
            divide_numerator   <= 24'(target) * 24'({2'b0, band_start, 6'b0} + quotient[19:0]);
            divide_denominator <= 10'(ratio);
            divide_start       <= 1'b1;
            state              <= SCALE;
          end
        end
        SCALE: begin
          if (divide_done) begin
            target_count <= quotient[19:0];
            found        <= '0;
            search_bit   <= BIT_BITS'(TABLE_BITS - 1);
            scan_index   <= TABLE_BITS'(1) << (TABLE_BITS - 1);
            state        <= SEARCH;
          end
        end

        // CROSSING OF THE TARGET
        // An entry past the end of the table counts as lying above the target.
        SEARCH: begin
          found <= found_next;
          if (search_bit == '0) begin
            scan_index    <= found_next > TABLE_BITS'(WINDOW_BELOW)
                             ? found_next - TABLE_BITS'(WINDOW_BELOW) : '0;
            window_last   <= window_top < (TABLE_BITS + 1)'(table_size) ? TABLE_BITS'(window_top)
                                                                        : table_size - 1'b1;
            best_distance <= '1;
            state         <= WINDOW;
          end else begin
            search_bit <= search_bit - 1'b1;
            scan_index <= found_next | (TABLE_BITS'(1) << (search_bit - 1'b1));
          end
        end

        // BAND CLOSEST TO THE MIDDLE CODE
        // A step compares the entries around the crossing, and a select the whole table.
        WINDOW: begin
          if (closer) begin
            best_distance <= scan_distance;
            best_index    <= scan_index;
          end
          scan_index <= scan_index + 1'b1;
          if (scan_index == window_last) begin
            scan_index <= closer ? scan_index : best_index;
            state      <= CODE;
          end
        end

        // CODE IN THE CHOSEN BAND
        CODE: begin
          scan_index <= best_index;
          if (scan_index == best_index) begin
            // The limit on the difference keeps its product with 62 inside 24 bits.
            reachable          <= target_count >= best_start && target_count - best_start < 20'h40000;
            divide_numerator   <= 24'(target_count - best_start) * 24'd62;
            divide_denominator <= scan_slope;
            divide_start       <= 1'b1;
            state              <= SOLVE;
          end
        end
        SOLVE: begin
          if (divide_done)
            state <= FINISH;
        end

        // APPLY OR REFUSE
        FINISH: begin
          busy  <= 1'b0;
          state <= IDLE;
          if (reachable && quotient >= 24'(CODE_LOW) && quotient <= 24'(CODE_HIGH)) begin
            apply      <= 1'b1;
            apply_band <= table_base + 7'(best_index);
            apply_code <= quotient[11:0];
            apply_div_m <= 3'((target - 5'd16) >> 1);
            ratio      <= target;
          end else if (selecting) begin
            select_fail <= 1'b1;
          end else begin
            ratio_error <= 1'b1;
          end
        end
        default: state <= IDLE;
      endcase
    end
  end

endmodule
