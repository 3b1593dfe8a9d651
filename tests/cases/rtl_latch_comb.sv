module rtl_latch_comb (
  input  logic       enable_i,
  input  logic [3:0] value_i,
  output logic [3:0] value_o
);

  // deliberately incomplete: value_o holds while enable_i is low, which infers a latch
  always_comb begin
    if (enable_i) begin
      value_o = value_i;
    end
  end

endmodule : rtl_latch_comb
