module rtl_latch_level (
  input  logic       enable_i,
  input  logic [3:0] value_i,
  output logic [3:0] value_o
);

  // deliberately a level-sensitive latch
  always_latch begin
    if (enable_i) begin
      value_o = value_i;
    end
  end

endmodule : rtl_latch_level
