module rx_ctrl #(
  parameter int unsigned LevelNominal      = 140,
  parameter int unsigned SettleWords       = 4,
  parameter int unsigned TrimVotes         = 64,
  parameter int unsigned LevelUpdates      = 160,
  parameter int unsigned ScanUpdates       = 32,
  parameter int unsigned EdgeWords         = 16,
  parameter int unsigned ScanCenter        = 7,
  parameter int unsigned ScanCoarse        = 5,
  parameter logic [7:0]  TrimLimReset      = 8'd33,
  parameter logic [15:0] TimeoutTrimReset  = 16'd512,
  parameter logic [15:0] TimeoutLevelReset = 16'd1024,
  parameter logic [15:0] TimeoutScanReset  = 16'd6144,
  // c of -2.2e-7 per code^2 lies midway between the transfers fitted at ss (-3.87e-7) and ff
  // (-6.8e-8). Before rounding it keeps every threshold within 2.9 mV of its voltage midpoint at
  // each corner's transfer, and within 1.9 mV while both levels stay at or below 220 codes.
  parameter logic [12:0] CubicReset        = -13'sd236
) (
  input  logic        clk250_i,
  input  logic        rst_ni,

  input  logic [7:0]  data_e_i,
  input  logic [7:0]  data_o_i,
  input  logic        err_e_i,
  input  logic        err_o_i,

  output logic        clk125_o,
  output logic [31:0] word_o,

  input  logic [7:0]  reg_addr_i,
  input  logic        reg_write_i,
  input  logic [31:0] reg_wdata_i,
  output logic [31:0] reg_rdata_o,

  output logic [3:0]  ctle_code_o,
  output logic        short_en_o,
  output logic [14:0] seg_hi_e_o,
  output logic [4:0]  bin_hi_e_o,
  output logic [14:0] seg_mid_e_o,
  output logic [4:0]  bin_mid_e_o,
  output logic [14:0] seg_lo_e_o,
  output logic [4:0]  bin_lo_e_o,
  output logic [14:0] seg_err_e_o,
  output logic [4:0]  bin_err_e_o,
  output logic [14:0] seg_hi_o_o,
  output logic [4:0]  bin_hi_o_o,
  output logic [14:0] seg_mid_o_o,
  output logic [4:0]  bin_mid_o_o,
  output logic [14:0] seg_lo_o_o,
  output logic [4:0]  bin_lo_o_o,
  output logic [14:0] seg_err_o_o,
  output logic [4:0]  bin_err_o_o
);

  import rx_ctrl_pkg::*;

  logic [1:0]      reset_q;
  logic            rst_n;
  logic            clk125_q, clk125;
  logic [3:0]      err_word;

  logic            start, manual, prbs15, short_override;
  logic [7:0]      trim_limit;
  logic [15:0]     timeout_trim, timeout_level, timeout_scan;
  logic [12:0]     cubic;
  logic [3:0]      manual_ctle;
  logic [7:0][8:0] manual_code;
  logic            clear_errors, clear_symbols;
  logic [31:0]     prbs_errors, prbs_symbols;

  state_e          state, fail_state;
  logic            trained, trim_flag, timeout_flag;
  logic [7:0]      trim_error;
  logic            seq_short;
  logic [3:0]      seq_ctle, best_code;
  logic [7:0][8:0] seq_code, trim;
  logic [11:0]     level_top, level_bottom;
  logic [9:0]      eye;

  logic [3:0]      ctle_d, ctle_q;
  logic            short_d, short_q;
  logic [7:0][8:0] code_d;
  logic [7:0][14:0] seg_q;
  logic [7:0][4:0] bin_q;

  // reset released on a rising clk250 edge, half a period before the next sampling edge
  always_ff @(posedge clk250_i or negedge rst_ni) begin
    if (!rst_ni) begin
      reset_q <= '0;
    end else begin
      reset_q <= {reset_q[0], 1'b1};
    end
  end

  assign rst_n = reset_q[1];

  // word clock
  always_ff @(posedge clk250_i or negedge rst_n) begin
    if (!rst_n) begin
      clk125_q <= 1'b0;
    end else begin
      clk125_q <= ~clk125_q;
    end
  end

  rx_ctrl_clock_buffer u_clk125_buffer (
    .clk_i (clk125_q),
    .clk_o (clk125)
  );

  assign clk125_o = clk125;

  rx_ctrl_deser u_deser (
    .clk250_i,
    .clk125_i   (clk125),
    .rst_ni     (rst_n),
    .data_e_i,
    .data_o_i,
    .err_e_i,
    .err_o_i,
    .word_o,
    .err_word_o (err_word)
  );

  rx_ctrl_prbs u_prbs (
    .clk_i           (clk125),
    .rst_ni          (rst_n),
    .word_i          (word_o),
    .prbs15_i        (prbs15),
    .clear_errors_i  (clear_errors),
    .clear_symbols_i (clear_symbols),
    .errors_o        (prbs_errors),
    .symbols_o       (prbs_symbols)
  );

  rx_ctrl_seq #(
    .LevelNominal (LevelNominal),
    .SettleWords  (SettleWords),
    .TrimVotes    (TrimVotes),
    .LevelUpdates (LevelUpdates),
    .ScanUpdates  (ScanUpdates),
    .EdgeWords    (EdgeWords),
    .ScanCenter   (ScanCenter),
    .ScanCoarse   (ScanCoarse)
  ) u_seq (
    .clk_i           (clk125),
    .rst_ni          (rst_n),
    .enable_i        (start && !manual),
    .word_i          (word_o),
    .err_word_i      (err_word),
    .trim_limit_i    (trim_limit),
    .timeout_trim_i  (timeout_trim),
    .timeout_level_i (timeout_level),
    .timeout_scan_i  (timeout_scan),
    .cubic_i         (cubic),
    .state_o         (state),
    .trained_o       (trained),
    .trim_flag_o     (trim_flag),
    .timeout_flag_o  (timeout_flag),
    .fail_state_o    (fail_state),
    .trim_error_o    (trim_error),
    .short_en_o      (seq_short),
    .ctle_code_o     (seq_ctle),
    .code_o          (seq_code),
    .trim_o          (trim),
    .level_top_o     (level_top),
    .level_bottom_o  (level_bottom),
    .eye_o           (eye),
    .best_code_o     (best_code)
  );

  rx_ctrl_regs #(
    .TrimLimReset      (TrimLimReset),
    .TimeoutTrimReset  (TimeoutTrimReset),
    .TimeoutLevelReset (TimeoutLevelReset),
    .TimeoutScanReset  (TimeoutScanReset),
    .CubicReset        (CubicReset)
  ) u_regs (
    .clk_i           (clk125),
    .rst_ni          (rst_n),
    .addr_i          (reg_addr_i),
    .write_i         (reg_write_i),
    .wdata_i         (reg_wdata_i),
    .rdata_o         (reg_rdata_o),
    .start_o         (start),
    .manual_o        (manual),
    .prbs15_o        (prbs15),
    .short_o         (short_override),
    .trim_limit_o    (trim_limit),
    .timeout_trim_o  (timeout_trim),
    .timeout_level_o (timeout_level),
    .timeout_scan_o  (timeout_scan),
    .cubic_o         (cubic),
    .manual_ctle_o   (manual_ctle),
    .manual_code_o   (manual_code),
    .clear_errors_o  (clear_errors),
    .clear_symbols_o (clear_symbols),
    .state_i         (state),
    .trained_i       (trained),
    .trim_flag_i     (trim_flag),
    .timeout_flag_i  (timeout_flag),
    .fail_state_i    (fail_state),
    .trim_error_i    (trim_error),
    .ctle_code_i     (ctle_d),
    .code_i          (code_d),
    .trim_i          (trim),
    .level_top_i     (level_top),
    .level_bottom_i  (level_bottom),
    .eye_i           (eye),
    .best_code_i     (best_code),
    .prbs_errors_i   (prbs_errors),
    .prbs_symbols_i  (prbs_symbols)
  );

  // codes to the analog channels
  // registered on clk250, so every line changes at one phase of the slicer clocks whatever the
  // skew of the clk125 tree
  assign ctle_d  = manual ? manual_ctle : seq_ctle;
  assign code_d  = manual ? manual_code : seq_code;
  assign short_d = seq_short || short_override;

  always_ff @(posedge clk250_i or negedge rst_n) begin
    if (!rst_n) begin
      ctle_q  <= '0;
      short_q <= 1'b0;
    end else begin
      ctle_q  <= ctle_d;
      short_q <= short_d;
    end
  end

  for (genvar ch = 0; ch < NumChannels; ch++) begin : g_tdac
    rx_ctrl_tdac u_tdac (
      .clk_i  (clk250_i),
      .rst_ni (rst_n),
      .code_i (code_d[ch]),
      .seg_o  (seg_q[ch]),
      .bin_o  (bin_q[ch])
    );
  end

  assign ctle_code_o = ctle_q;
  assign short_en_o  = short_q;
  assign seg_hi_e_o  = seg_q[ChHiE];
  assign seg_mid_e_o = seg_q[ChMidE];
  assign seg_lo_e_o  = seg_q[ChLoE];
  assign seg_err_e_o = seg_q[ChErrE];
  assign seg_hi_o_o  = seg_q[ChHiO];
  assign seg_mid_o_o = seg_q[ChMidO];
  assign seg_lo_o_o  = seg_q[ChLoO];
  assign seg_err_o_o = seg_q[ChErrO];
  assign bin_hi_e_o  = bin_q[ChHiE];
  assign bin_mid_e_o = bin_q[ChMidE];
  assign bin_lo_e_o  = bin_q[ChLoE];
  assign bin_err_e_o = bin_q[ChErrE];
  assign bin_hi_o_o  = bin_q[ChHiO];
  assign bin_mid_o_o = bin_q[ChMidO];
  assign bin_lo_o_o  = bin_q[ChLoO];
  assign bin_err_o_o = bin_q[ChErrO];

endmodule : rx_ctrl
