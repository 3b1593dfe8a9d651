`timescale 1ps / 1ps

// drives recorded demultiplexer loads into rx_ctrl and prints each word
module rx_ctrl_word;

  logic        clk250 = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  data_e = '0, data_o = '0;
  logic        clk125;
  logic [31:0] word;
  logic [15:0] loads [4096];
  int          count;
  string       path;

  always #2000 clk250 = ~clk250;

  rx_ctrl u_dut (
    .clk250_i     (clk250),
    .rst_ni       (rst_n),
    .data_e_i     (data_e),
    .data_o_i     (data_o),
    .err_e_i      (1'b0),
    .err_o_i      (1'b0),
    .clk125_o     (clk125),
    .word_o       (word),
    .reg_addr_i   (8'h00),
    .reg_write_i  (1'b0),
    .reg_wdata_i  (32'h0),
    .reg_rdata_o  (),
    .ctle_code_o  (),
    .short_en_o   (),
    .seg_hi_e_o   (),
    .bin_hi_e_o   (),
    .seg_mid_e_o  (),
    .bin_mid_e_o  (),
    .seg_lo_e_o   (),
    .bin_lo_e_o   (),
    .seg_err_e_o  (),
    .bin_err_e_o  (),
    .seg_hi_o_o   (),
    .bin_hi_o_o   (),
    .seg_mid_o_o  (),
    .bin_mid_o_o  (),
    .seg_lo_o_o   (),
    .bin_lo_o_o   (),
    .seg_err_o_o  (),
    .bin_err_o_o  ()
  );

  always @(posedge clk125) begin
    if (rst_n) $display("word %h", word);
  end

  initial begin
    if (!$value$plusargs("loads=%s", path) || !$value$plusargs("count=%d", count)) begin
      $display("ERROR: +loads=FILE and +count=N are required");
      $finish;
    end
    $readmemh(path, loads, 0, count - 1);
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk250);
    rst_n = 1'b1;
    for (int n = 0; n < count; n++) begin
      @(posedge clk250);
      #500;
      {data_o, data_e} = loads[n];
    end
    repeat (4) @(posedge clk250);
    $finish;
  end

endmodule
