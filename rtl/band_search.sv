// Band search and band table: an entry for each legal ratio and an offset pair for each carry level.
module band_search (
  input  logic         ref_clk,
  input  logic         rst_n,
  input  logic         start,
  output logic         busy,
  output logic         clock_enable,  // an edge is needed on the next falling edge
  output logic         gains,         // past the binary searches
  output logic         done,

  output logic [6:0]   band,          // DCO setting while searching, divider at N = 16
  output logic [11:0]  code,          // Q6.6

  output logic         count_start,
  output logic [13:0]  count_cycles,
  input  logic         count_done,
  input  logic [15:0]  count,

  output logic         table_valid,
  output logic [6:0]   table_base,    // low guard band
  output logic [7:0]   table_size,    // bands from the low to the high guard band

  input  logic [2:0]   entry_index,   // (N - 16) / 2
  output logic         entry_valid,
  output logic [6:0]   entry_band,
  output logic [11:0]  entry_code,    // Q6.6
  output logic [11:0]  entry_slope,   // counts from code 0 to 62 over 8192 cycles at N = 16

  input  logic [4:0]   ratio,
  output logic [9:0]   present_slope, // the same over 2048 cycles

  input  logic [6:0]   present_band,
  output logic [11:0]  present_offset_up,
  output logic [11:0]  present_offset_down,
  output logic         up_allowed,
  output logic         down_allowed,

  input  logic [6:0]   walk_band,
  output logic [11:0]  walk_offset_up,
  output logic [11:0]  walk_offset_down,
  output logic         walk_up_allowed,
  output logic         walk_down_allowed,

  input  logic         learn_valid,
  input  logic         learn_up,
  input  logic [6:0]   learn_band,    // lower band of the pair
  input  logic [11:0]  learn_offset
);

  // The DCO drifts by up to 8.7% from 0 to 100 C, so a range searched at one end of the range must
  // still hold 4.0 and 6.0 GHz at the other. At N = 16, 3.65 GHz gives 233.6 edges in 256 cycles
  // and 6.6 GHz gives 422.4.
  localparam logic [15:0] LOW_LIMIT     = 16'd234;
  localparam logic [15:0] HIGH_LIMIT    = 16'd422;
  localparam int          SEARCH_CYCLES = 256;
  localparam int          GAIN_CYCLES   = 2048;
  localparam int          OFFSET_CYCLES = 8192;
  localparam int          SETTLE_CYCLES = 3;
  localparam int          CODE_LOW      = 8;
  localparam int          CODE_MIDDLE   = 31;
  localparam int          CODE_HIGH     = 54;
  localparam int          LEVELS        = 7;
  localparam int          RATIOS        = 5;

  // An entry whose code lands more than 12 fine codes from the middle moves to the neighbouring
  // band once, which holds the code near the middle of its band.
  localparam int          MOVE_UP_CODE   = (CODE_MIDDLE + 12) * 64;
  localparam int          MOVE_DOWN_CODE = (CODE_MIDDLE - 12) * 64;

  typedef enum logic [3:0] {
    IDLE,
    SETTLE,
    COUNT,
    LOW,
    HIGH,
    PAIR,
    GAIN,
    ESTIMATE,
    OFFSET,
    CORRECT,
    RATIO_SEARCH,
    RATIO_GAIN,
    RATIO_CODE,
    FINISH
  } state_t;

  // TABLE
  logic [11:0] up_table    [LEVELS];    // offset from band b to b + 1, Q6.6, by carry level of b
  logic [11:0] down_table  [LEVELS];    // offset from band b + 1 to b
  logic        level_valid [LEVELS];
  logic        ratio_valid [RATIOS];
  logic [6:0]  ratio_band  [RATIOS];
  logic [11:0] ratio_code  [RATIOS];
  logic [11:0] ratio_slope [RATIOS];  // over 8192 cycles

  state_t      state;
  state_t      resume;
  logic [2:0]  timer;
  logic [1:0]  stage;
  logic [2:0]  bit_index;
  logic [6:0]  found;
  logic [6:0]  table_top;
  logic [2:0]  level;
  logic [2:0]  index;
  logic [6:0]  lower;                   // lower band of the pair or the entry's band
  logic        moved;
  logic [1:0]  phase;
  logic [15:0] measured [4];
  logic [5:0]  estimate;

  logic        divide_start;
  logic [27:0] divide_numerator;
  logic [15:0] divide_denominator;
  logic        divide_done;
  logic [27:0] quotient;
  logic        correction_negative;
  logic [6:0]  trial;

  logic [11:0] lower_start;             // gain counts of the pair's lower band
  logic [9:0]  lower_slope;
  logic [11:0] upper_start;
  logic [9:0]  upper_slope;
  logic [11:0] band_start;
  logic [9:0]  band_slope;
  logic [15:0] ratio_target;            // edges in 256 cycles at N = 16 for the entry's ratio
  logic [15:0] target_count;            // the same over 8192 cycles
  logic [15:0] entry_start;
  logic [11:0] entry_gain;
  logic [15:0] entry_span;
  logic        reachable;

  assign trial      = found | (7'd1 << bit_index);
  assign table_top  = 7'(8'(table_base) + table_size - 8'd1);
  assign band_start = measured[0] > 16'd4095 ? 12'd4095 : measured[0][11:0];
  assign band_slope = measured[1] <= measured[0] ? 10'd1
                      : (measured[1] - measured[0] > 16'd1023 ? 10'd1023
                         : 10'(measured[1] - measured[0]));

  assign ratio_target = 16'd256 + 16'(index) * 16'd32;
  assign target_count = {ratio_target[10:0], 5'b0};
  assign entry_start  = measured[0];
  assign entry_span   = measured[1] > measured[0] ? measured[1] - measured[0] : 16'd0;
  assign entry_gain   = entry_span == 16'd0 ? 12'd1 : (entry_span > 16'd4095 ? 12'd4095
                                                       : entry_span[11:0]);

  divide #(.NUMERATOR_BITS(28), .DENOMINATOR_BITS(16)) u_divide (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   (divide_numerator),
    .denominator (divide_denominator),
    .done        (divide_done),
    .quotient    (quotient)
  );

  // CLOCK ENABLE
  // Idle with no write the table holds, and the unit's clock is stopped.
  assign clock_enable = start || learn_valid || busy || done;

  // CARRY LEVEL
  // With a binary band bank the offset from b to b + 1 depends only on the lowest zero bit of b.
  function automatic logic [2:0] carry_level(input logic [6:0] lower_band);
    carry_level = 3'd6;
    for (int k = 6; k >= 0; k--)
      if (!lower_band[k])
        carry_level = 3'(k);
  endfunction

  // RANGE OF THE TABLE
  // Whether the pair (b, b + 1) lies in the searched range. The functions here read only their
  // arguments: a continuous assignment is evaluated again only when an operand changes, and the
  // operands of a call are its arguments, so a module signal read inside would go stale in RTL
  // simulation while synthesis builds the gates.
  function automatic logic in_range(input logic valid, input logic [6:0] base,
                                    input logic [6:0] top, input logic [7:0] lower_band);
    return valid && lower_band >= 8'(base) && lower_band < 8'(top);
  endfunction

  // READ PORTS
  logic [2:0] present_level_up;
  logic [2:0] present_level_down;
  logic [2:0] walk_level_up;
  logic [2:0] walk_level_down;
  logic [2:0] present_ratio;

  assign present_level_up   = carry_level(present_band);
  assign present_level_down = carry_level(present_band - 1'b1);
  assign walk_level_up      = carry_level(walk_band);
  assign walk_level_down    = carry_level(walk_band - 1'b1);
  assign present_ratio      = 3'((ratio - 5'd16) >> 1);

  assign present_offset_up   = up_table[present_level_up];
  assign present_offset_down = down_table[present_level_down];
  assign up_allowed          = in_range(table_valid, table_base, table_top, 8'(present_band))
                               && level_valid[present_level_up];
  assign down_allowed        = present_band != '0
                               && in_range(table_valid, table_base, table_top,
                                           8'(present_band) - 8'd1)
                               && level_valid[present_level_down];

  assign walk_offset_up    = up_table[walk_level_up];
  assign walk_offset_down  = down_table[walk_level_down];
  assign walk_up_allowed   = in_range(table_valid, table_base, table_top, 8'(walk_band))
                             && level_valid[walk_level_up];
  assign walk_down_allowed = walk_band != '0
                             && in_range(table_valid, table_base, table_top, 8'(walk_band) - 8'd1)
                             && level_valid[walk_level_down];

  always_comb begin
    entry_valid   = 1'b0;
    entry_band    = '0;
    entry_code    = '0;
    entry_slope   = '0;
    present_slope = '0;
    for (int k = 0; k < RATIOS; k++) begin
      if (entry_index == 3'(k)) begin
        entry_valid = table_valid && ratio_valid[k];
        entry_band  = ratio_band[k];
        entry_code  = ratio_code[k];
        entry_slope = ratio_slope[k];
      end
      if (present_ratio == 3'(k) && table_valid)
        present_slope = 10'((13'(ratio_slope[k]) + 13'd2) >> 2);
    end
  end

  // PAIR OF A CARRY LEVEL
  // The pair nearest the middle of the searched range, or the next one up or down.
  logic [7:0] middle_band;
  logic [7:0] pair_step;
  logic [7:0] pair_near;
  logic [7:0] pair_above;
  logic [7:0] pair_below;

  assign middle_band = (8'(table_base) + 8'(table_top)) >> 1;
  assign pair_step   = 8'd2 << level;
  assign pair_near   = (middle_band & ~(pair_step - 8'd1)) | ((pair_step >> 1) - 8'd1);
  assign pair_above  = pair_near + pair_step;
  assign pair_below  = pair_near - pair_step;

  // LAST STEP OF THE SEARCHES
  logic [6:0] high_last;
  logic [6:0] high_guard;
  logic [6:0] ratio_last;
  logic [6:0] ratio_found;
  logic [6:0] gain_band;

  assign high_last   = measured[0] <= HIGH_LIMIT ? trial : found;
  assign high_guard  = high_last == 7'd127 ? high_last : high_last + 1'b1;
  assign ratio_last  = measured[0] < ratio_target ? trial : found;
  assign ratio_found = ratio_last < table_base ? table_base
                       : (ratio_last > table_top ? table_top : ratio_last);
  assign gain_band   = moved ? lower + 1'b1 : lower;

  // MEASUREMENT SEQUENCE
  // Every count first sets the DCO, lets the word reach the fb_clk domain, then counts.
  task automatic measure(input logic [6:0] at_band, input logic [11:0] at_code,
                         input logic [13:0] cycles, input state_t after);
    band         <= at_band;
    code         <= at_code;
    count_cycles <= cycles;
    timer        <= 3'(SETTLE_CYCLES);
    resume       <= after;
    state        <= SETTLE;
  endtask

  task automatic next_ratio(input logic [2:0] next);
    index     <= next;
    found     <= '0;
    bit_index <= 3'd6;
    phase     <= '0;
    measure(7'd64, 12'(CODE_MIDDLE) << 6, 14'(SEARCH_CYCLES), RATIO_SEARCH);
  endtask

  function automatic logic pair_fits(input logic [6:0] base, input logic [6:0] top,
                                     input logic [7:0] lower_band);
    return lower_band[7] == 1'b0 && lower_band >= 8'(base) && lower_band < 8'(top);
  endfunction

  function automatic logic [11:0] offset_q6(input logic [5:0] whole, input logic negative,
                                            input logic [27:0] correction);
    logic signed [29:0] total;
    total = $signed({18'd0, whole, 6'd0}) + (negative ? -$signed({2'b0, correction})
                                                        : $signed({2'b0, correction}));
    return total < 0 ? 12'd0 : (total > 30'sd4095 ? 12'd4095 : total[11:0]);
  endfunction

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state               <= IDLE;
      resume              <= IDLE;
      timer               <= '0;
      stage               <= '0;
      bit_index           <= '0;
      found               <= '0;
      level               <= '0;
      index               <= '0;
      lower               <= '0;
      moved               <= 1'b0;
      phase               <= '0;
      estimate            <= '0;
      band                <= 7'd64;
      code                <= 12'd1984;
      count_start         <= 1'b0;
      count_cycles        <= 14'(SEARCH_CYCLES);
      busy                <= 1'b0;
      gains               <= 1'b0;
      done                <= 1'b0;
      table_valid         <= 1'b0;
      table_base          <= '0;
      table_size          <= '0;
      divide_start        <= 1'b0;
      divide_numerator    <= '0;
      divide_denominator  <= '0;
      correction_negative <= 1'b0;
      reachable           <= 1'b0;
      lower_start         <= '0;
      lower_slope         <= '0;
      upper_start         <= '0;
      upper_slope         <= '0;
      for (int k = 0; k < 4; k++)
        measured[k] <= '0;
      for (int k = 0; k < LEVELS; k++) begin
        up_table[k]    <= '0;
        down_table[k]  <= '0;
        level_valid[k] <= 1'b0;
      end
      for (int k = 0; k < RATIOS; k++) begin
        ratio_valid[k] <= 1'b0;
        ratio_band[k]  <= '0;
        ratio_code[k]  <= '0;
        ratio_slope[k] <= '0;
      end
    end else begin
      count_start  <= 1'b0;
      divide_start <= 1'b0;
      done         <= 1'b0;

      // OFFSETS RELEARNED IN LOCK
      if (learn_valid && in_range(table_valid, table_base, table_top, 8'(learn_band))) begin
        if (learn_up)
          up_table[carry_level(learn_band)] <= learn_offset;
        else
          down_table[carry_level(learn_band)] <= learn_offset;
      end

      // A start in any state begins again, so a search left by a disable is restarted.
      if (start) begin
        busy        <= 1'b1;
        gains       <= 1'b0;
        table_valid <= 1'b0;
        found       <= '0;
        bit_index   <= 3'd6;
        phase       <= '0;
        for (int k = 0; k < LEVELS; k++)
          level_valid[k] <= 1'b0;
        for (int k = 0; k < RATIOS; k++)
          ratio_valid[k] <= 1'b0;
        measure(7'd64, 12'd62 << 6, 14'(SEARCH_CYCLES), LOW);
      end else case (state)
        IDLE: ;

        SETTLE: begin
          timer <= timer - 1'b1;
          if (timer == 3'd1) begin
            count_start <= 1'b1;
            state       <= COUNT;
          end
        end
        COUNT: begin
          if (count_done) begin
            measured[phase] <= count;
            state           <= resume;
          end
        end

        // BINARY SEARCH FOR THE LOW GUARD BAND AT CODE 62
        LOW: begin
          if (measured[0] < LOW_LIMIT)
            found <= trial;
          if (bit_index == 3'd0) begin
            table_base <= measured[0] < LOW_LIMIT ? trial : found;
            found      <= '0;
            bit_index  <= 3'd6;
            measure(7'd64, 12'd0, 14'(SEARCH_CYCLES), HIGH);
          end else begin
            bit_index <= bit_index - 1'b1;
            measure((measured[0] < LOW_LIMIT ? trial : found) | (7'd1 << (bit_index - 1'b1)),
                    12'd62 << 6, 14'(SEARCH_CYCLES), LOW);
          end
        end

        // BINARY SEARCH FOR THE HIGH GUARD BAND AT CODE 0
        // The band found is the highest at or below 6.6 GHz, and the next one is the guard.
        HIGH: begin
          if (bit_index == 3'd0) begin
            table_size <= high_guard < table_base ? 8'd1
                          : 8'(high_guard) + 8'd1 - 8'(table_base);
            level      <= '0;
            gains      <= 1'b1;
            state      <= PAIR;
          end else begin
            if (measured[0] <= HIGH_LIMIT)
              found <= trial;
            bit_index <= bit_index - 1'b1;
            measure((measured[0] <= HIGH_LIMIT ? trial : found) | (7'd1 << (bit_index - 1'b1)),
                    12'd0, 14'(SEARCH_CYCLES), HIGH);
          end
        end

        // ONE BAND PAIR OF EACH CARRY LEVEL
        // table_valid is still low here, so in_range cannot be used.
        PAIR: begin
          phase <= '0;
          stage <= '0;
          moved <= 1'b0;
          if (pair_fits(table_base, table_top, pair_near)) begin
            lower <= 7'(pair_near);
            state <= GAIN;
          end else if (pair_fits(table_base, table_top, pair_above)) begin
            lower <= 7'(pair_above);
            state <= GAIN;
          end else if (pair_fits(table_base, table_top, pair_below)) begin
            lower <= 7'(pair_below);
            state <= GAIN;
          end else if (level == 3'(LEVELS - 1)) begin
            next_ratio(3'd0);
          end else begin
            level <= level + 1'b1;
          end
        end

        // GAIN COUNTS OF THE LOWER AND THE UPPER BAND AT CODES 0 AND 62
        GAIN: begin
          if (stage == 2'd0) begin
            stage <= 2'd1;
            phase <= 2'd0;
            measure(gain_band, 12'd0, 14'(GAIN_CYCLES), GAIN);
          end else if (stage == 2'd1) begin
            stage <= 2'd2;
            phase <= 2'd1;
            measure(gain_band, 12'd62 << 6, 14'(GAIN_CYCLES), GAIN);
          end else if (!moved) begin
            lower_start <= band_start;
            lower_slope <= band_slope;
            moved       <= 1'b1;
            stage       <= '0;
          end else begin
            upper_start <= band_start;
            upper_slope <= band_slope;
            moved       <= 1'b0;
            stage       <= '0;
            state       <= ESTIMATE;
          end
        end

        // OFFSET ESTIMATE FROM THE GAIN COUNTS
        ESTIMATE: begin
          if (stage == 2'd0) begin
            stage              <= 2'd1;
            divide_numerator   <= 28'(upper_start > lower_start ? 12'(upper_start - lower_start)
                                                                : 12'd0) * 28'd62
                                  + 28'(lower_slope >> 1);
            divide_denominator <= 16'(lower_slope);
            divide_start       <= 1'b1;
          end else if (divide_done) begin
            estimate <= quotient > 28'(CODE_HIGH) ? 6'(CODE_HIGH) : 6'(quotient);
            phase    <= '0;
            state    <= OFFSET;
            stage    <= '0;
          end
        end

        // FOUR LONG COUNTS AT THE SWITCHING CODES
        OFFSET: begin
          case (phase)
            2'd0: if (stage == 2'd0) begin
                    stage <= 2'd1;
                    measure(lower, 12'(CODE_HIGH) << 6, 14'(OFFSET_CYCLES), OFFSET);
                  end else begin
                    phase <= 2'd1;
                    measure(lower + 1'b1, 12'(6'(CODE_HIGH) - estimate) << 6, 14'(OFFSET_CYCLES),
                            OFFSET);
                  end
            2'd1: begin
                    phase <= 2'd2;
                    measure(lower + 1'b1, 12'(CODE_LOW) << 6, 14'(OFFSET_CYCLES), OFFSET);
                  end
            2'd2: begin
                    phase <= 2'd3;
                    measure(lower, 12'(6'(CODE_LOW) + estimate) << 6, 14'(OFFSET_CYCLES), OFFSET);
                  end
            default: begin
                    phase <= '0;
                    stage <= '0;
                    state <= CORRECT;
                  end
          endcase
        end

        // OFFSETS FROM THE ESTIMATE AND THE COUNT DIFFERENCES
        // A difference of d counts over 8192 cycles is 992 d / dC codes in Q6.6.
        CORRECT: begin
          if (stage == 2'd0) begin
            stage               <= 2'd1;
            correction_negative <= measured[1] < measured[0];
            divide_numerator    <= 28'(measured[1] < measured[0] ? 16'(measured[0] - measured[1])
                                                                  : 16'(measured[1] - measured[0])) * 28'd992;
            divide_denominator  <= 16'(upper_slope);
            divide_start        <= 1'b1;
          end else if (stage == 2'd1 && divide_done) begin
            up_table[level]     <= offset_q6(estimate, correction_negative, quotient);
            stage               <= 2'd2;
            correction_negative <= measured[2] < measured[3];
            divide_numerator    <= 28'(measured[2] < measured[3] ? 16'(measured[3] - measured[2])
                                                                  : 16'(measured[2] - measured[3])) * 28'd992;
            divide_denominator  <= 16'(lower_slope);
            divide_start        <= 1'b1;
          end else if (stage == 2'd2 && divide_done) begin
            down_table[level]  <= offset_q6(estimate, correction_negative, quotient);
            level_valid[level] <= 1'b1;
            stage              <= '0;
            if (level == 3'(LEVELS - 1)) begin
              next_ratio(3'd0);
            end else begin
              level <= level + 1'b1;
              state <= PAIR;
            end
          end
        end

        // BINARY SEARCH FOR EACH RATIO'S BAND AT THE MIDDLE CODE
        // The band found is the highest whose middle code lies below the ratio.
        RATIO_SEARCH: begin
          if (measured[0] < ratio_target)
            found <= trial;
          if (bit_index == 3'd0) begin
            lower <= ratio_found;
            moved <= 1'b0;
            phase <= '0;
            measure(ratio_found, 12'd0, 14'(OFFSET_CYCLES), RATIO_GAIN);
          end else begin
            bit_index <= bit_index - 1'b1;
            measure((measured[0] < ratio_target ? trial : found) | (7'd1 << (bit_index - 1'b1)),
                    12'(CODE_MIDDLE) << 6, 14'(SEARCH_CYCLES), RATIO_SEARCH);
          end
        end

        // GAIN COUNTS OF THE ENTRY'S BAND
        // Four times the counts of the pairs, because the entry's gain scales every ratio step's drift.
        RATIO_GAIN: begin
          if (phase == 2'd0) begin
            phase <= 2'd1;
            measure(lower, 12'd62 << 6, 14'(OFFSET_CYCLES), RATIO_GAIN);
          end else begin
            phase <= '0;
            stage <= '0;
            state <= RATIO_CODE;
          end
        end

        // CODE OF THE RATIO IN THAT BAND
        // The fine bank's load sets the period, so the code is interpolated in period rather than
        // in count: c = 62 (T - m0) m1 / ((m1 - m0) T), in two divisions. Interpolating in count
        // put the code up to 0.8 LSB low at ss_hot. The limit on the difference keeps its product
        // with 62 x 64 inside 28 bits.
        RATIO_CODE: begin
          if (stage == 2'd0) begin
            stage              <= 2'd1;
            reachable          <= target_count >= entry_start
                                  && target_count - entry_start < 16'h8000;
            divide_numerator   <= 28'(target_count - entry_start) * 28'd3968
                                  + 28'(entry_gain >> 1);
            divide_denominator <= 16'(entry_gain);
            divide_start       <= 1'b1;
          end else if (stage == 2'd1 && divide_done) begin
            stage              <= 2'd2;
            divide_numerator   <= (quotient > 28'd4095 ? 28'd4095 : quotient) * 28'(measured[1])
                                  + 28'(target_count >> 1);
            divide_denominator <= target_count;
            divide_start       <= 1'b1;
          end else if (stage == 2'd2 && divide_done) begin
            stage <= '0;
            if (!moved && reachable && quotient > 28'(MOVE_UP_CODE) && lower != table_top) begin
              moved <= 1'b1;
              lower <= lower + 1'b1;
              measure(lower + 1'b1, 12'd0, 14'(OFFSET_CYCLES), RATIO_GAIN);
            end else if (!moved && (!reachable || quotient < 28'(MOVE_DOWN_CODE))
                         && lower != table_base) begin
              moved <= 1'b1;
              lower <= lower - 1'b1;
              measure(lower - 1'b1, 12'd0, 14'(OFFSET_CYCLES), RATIO_GAIN);
            end else begin
              ratio_valid[index] <= reachable && quotient >= 28'(CODE_LOW * 64)
                                    && quotient <= 28'(CODE_HIGH * 64);
              ratio_band[index]  <= lower;
              ratio_code[index]  <= quotient[11:0];
              ratio_slope[index] <= entry_gain;
              if (index == 3'(RATIOS - 1))
                state <= FINISH;
              else
                next_ratio(index + 1'b1);
            end
          end
        end

        FINISH: begin
          busy        <= 1'b0;
          gains       <= 1'b0;
          done        <= 1'b1;
          table_valid <= 1'b1;
          state       <= IDLE;
        end
        default: state <= IDLE;
      endcase
    end
  end

endmodule
