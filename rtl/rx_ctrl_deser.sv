module rx_ctrl_deser (
  input  logic        clk250_i,
  input  logic        clk125_i,
  input  logic        rst_ni,
  input  logic [7:0]  data_e_i,
  input  logic [7:0]  data_o_i,
  input  logic        err_e_i,
  input  logic        err_o_i,
  output logic [31:0] word_o,
  output logic [3:0]  err_word_o
);

  logic [17:0] newer_q, older_q;

  function automatic logic [15:0] interleave(logic [7:0] even, logic [7:0] odd);
    logic [15:0] half;
    for (int j = 0; j < 4; j++) begin
      half[4*j +: 2]   = even[2*j +: 2];
      half[4*j+2 +: 2] = odd[2*j +: 2];
    end
    return half;
  endfunction

  // two loads of clk250, taken on the falling edge so both are stable when clk125 rises
  always_ff @(negedge clk250_i or negedge rst_ni) begin
    if (!rst_ni) begin
      newer_q <= '0;
      older_q <= '0;
    end else begin
      older_q <= newer_q;
      newer_q <= {err_o_i, err_e_i, data_o_i, data_e_i};
    end
  end

  // 2:1 to the word, first symbol in time in the low bits
  always_ff @(posedge clk125_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_o     <= '0;
      err_word_o <= '0;
    end else begin
      word_o     <= {interleave(newer_q[7:0], newer_q[15:8]), interleave(older_q[7:0], older_q[15:8])};
      err_word_o <= {newer_q[17:16], older_q[17:16]};
    end
  end

endmodule : rx_ctrl_deser
