// Ratio register: takes a legal ratio and pre-steps band, code and div_m from the band table.
module ratio_step (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               request,
  input  logic [15:0]        value,
  input  logic               configure,     // sequencer idle: a legal value is simply stored
  input  logic               step_allowed,  // locked with a band table
  input  logic               select,        // first band and code for the present ratio
  input  logic [11:0]        code,          // present integrator, Q6.6

  input  logic               switch_valid,  // drift band switch
  input  logic signed [13:0] switch_step,   // Q7.6, added to the integrator
  input  logic               learn_valid,
  input  logic               learn_up,
  input  logic signed [13:0] learn_change,  // relearned minus table offset, Q7.6

  output logic [2:0]         entry_index,
  input  logic               entry_valid,
  input  logic [6:0]         entry_band,
  input  logic [11:0]        entry_code,
  input  logic [11:0]        entry_slope,   // counts from code 0 to 62 over 8192 cycles

  output logic [6:0]         walk_band,
  input  logic [11:0]        walk_offset_up,
  input  logic [11:0]        walk_offset_down,
  input  logic               walk_up_allowed,
  input  logic               walk_down_allowed,

  output logic [4:0]         ratio,
  output logic               busy,
  output logic               apply,         // band, code and div_m on this update
  output logic [6:0]         apply_band,
  output logic [11:0]        apply_code,
  output logic [2:0]         apply_div_m,
  output logic               select_fail,
  output logic               ratio_error    // one cycle per refused write
);

  localparam logic signed [19:0] CODE_LOW  = 20'sd512;    // 8, Q6.6
  localparam logic signed [19:0] CODE_HIGH = 20'sd3456;   // 54

  typedef enum logic [2:0] {
    IDLE,
    SELECT,
    PRESENT,
    TARGET,
    SCALE,
    WALK
  } state_t;

  state_t             state;
  logic [4:0]         target;
  logic signed [19:0] moved;          // code moved by band switches since the entry, Q13.6
  logic signed [19:0] walked;
  logic signed [19:0] drift;          // present position from the present ratio's entry
  logic signed [19:0] position;       // target's position in walk_band
  logic [11:0]        present_slope;
  logic [11:0]        target_code;
  logic               negative;
  logic               walked_up;
  logic               walked_down;
  logic               legal;
  logic [14:0]        drift_size;

  logic               divide_start;
  logic [31:0]        divide_numerator;
  logic [16:0]        divide_denominator;
  logic               divide_done;
  logic [31:0]        quotient;
  logic [16:0]        shift;

  assign legal = value[15:5] == 11'd0 && (value[4:0] == 5'd16 || value[4:0] == 5'd18
                 || value[4:0] == 5'd20 || value[4:0] == 5'd22 || value[4:0] == 5'd24);

  assign drift_size = drift < 0 ? (-drift > 20'sd32767 ? 15'h7fff : 15'(-drift))
                                : (drift > 20'sd32767 ? 15'h7fff : 15'(drift));
  assign shift      = quotient > 32'h1ffff ? 17'h1ffff : quotient[16:0];

  // Two quotient bits a cycle; four missed setup at the slow corner.
  divide #(.NUMERATOR_BITS(32), .DENOMINATOR_BITS(17), .STEP_BITS(2)) u_divide (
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
      moved              <= '0;
      walked             <= '0;
      drift              <= '0;
      position           <= '0;
      present_slope      <= '0;
      target_code        <= '0;
      negative           <= 1'b0;
      walked_up          <= 1'b0;
      walked_down        <= 1'b0;
      entry_index        <= '0;
      walk_band          <= '0;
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

      // BAND SWITCHES SINCE THE ENTRY
      // A relearned offset also corrects the position, since the loop settled on the true one.
      if (switch_valid)
        moved <= moved - 20'(switch_step);
      else if (learn_valid)
        moved <= learn_up ? moved + 20'(learn_change) : moved - 20'(learn_change);

      // A write while a step is being worked out is refused.
      if (request && state != IDLE)
        ratio_error <= 1'b1;

      case (state)
        // REQUESTS
        IDLE: begin
          busy <= 1'b0;
          if (select) begin
            entry_index <= 3'((ratio - 5'd16) >> 1);
            busy        <= 1'b1;
            state       <= SELECT;
          end else if (request) begin
            if (!legal) begin
              ratio_error <= 1'b1;
            end else if (configure) begin
              ratio <= value[4:0];
            end else if (!step_allowed) begin
              ratio_error <= 1'b1;
            end else begin
              target      <= value[4:0];
              entry_index <= 3'((ratio - 5'd16) >> 1);
              busy        <= 1'b1;
              state       <= PRESENT;
            end
          end
        end

        // FIRST BAND AND CODE
        SELECT: begin
          busy  <= 1'b0;
          state <= IDLE;
          if (entry_valid) begin
            apply       <= 1'b1;
            apply_band  <= entry_band;
            apply_code  <= entry_code;
            apply_div_m <= 3'((ratio - 5'd16) >> 1);
            moved       <= '0;
          end else begin
            select_fail <= 1'b1;
          end
        end

        // DRIFT FROM THE PRESENT ENTRY
        PRESENT: begin
          drift         <= $signed({8'd0, code}) + moved - $signed({8'd0, entry_code});
          present_slope <= entry_slope;
          entry_index   <= 3'((target - 5'd16) >> 1);
          state         <= TARGET;
        end

        // DRIFT SCALED TO THE TARGET
        // A drift of d codes at ratio r is d t K_r / (r K_t) codes at ratio t, with the gains K
        // of the two entries, since the oscillator's frequency drifts by one factor at both.
        TARGET: begin
          if (!entry_valid) begin
            ratio_error <= 1'b1;
            state       <= IDLE;
          end else begin
            walk_band          <= entry_band;
            target_code        <= entry_code;
            negative           <= drift < 0;
            divide_numerator   <= 32'(drift_size) * 32'(target) * 32'(present_slope)
                                  + 32'((17'(ratio) * 17'(entry_slope)) >> 1);
            divide_denominator <= 17'(ratio) * 17'(entry_slope);
            divide_start       <= 1'b1;
            state              <= SCALE;
          end
        end
        SCALE: begin
          if (divide_done) begin
            position    <= negative ? $signed({8'd0, target_code}) - $signed({3'd0, shift})
                                    : $signed({8'd0, target_code}) + $signed({3'd0, shift});
            walked      <= '0;
            walked_up   <= 1'b0;
            walked_down <= 1'b0;
            state       <= WALK;
          end
        end

        // BAND BY BAND TO A CODE INSIDE 8 TO 54
        // A walk never turns back, so an offset wider than the code range cannot make it loop.
        WALK: begin
          if (position > CODE_HIGH) begin
            if (walk_up_allowed && !walked_down) begin
              position  <= position - $signed({8'd0, walk_offset_up});
              walked    <= walked + $signed({8'd0, walk_offset_up});
              walk_band <= walk_band + 1'b1;
              walked_up <= 1'b1;
            end else begin
              ratio_error <= 1'b1;
              state       <= IDLE;
            end
          end else if (position < CODE_LOW) begin
            if (walk_down_allowed && !walked_up) begin
              position    <= position + $signed({8'd0, walk_offset_down});
              walked      <= walked - $signed({8'd0, walk_offset_down});
              walk_band   <= walk_band - 1'b1;
              walked_down <= 1'b1;
            end else begin
              ratio_error <= 1'b1;
              state       <= IDLE;
            end
          end else begin
            apply       <= 1'b1;
            apply_band  <= walk_band;
            apply_code  <= position[11:0];
            apply_div_m <= 3'((target - 5'd16) >> 1);
            ratio       <= target;
            moved       <= walked;
            busy        <= 1'b0;
            state       <= IDLE;
          end
        end
        default: state <= IDLE;
      endcase
    end
  end

endmodule
