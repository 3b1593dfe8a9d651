module rx_ctrl_tdac (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [8:0]  code_i,   // range: [-256, +255]
  output logic [14:0] seg_o,
  output logic [4:0]  bin_o
);

  logic [3:0]  top;
  logic [14:0] seg_d;

  // top four bits of the offset-binary code, code + 256
  assign top = {~code_i[8], code_i[7:5]};

  // thermometer of 32-unit segments
  always_comb begin
    for (int k = 0; k < 15; k++) begin
      seg_d[k] = top > 4'(k);
    end
  end

  // The tdac latches these lines through equal paths with no decoder of its own, so every line
  // must leave a flip-flop directly. Reset holds the lines of code 0.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      seg_o <= 15'h00ff;
      bin_o <= '0;
    end else begin
      seg_o <= seg_d;
      bin_o <= code_i[4:0];
    end
  end

endmodule : rx_ctrl_tdac
