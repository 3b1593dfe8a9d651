module rx_ctrl_regs #(
  parameter logic [7:0]  TrimLimReset      = 8'd33,
  parameter logic [15:0] TimeoutTrimReset  = 16'd512,
  parameter logic [15:0] TimeoutLevelReset = 16'd1024,
  parameter logic [15:0] TimeoutScanReset  = 16'd6144,
  parameter logic [12:0] CubicReset        = -13'sd236
) (
  input  logic                clk_i,
  input  logic                rst_ni,
  input  logic [7:0]          addr_i,
  input  logic                write_i,
  input  logic [31:0]         wdata_i,
  output logic [31:0]         rdata_o,

  output logic                start_o,
  output logic                manual_o,
  output logic                prbs15_o,
  output logic                short_o,
  output logic [7:0]          trim_limit_o,
  output logic [15:0]         timeout_trim_o,
  output logic [15:0]         timeout_level_o,
  output logic [15:0]         timeout_scan_o,
  output logic [12:0]         cubic_o,         // range: [-4096, +4095]
  output logic [3:0]          manual_ctle_o,
  output logic [7:0][8:0]     manual_code_o,   // range: [-256, +255] each
  output logic                clear_errors_o,
  output logic                clear_symbols_o,

  input  rx_ctrl_pkg::state_e state_i,
  input  logic                trained_i,
  input  logic                trim_flag_i,
  input  logic                timeout_flag_i,
  input  rx_ctrl_pkg::state_e fail_state_i,
  input  logic [7:0]          trim_error_i,
  input  logic [3:0]          ctle_code_i,
  input  logic [7:0][8:0]     code_i,          // range: [-256, +255] each
  input  logic [7:0][8:0]     trim_i,          // range: [-256, +255] each
  input  logic [11:0]         level_top_i,
  input  logic [11:0]         level_bottom_i,
  input  logic [9:0]          eye_i,           // range: [-512, +511]
  input  logic [3:0]          best_code_i,
  input  logic [31:0]         prbs_errors_i,
  input  logic [31:0]         prbs_symbols_i
);

  import rx_ctrl_pkg::*;

  logic [2:0]  index;
  logic        code_space, trim_space;
  logic        unused_bits;

  assign index      = addr_i[4:2];
  assign code_space = addr_i[7:5] == AddrCode0[7:5];
  assign trim_space = addr_i[7:5] == AddrTrim0[7:5];

  assign unused_bits = ^{addr_i[1:0], wdata_i[31:16]};

  assign clear_errors_o  = write_i && addr_i == AddrPrbsErr;
  assign clear_symbols_o = write_i && addr_i == AddrPrbsSym;

  // writes
  // outside manual mode the manual codes follow the applied ones, so setting manual mode keeps
  // the codes in use
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_o         <= 1'b0;
      manual_o        <= 1'b0;
      prbs15_o        <= 1'b0;
      short_o         <= 1'b0;
      trim_limit_o    <= TrimLimReset;
      timeout_trim_o  <= TimeoutTrimReset;
      timeout_level_o <= TimeoutLevelReset;
      timeout_scan_o  <= TimeoutScanReset;
      cubic_o         <= CubicReset;
      manual_ctle_o   <= '0;
      manual_code_o   <= '0;
    end else begin
      if (!manual_o) begin
        manual_ctle_o <= ctle_code_i;
        manual_code_o <= code_i;
      end
      if (write_i) begin
        unique case (addr_i)
          AddrCtrl: begin
            start_o  <= wdata_i[CtrlStart];
            manual_o <= wdata_i[CtrlManual];
            prbs15_o <= wdata_i[CtrlPrbs15];
            short_o  <= wdata_i[CtrlShort];
          end
          AddrCtle: begin
            if (manual_o) begin
              manual_ctle_o <= wdata_i[3:0];
            end
          end
          AddrTrimLim:  trim_limit_o    <= wdata_i[7:0];
          AddrTimeout0: timeout_trim_o  <= wdata_i[15:0];
          AddrTimeout1: timeout_level_o <= wdata_i[15:0];
          AddrTimeout2: timeout_scan_o  <= wdata_i[15:0];
          AddrCubic:    cubic_o         <= wdata_i[12:0];
          default: begin
            if (code_space && manual_o) begin
              manual_code_o[index] <= wdata_i[8:0];
            end
          end
        endcase
      end
    end
  end

  // reads
  always_comb begin
    rdata_o = '0;
    unique case (addr_i)
      AddrCtrl:     rdata_o = {28'd0, short_o, prbs15_o, manual_o, start_o};
      AddrStatus:   rdata_o = {8'd0, trim_error_i, 5'd0, fail_state_i, 2'd0, timeout_flag_i, trim_flag_i,
                               trained_i, state_i};
      AddrCtle:     rdata_o = {28'd0, ctle_code_i};
      AddrLevel:    rdata_o = {4'd0, level_bottom_i, 4'd0, level_top_i};
      AddrEye:      rdata_o = {12'd0, best_code_i, {6{eye_i[9]}}, eye_i};
      AddrTrimLim:  rdata_o = {24'd0, trim_limit_o};
      AddrTimeout0: rdata_o = {16'd0, timeout_trim_o};
      AddrTimeout1: rdata_o = {16'd0, timeout_level_o};
      AddrTimeout2: rdata_o = {16'd0, timeout_scan_o};
      AddrPrbsErr:  rdata_o = prbs_errors_i;
      AddrPrbsSym:  rdata_o = prbs_symbols_i;
      AddrCubic:    rdata_o = 32'($signed(cubic_o));
      default: begin
        if (code_space) begin
          rdata_o = 32'($signed(code_i[index]));
        end else if (trim_space) begin
          rdata_o = 32'($signed(trim_i[index]));
        end
      end
    endcase
  end

endmodule : rx_ctrl_regs
