package rx_ctrl_pkg;

  // sequencer states, as read in STATUS.state
  typedef enum logic [2:0] {
    StReset = 3'd0,
    StTrim  = 3'd1,
    StLevel = 3'd2,
    StScan  = 3'd3,
    StAdapt = 3'd4,
    StFail  = 3'd5
  } state_e;

  // slicer channels, in the order of CODE0 to CODE7 and TRIM0 to TRIM7
  localparam int unsigned NumChannels = 8;
  localparam int unsigned ChHiE  = 0;
  localparam int unsigned ChMidE = 1;
  localparam int unsigned ChLoE  = 2;
  localparam int unsigned ChErrE = 3;
  localparam int unsigned ChHiO  = 4;
  localparam int unsigned ChMidO = 5;
  localparam int unsigned ChLoO  = 6;
  localparam int unsigned ChErrO = 7;

  // register byte addresses
  localparam logic [7:0] AddrCtrl     = 8'h00;
  localparam logic [7:0] AddrStatus   = 8'h04;
  localparam logic [7:0] AddrCtle     = 8'h08;
  localparam logic [7:0] AddrLevel    = 8'h0c;
  localparam logic [7:0] AddrEye      = 8'h10;
  localparam logic [7:0] AddrTrimLim  = 8'h14;
  localparam logic [7:0] AddrTimeout0 = 8'h18;
  localparam logic [7:0] AddrTimeout1 = 8'h1c;
  localparam logic [7:0] AddrTimeout2 = 8'h20;
  localparam logic [7:0] AddrPrbsErr  = 8'h24;
  localparam logic [7:0] AddrPrbsSym  = 8'h28;
  localparam logic [7:0] AddrCubic    = 8'h2c;
  localparam logic [7:0] AddrCode0    = 8'h40;
  localparam logic [7:0] AddrTrim0    = 8'h60;

  // CTRL bits
  localparam int unsigned CtrlStart  = 0;
  localparam int unsigned CtrlManual = 1;
  localparam int unsigned CtrlPrbs15 = 2;
  localparam int unsigned CtrlShort  = 3;

  // Gray symbols as {msb, lsb}
  localparam logic [1:0] SymTop      = 2'b10;
  localparam logic [1:0] SymUpper    = 2'b11;
  localparam logic [1:0] SymLower    = 2'b01;
  localparam logic [1:0] SymBottom   = 2'b00;

  // saturate to the 9-bit DAC range
  function automatic logic [8:0] saturate(logic signed [10:0] value);
    if (value > 11'sd255) begin
      return 9'h0ff;
    end else if (value < -11'sd256) begin
      return 9'h100;
    end
    return value[8:0];
  endfunction

endpackage : rx_ctrl_pkg
