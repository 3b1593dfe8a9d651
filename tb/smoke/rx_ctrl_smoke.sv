`timescale 1ps / 1ps

module rx_ctrl_smoke;

  import rx_ctrl_pkg::*;

  logic        clk250 = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  data_e, data_o;
  logic        err_e, err_o;
  logic        clk125;
  logic [31:0] word;
  logic [7:0]  reg_addr = '0;
  logic        reg_write = 1'b0;
  logic [31:0] reg_wdata = '0;
  logic [31:0] reg_rdata;
  logic [3:0]  ctle_code;
  logic        short_en;
  logic [7:0][14:0] seg;
  logic [7:0][4:0]  bin;
  logic [7:0][8:0] code;

  int failures = 0;
  string name;

  always #2000 clk250 = ~clk250;

  rx_ctrl u_dut (
    .clk250_i     (clk250),
    .rst_ni       (rst_n),
    .data_e_i     (data_e),
    .data_o_i     (data_o),
    .err_e_i      (err_e),
    .err_o_i      (err_o),
    .clk125_o     (clk125),
    .word_o       (word),
    .reg_addr_i   (reg_addr),
    .reg_write_i  (reg_write),
    .reg_wdata_i  (reg_wdata),
    .reg_rdata_o  (reg_rdata),
    .ctle_code_o  (ctle_code),
    .short_en_o   (short_en),
    .seg_hi_e_o   (seg[0]),
    .bin_hi_e_o   (bin[0]),
    .seg_mid_e_o  (seg[1]),
    .bin_mid_e_o  (bin[1]),
    .seg_lo_e_o   (seg[2]),
    .bin_lo_e_o   (bin[2]),
    .seg_err_e_o  (seg[3]),
    .bin_err_e_o  (bin[3]),
    .seg_hi_o_o   (seg[4]),
    .bin_hi_o_o   (bin[4]),
    .seg_mid_o_o  (seg[5]),
    .bin_mid_o_o  (bin[5]),
    .seg_lo_o_o   (seg[6]),
    .bin_lo_o_o   (bin[6]),
    .seg_err_o_o  (seg[7]),
    .bin_err_o_o  (bin[7])
  );

  smoke_frontend u_frontend (
    .clk250_i     (clk250),
    .ctle_code_i  (ctle_code),
    .short_en_i   (short_en),
    .seg_i        (seg),
    .bin_i        (bin),
    .code_o       (code),
    .data_e_o     (data_e),
    .data_o_o     (data_o),
    .err_e_o      (err_e),
    .err_o_o      (err_o)
  );

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", name, message);
    end
  endtask

  task automatic write_register(input logic [7:0] address, input logic [31:0] value);
    @(negedge clk125);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk125);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] value);
    @(negedge clk125);
    reg_addr = address;
    #1;
    value = reg_rdata;
  endtask

  // words spent in each state from the start bit
  int words [8];
  int total;

  task automatic run_until_settled(input int limit);
    for (int s = 0; s < 8; s++) words[s] = 0;
    total = 0;
    while (total < limit) begin
      @(posedge clk125);
      #1;
      words[u_dut.state]++;
      total++;
      if (u_dut.state == StFail || u_dut.state == StAdapt) break;
    end
  endtask

  function automatic bit outputs_known();
    bit known;
    known = !$isunknown(word) && !$isunknown(clk125) && !$isunknown(ctle_code) && !$isunknown(short_en) &&
            !$isunknown(reg_rdata);
    for (int ch = 0; ch < 8; ch++) begin
      if ($isunknown(code[ch])) known = 0;
    end
    return known;
  endfunction

  task automatic start_run();
    rst_n = 1'b0;
    repeat (4) @(posedge clk250);
    #100;
    check(outputs_known(), "output unknown in reset");
    @(negedge clk250);
    rst_n = 1'b1;
    repeat (4) @(posedge clk125);
    check(outputs_known(), "output unknown after reset");
    write_register(AddrCtrl, 32'h1);
  endtask

  // smallest code whose threshold lies at or above the offset, through the DAC's transfer
  function automatic int expected_trim(real offset);
    int t;
    t = -40;
    while (!(offset <= t * (1.0 + u_frontend.cubic * t * t) + 0.5)) t++;
    return t;
  endfunction

  // a level in 1/16 code against a level in LSB, through the DAC's transfer
  function automatic bit level_within(logic [11:0] level, real expected, real tolerance);
    real k;
    k = level / 16.0;
    return k * (1.0 + u_frontend.cubic * k * k) + 0.5 > expected - tolerance &&
           k * (1.0 + u_frontend.cubic * k * k) + 0.5 < expected + tolerance;
  endfunction

  task automatic check_trims(input int tolerance);
    logic [31:0] value;
    for (int ch = 0; ch < 8; ch++) begin
      read_register(AddrTrim0 + 8'(4 * ch), value);
      if ($signed(value) < expected_trim(u_frontend.offset[ch]) - tolerance ||
          $signed(value) > expected_trim(u_frontend.offset[ch]) + tolerance) begin
        check(0, $sformatf("trim %0d is %0d for offset %0.2f", ch, $signed(value),
                           u_frontend.offset[ch]));
      end
    end
  endtask

  task automatic case_train();
    logic [31:0] value, errors, symbols;
    int seed = 11;
    name = "train";
    for (int ch = 0; ch < 8; ch++) u_frontend.offset[ch] = $dist_uniform(seed, -2500, 2500) / 100.0;
    start_run();
    run_until_settled(8000);
    $display("%s: TRIM %0d, LEVEL %0d, SCAN %0d words", name, words[StTrim], words[StLevel], words[StScan]);
    check(u_dut.state == StAdapt, $sformatf("state %0d instead of ADAPT", u_dut.state));
    check_trims(1);
    read_register(AddrEye, value);
    $display("%s: best code %0d, worst eye %0d codes", name, value[19:16], $signed(value[15:0]));
    check(value[19:16] >= 9 && value[19:16] <= 11, "best CTLE code not within 1 of 10");
    repeat (1000) @(posedge clk125);
    read_register(AddrLevel, value);
    $display("%s: Lt %0.2f, Lb %0.2f codes", name, value[11:0] / 16.0, value[27:16] / 16.0);
    check(level_within(value[11:0], 150.0, 5.0), "Lt not within 5 LSB of 150");
    check(level_within(value[27:16], 150.0, 5.0), "Lb not within 5 LSB of 150");

    // checker on the word
    write_register(AddrPrbsErr, 0);
    write_register(AddrPrbsSym, 0);
    repeat (200) @(posedge clk125);
    read_register(AddrPrbsErr, errors);
    read_register(AddrPrbsSym, symbols);
    $display("%s: %0d errors in %0d symbols", name, errors, symbols);
    check(errors == 0, "errors counted on a clean stream");
    check(symbols >= 3200 && symbols <= 3216, "symbol count off");
    u_frontend.flip_next = 1'b1;
    repeat (8) @(posedge clk125);
    read_register(AddrPrbsErr, errors);
    check(errors == 3, $sformatf("one flipped bit counted %0d times, not 3", errors));

    read_register(AddrStatus, value);
    check(value[3] == 1'b1 && value[2:0] == 3'(StAdapt), "STATUS does not show trained in ADAPT");

    // ADAPT has no time-out
    write_register(AddrTimeout0, 16);
    write_register(AddrTimeout1, 16);
    write_register(AddrTimeout2, 16);
    repeat (200) @(posedge clk125);
    read_register(AddrStatus, value);
    check(value[2:0] == 3'(StAdapt) && value[5] == 1'b0, "ADAPT timed out");

    // PRBS15
    u_frontend.prbs15 = 1'b1;
    write_register(AddrCtrl, 32'h5);
    repeat (4) @(posedge clk125);
    write_register(AddrPrbsErr, 0);
    repeat (200) @(posedge clk125);
    read_register(AddrPrbsErr, errors);
    check(errors == 0, $sformatf("%0d errors counted on a clean PRBS15 stream", errors));
    u_frontend.flip_next = 1'b1;
    repeat (8) @(posedge clk125);
    read_register(AddrPrbsErr, errors);
    check(errors == 3, $sformatf("one flipped PRBS15 bit counted %0d times, not 3", errors));
    u_frontend.prbs15 = 1'b0;

    // manual mode keeps the trained codes, then takes written ones
    begin
      logic [8:0] trained_code;
      logic [3:0] trained_ctle;
      trained_code = code[ChMidO];
      trained_ctle = ctle_code;
      write_register(AddrCtrl, 32'h3);
      repeat (2) @(posedge clk125);
      check(code[ChMidO] == trained_code && ctle_code == trained_ctle, "manual mode changed the codes");
      write_register(AddrCode0 + 8'(4 * ChMidO), 32'h1f0);
      write_register(AddrCtle, 32'h3);
      repeat (2) @(posedge clk125);
      check(code[ChMidO] == 9'h1f0 && ctle_code == 4'd3, "manual codes not applied");
      read_register(AddrCode0 + 8'(4 * ChMidO), value);
      check(value == 32'hfffffff0, $sformatf("CODE%0d reads %h", ChMidO, value));
      write_register(AddrCtrl, 32'h0);
      write_register(AddrCtle, 32'h5);
      repeat (2) @(posedge clk125);
      check(ctle_code == 4'd0, "CTLE written outside manual mode");
    end
  endtask

  task automatic case_trim_flag(input real offset);
    logic [31:0] value;
    name = $sformatf("trim %0.1f codes", offset);
    for (int ch = 0; ch < 8; ch++) u_frontend.offset[ch] = 0.0;
    u_frontend.offset[ChMidO] = offset;
    start_run();
    run_until_settled(8000);
    read_register(AddrStatus, value);
    check(value[2:0] == 3'(StFail), "no FAIL");
    check(value[4] == 1'b1, "no trim-error flag");
    check(value[23:16] == 8'(1 << ChMidO), $sformatf("trim_error is %b", value[23:16]));
    check(value[10:8] == 3'(StTrim), "fail state is not TRIM");
    check(value[3] == 1'b0, "trained is set");
  endtask

  task automatic case_trim_pass(input real offset);
    name = $sformatf("trim %0.1f codes", offset);
    for (int ch = 0; ch < 8; ch++) u_frontend.offset[ch] = ch % 2 == 0 ? offset : -offset;
    start_run();
    run_until_settled(8000);
    check(u_dut.state != StFail || u_dut.u_seq.trim_flag_q == 1'b0, "trim error raised");
    check_trims(1);
  endtask

  task automatic case_silent();
    logic [31:0] value;
    name = "silent";
    for (int ch = 0; ch < 8; ch++) u_frontend.offset[ch] = 0.0;
    u_frontend.sending = 1'b0;
    start_run();
    run_until_settled(8000);
    read_register(AddrStatus, value);
    check(value[2:0] == 3'(StFail) && value[5] == 1'b1 && value[10:8] == 3'(StLevel),
          $sformatf("STATUS %h, not a LEVEL time-out", value));
    u_frontend.sending = 1'b1;
  endtask

  // code k of a DAC whose threshold lies at k (1 + c k^2) LSB, and its inverse by bisection
  function automatic real bent(real k, real c);
    return k * (1.0 + c * k * k);
  endfunction

  function automatic real unbent(real target, real c);
    real low, high;
    low  = 0.0;
    high = 2.0 * target;
    repeat (40) begin
      if (bent((low + high) / 2.0, c) > target) high = (low + high) / 2.0;
      else low = (low + high) / 2.0;
    end
    return low;
  endfunction

  // a code rounded from the value, with a sixteenth of a code for the bend's resolution
  function automatic bit near(int code, real value);
    return code - value <= 0.5625 && value - code <= 0.5625;
  endfunction

  task automatic case_start_low();
    logic [31:0] value;
    real c, upper;
    name = "start low";
    rst_n = 1'b0;
    repeat (4) @(posedge clk250);
    rst_n = 1'b1;
    repeat (300) @(posedge clk125);
    read_register(AddrStatus, value);
    check(value == 32'(StReset), $sformatf("STATUS %h with start low", value));
    check(short_en == 1'b0 && ctle_code == 4'd0, "RESET does not hold short_en low and CTLE code 0");
    read_register(AddrCubic, value);
    c = $signed(value) * 2.0 ** -30;
    upper = unbent(bent(140.0, c) * 2.0 / 3.0, c);
    $display("%s: CUBIC %0d, upper threshold %0.3f codes at the nominal levels", name, $signed(value), upper);
    check(near($signed(code[ChHiE]), upper) && near($signed(code[ChLoE]), -upper) && $signed(code[ChMidE]) == 0 &&
          $signed(code[ChErrE]) == 140 && $signed(code[ChErrO]) == -140,
          $sformatf("RESET codes %0d, %0d, %0d, %0d, %0d are not nominal", $signed(code[ChHiE]),
                    $signed(code[ChMidE]), $signed(code[ChLoE]), $signed(code[ChErrE]), $signed(code[ChErrO])));
  endtask

  initial begin
    case_start_low();
    case_train();
    case_trim_flag(80.0 / 2.28);
    case_trim_flag(-80.0 / 2.28);
    case_trim_pass(64.0 / 2.06);
    case_silent();
    name = "lines";
    check(u_frontend.broken_lines == 0,
          $sformatf("segment lines not a thermometer in %0d channel periods", u_frontend.broken_lines));
    if (failures == 0) $display("PASS");
    else $display("FAILED %0d checks", failures);
    $finish;
  end

endmodule
