// Band search and band table: the bands from 3.65 to 6.6 GHz with their gains and offsets.
module band_search #(
  parameter int TABLE_BITS = 7,
  parameter int TABLE_SIZE = 96
) (
  input  logic                  ref_clk,
  input  logic                  rst_n,
  input  logic                  start,
  output logic                  busy,
  output logic                  gains,         // past the binary searches
  output logic                  done,

  output logic [6:0]            band,          // DCO setting while searching, divider at N = 16
  output logic [11:0]           code,          // Q6.6

  output logic                  count_start,
  output logic [13:0]           count_cycles,
  input  logic                  count_done,
  input  logic [15:0]           count,

  output logic                  table_valid,
  output logic [6:0]            table_base,
  output logic [TABLE_BITS-1:0] table_size,

  input  logic [TABLE_BITS-1:0] scan_index,
  output logic [11:0]           scan_start,
  output logic [9:0]            scan_slope,

  input  logic [6:0]            present_band,
  output logic [11:0]           present_start,
  output logic [9:0]            present_slope,
  output logic [11:0]           present_offset_up,
  output logic [11:0]           present_offset_down,
  output logic                  up_allowed,
  output logic                  down_allowed,

  input  logic                  learn_valid,
  input  logic                  learn_up,
  input  logic [6:0]            learn_band,
  input  logic [11:0]           learn_offset
);

  // The DCO drifts by up to 8.7% from 0 to 100 C, so a table taken at one end of the range must
  // still hold 4.0 and 6.0 GHz at the other. At N = 16, 3.65 GHz gives 233.6 edges in 256 cycles
  // and 6.6 GHz gives 422.4.
  localparam logic [15:0] LOW_LIMIT    = 16'd234;
  localparam logic [15:0] HIGH_LIMIT   = 16'd422;
  localparam int          SEARCH_CYCLES = 256;
  localparam int          GAIN_CYCLES   = 2048;
  localparam int          OFFSET_CYCLES = 8192;
  localparam int          SETTLE_CYCLES = 3;
  localparam int          CODE_LOW      = 8;
  localparam int          CODE_HIGH     = 54;

  typedef enum logic [3:0] {
    IDLE,
    SETTLE,
    COUNT,
    LOW,
    HIGH,
    GAIN,
    ESTIMATE,
    OFFSET,
    CORRECT,
    FINISH
  } state_t;

  // TABLE
  logic [11:0] start_table  [TABLE_SIZE];
  logic [9:0]  slope_table  [TABLE_SIZE];
  logic [11:0] up_table     [TABLE_SIZE];
  logic [11:0] down_table   [TABLE_SIZE];

  state_t                state;
  state_t                resume;
  logic [2:0]            timer;
  logic [1:0]            stage;
  logic [2:0]            bit_index;
  logic [6:0]            found;
  logic [TABLE_BITS-1:0] entry;
  logic [1:0]            phase;
  logic [15:0]           measured [4];
  logic [5:0]            estimate;

  logic                  divide_start;
  logic [23:0]           divide_numerator;
  logic [9:0]            divide_denominator;
  logic                  divide_done;
  logic [23:0]           quotient;
  logic                  correction_negative;
  logic [6:0]            trial;
  logic [7:0]            span;

  logic [11:0]           lower_start;      // counts of the band below the one measured last
  logic [9:0]            lower_slope;
  logic [11:0]           upper_start;
  logic [9:0]            upper_slope;
  logic [11:0]           band_start;
  logic [9:0]            band_slope;
  logic [TABLE_BITS-1:0] entry_below;

  assign trial       = found | (7'd1 << bit_index);
  assign entry_below = entry - 1'b1;
  assign band_start  = measured[0] > 16'd4095 ? 12'd4095 : measured[0][11:0];
  assign band_slope  = measured[1] <= measured[0] ? 10'd1
                       : (measured[1] - measured[0] > 16'd1023 ? 10'd1023
                          : 10'(measured[1] - measured[0]));
  assign span  = 8'(found) + 8'd1 - 8'(table_base);

  divide #(.NUMERATOR_BITS(24), .DENOMINATOR_BITS(10)) u_divide (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   (divide_numerator),
    .denominator (divide_denominator),
    .done        (divide_done),
    .quotient    (quotient)
  );

  // READ PORTS
  logic [TABLE_BITS-1:0] present_index;
  logic [7:0]            present_offset;
  logic                  present_in_table;

  assign present_offset   = 8'(present_band) - 8'(table_base);
  assign present_in_table = table_valid && present_band >= table_base && present_offset < 8'(table_size);
  assign present_index    = present_in_table ? TABLE_BITS'(present_offset) : '0;
  assign up_allowed       = present_in_table && present_offset + 8'd1 < 8'(table_size);
  assign down_allowed     = present_in_table && present_index != '0;

  always_comb begin
    scan_start          = '0;
    scan_slope          = '0;
    present_start       = '0;
    present_slope       = '0;
    present_offset_up   = '0;
    present_offset_down = '0;
    for (int k = 0; k < TABLE_SIZE; k++) begin
      if (scan_index == TABLE_BITS'(k)) begin
        scan_start = start_table[k];
        scan_slope = slope_table[k];
      end
      if (present_index == TABLE_BITS'(k)) begin
        present_start     = start_table[k];
        present_slope     = slope_table[k];
        present_offset_up = up_table[k];
      end
      if (present_index == TABLE_BITS'(k + 1))
        present_offset_down = down_table[k];
    end
  end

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

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state               <= IDLE;
      resume              <= IDLE;
      timer               <= '0;
      stage               <= '0;
      bit_index           <= '0;
      found               <= '0;
      entry               <= '0;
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
      lower_start         <= '0;
      lower_slope         <= '0;
      upper_start         <= '0;
      upper_slope         <= '0;
      for (int k = 0; k < 4; k++)
        measured[k] <= '0;
      for (int k = 0; k < TABLE_SIZE; k++) begin
        start_table[k] <= '0;
        slope_table[k] <= '0;
        up_table[k]    <= '0;
        down_table[k]  <= '0;
      end
    end else begin
      count_start  <= 1'b0;
      divide_start <= 1'b0;
      done         <= 1'b0;

      // OFFSETS RELEARNED IN LOCK
      if (learn_valid && table_valid && learn_band >= table_base
          && 8'(learn_band) - 8'(table_base) < 8'(table_size)) begin
        if (learn_up)
          up_table[TABLE_BITS'(learn_band - table_base)] <= learn_offset;
        else
          down_table[TABLE_BITS'(learn_band - table_base)] <= learn_offset;
      end

      // A start in any state begins again, so a search left by a disable is restarted.
      if (start) begin
        busy        <= 1'b1;
        gains       <= 1'b0;
        table_valid <= 1'b0;
        found       <= '0;
        bit_index   <= 3'd6;
        phase       <= '0;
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
        HIGH: begin
          if (measured[0] <= HIGH_LIMIT)
            found <= trial;
          if (bit_index == 3'd0) begin
            // The band found is the highest at or below 6.6 GHz, and the next one is the guard.
            if (measured[0] <= HIGH_LIMIT)
              found <= trial == 7'd127 ? trial : trial + 1'b1;
            else
              found <= found == 7'd127 ? found : found + 1'b1;
            entry <= '0;
            phase <= '0;
            stage <= '0;
            gains <= 1'b1;
            state <= GAIN;
          end else begin
            bit_index <= bit_index - 1'b1;
            measure((measured[0] <= HIGH_LIMIT ? trial : found) | (7'd1 << (bit_index - 1'b1)),
                    12'd0, 14'(SEARCH_CYCLES), HIGH);
          end
        end

        // GAIN OF EACH BAND FROM CODES 0 AND 62
        // Each band's gain is measured just before the offsets to the band below it, so the
        // offsets use the counts held here rather than further read ports on the table.
        GAIN: begin
          if (stage == 2'd0) begin
            table_size <= span > 8'(TABLE_SIZE) ? TABLE_BITS'(TABLE_SIZE) : TABLE_BITS'(span);
            stage      <= 2'd1;
            phase      <= '0;
            measure(table_base + 7'(entry), 12'd0, 14'(GAIN_CYCLES), GAIN);
          end else if (phase == 2'd0) begin
            phase <= 2'd1;
            measure(table_base + 7'(entry), 12'd62 << 6, 14'(GAIN_CYCLES), GAIN);
          end else begin
            start_table[entry] <= band_start;
            slope_table[entry] <= band_slope;
            lower_start        <= upper_start;
            lower_slope        <= upper_slope;
            upper_start        <= band_start;
            upper_slope        <= band_slope;
            phase              <= '0;
            stage              <= '0;
            if (entry != '0)
              state <= ESTIMATE;
            else if (table_size == TABLE_BITS'(1))
              state <= FINISH;
            else
              entry <= entry + 1'b1;
          end
        end

        // OFFSET ESTIMATE FROM THE GAIN COUNTS
        ESTIMATE: begin
          if (stage == 2'd0) begin
            stage              <= 2'd1;
            divide_numerator   <= 24'(upper_start > lower_start ? 12'(upper_start - lower_start)
                                                                : 12'd0) * 24'd62
                                  + 24'(lower_slope >> 1);
            divide_denominator <= lower_slope;
            divide_start       <= 1'b1;
          end else if (divide_done) begin
            estimate <= quotient > 24'(CODE_HIGH) ? 6'(CODE_HIGH) : 6'(quotient);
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
                    measure(table_base + 7'(entry_below), 12'(CODE_HIGH) << 6, 14'(OFFSET_CYCLES),
                            OFFSET);
                  end else begin
                    phase <= 2'd1;
                    measure(table_base + 7'(entry), 12'(6'(CODE_HIGH) - estimate) << 6,
                            14'(OFFSET_CYCLES), OFFSET);
                  end
            2'd1: begin
                    phase <= 2'd2;
                    measure(table_base + 7'(entry), 12'(CODE_LOW) << 6, 14'(OFFSET_CYCLES), OFFSET);
                  end
            2'd2: begin
                    phase <= 2'd3;
                    measure(table_base + 7'(entry_below), 12'(6'(CODE_LOW) + estimate) << 6,
                            14'(OFFSET_CYCLES), OFFSET);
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
            divide_numerator    <= 24'(measured[1] < measured[0] ? 16'(measured[0] - measured[1])
                                                                  : 16'(measured[1] - measured[0])) * 24'd992;
            divide_denominator  <= upper_slope;
            divide_start        <= 1'b1;
          end else if (stage == 2'd1 && divide_done) begin
            up_table[entry_below] <= offset_q6(estimate, correction_negative, quotient);
            stage                 <= 2'd2;
            correction_negative   <= measured[2] < measured[3];
            divide_numerator      <= 24'(measured[2] < measured[3] ? 16'(measured[3] - measured[2])
                                                                    : 16'(measured[2] - measured[3])) * 24'd992;
            divide_denominator    <= lower_slope;
            divide_start          <= 1'b1;
          end else if (stage == 2'd2 && divide_done) begin
            down_table[entry_below] <= offset_q6(estimate, correction_negative, quotient);
            stage                   <= '0;
            if (entry == table_size - 1'b1) begin
              state <= FINISH;
            end else begin
              entry <= entry + 1'b1;
              state <= GAIN;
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

  function automatic logic [11:0] offset_q6(input logic [5:0] whole, input logic negative,
                                            input logic [23:0] correction);
    logic signed [25:0] total;
    total = $signed({14'd0, whole, 6'd0}) + (negative ? -$signed({2'b0, correction})
                                                        : $signed({2'b0, correction}));
    return total < 0 ? 12'd0 : (total > 26'sd4095 ? 12'd4095 : total[11:0]);
  endfunction

endmodule
