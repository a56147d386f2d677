// Control and status registers on the reference clock.
module regs (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  input  logic [15:0] status,
  input  logic [15:0] tdc_step,
  input  logic [15:0] loop_gain,
  input  logic [15:0] band,
  input  logic [15:0] code,
  input  logic [15:0] table_range,
  input  logic [15:0] drift,
  input  logic [4:0]  ratio,          // active ratio, held by ratio_step

  output logic [2:0]  ctrl,
  output logic        recalibrate,       // CTRL bit 3 written as one, not stored
  output logic        ratio_request,
  output logic [15:0] ratio_value,
  output logic [7:0]  gain_acquire,
  output logic [7:0]  gain_track,
  output logic [6:0]  manual_band,
  output logic [11:0] manual_code,
  output logic [11:0] manual_gain,
  output logic        lock_lost_clear,   // write ones to STATUS to clear the sticky flags
  output logic        ratio_error_clear
);

  // ADDRESSES
  localparam logic [3:0] CTRL        = 4'd0;
  localparam logic [3:0] RATIO       = 4'd1;
  localparam logic [3:0] GAIN_ACQ    = 4'd2;
  localparam logic [3:0] GAIN_TRACK  = 4'd3;
  localparam logic [3:0] MANUAL_BAND = 4'd4;
  localparam logic [3:0] MANUAL_CODE = 4'd5;
  localparam logic [3:0] MANUAL_GAIN = 4'd6;
  localparam logic [3:0] STATUS      = 4'd7;
  localparam logic [3:0] TDC_STEP    = 4'd8;
  localparam logic [3:0] LOOP_GAIN   = 4'd9;
  localparam logic [3:0] BAND        = 4'd10;
  localparam logic [3:0] CODE        = 4'd11;
  localparam logic [3:0] TABLE_RANGE = 4'd12;
  localparam logic [3:0] DRIFT       = 4'd13;

  // WRITES
  // A RATIO write goes to ratio_step, which decides whether it is taken. No legal ratio sets a bit
  // above bit 4, so those bits are kept as one flag that ratio_step sees on each of them.
  logic       ratio_upper;
  logic [4:0] ratio_lower;

  assign ratio_value = {{11{ratio_upper}}, ratio_lower};

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl          <= 3'd0;
      gain_acquire  <= 8'h52;
      gain_track    <= 8'h83;
      manual_band   <= 7'd64;
      manual_code   <= 12'd1984;
      manual_gain   <= 12'd128;
      ratio_request <= 1'b0;
      ratio_upper   <= 1'b0;
      ratio_lower   <= 5'd0;
      recalibrate   <= 1'b0;
      lock_lost_clear   <= 1'b0;
      ratio_error_clear <= 1'b0;
    end else begin
      ratio_request <= reg_write && reg_addr == RATIO;
      recalibrate   <= reg_write && reg_addr == CTRL && reg_wdata[3];
      lock_lost_clear   <= reg_write && reg_addr == STATUS && reg_wdata[1];
      ratio_error_clear <= reg_write && reg_addr == STATUS && reg_wdata[3];
      if (reg_write) begin
        case (reg_addr)
          CTRL:        ctrl         <= reg_wdata[2:0];
          RATIO:       {ratio_upper, ratio_lower} <= {reg_wdata[15:5] != 11'd0, reg_wdata[4:0]};
          GAIN_ACQ:    gain_acquire <= reg_wdata[7:0];
          GAIN_TRACK:  gain_track   <= reg_wdata[7:0];
          MANUAL_BAND: manual_band  <= reg_wdata[6:0];
          MANUAL_CODE: manual_code  <= reg_wdata[11:0];
          MANUAL_GAIN: manual_gain  <= reg_wdata[11:0];
          default: ;
        endcase
      end
    end
  end

  // READS
  // The read data is registered on the rising edge, so a read returns the register addressed at
  // the rising edge before, and the port's output budget sees only a flop.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        CTRL:        reg_rdata <= {13'd0, ctrl};
        RATIO:       reg_rdata <= {11'd0, ratio};
        GAIN_ACQ:    reg_rdata <= {8'd0, gain_acquire};
        GAIN_TRACK:  reg_rdata <= {8'd0, gain_track};
        MANUAL_BAND: reg_rdata <= {9'd0, manual_band};
        MANUAL_CODE: reg_rdata <= {4'd0, manual_code};
        MANUAL_GAIN: reg_rdata <= {4'd0, manual_gain};
        STATUS:      reg_rdata <= status;
        TDC_STEP:    reg_rdata <= tdc_step;
        LOOP_GAIN:   reg_rdata <= loop_gain;
        BAND:        reg_rdata <= band;
        CODE:        reg_rdata <= code;
        TABLE_RANGE: reg_rdata <= table_range;
        DRIFT:       reg_rdata <= drift;
        default:     reg_rdata <= 16'd0;
      endcase
    end
  end

endmodule
