module rx_ctrl_thresholds (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [11:0] top_i,
  input  logic [11:0] bottom_i,
  output logic [8:0]  top_o,         // range: [0, +255]
  output logic [8:0]  upper_o,       // range: [-256, +255]
  output logic [8:0]  level_high_o,  // range: [-256, +255]
  output logic [8:0]  middle_o,      // range: [-256, +255]
  output logic [8:0]  level_low_o,   // range: [-256, +255]
  output logic [8:0]  lower_o,       // range: [-256, +255]
  output logic [8:0]  bottom_o       // range: [-255, 0]
);

  // with d = (Lt + Lb)/3 the thresholds are Lt - d/2, Lt - 3d/2 and -Lb + d/2, and the inner
  // levels Lt - d and -Lb + d. They are worked in 1/256 code, where d/2 is (Lt + Lb) in 1/16 code
  // times 2731/1024, within 0.02 code of the exact value, and rounded to whole codes.
  logic signed [17:0] top, bottom, half_spacing;

  function automatic logic [8:0] round_code(logic signed [17:0] value);
    return 9'((value + 18'sd128) >>> 8);
  endfunction

  assign top          = $signed({2'b00, top_i, 4'd0});
  assign bottom       = $signed({2'b00, bottom_i, 4'd0});
  assign half_spacing = 18'(((25'(top_i) + 25'(bottom_i)) * 25'd2731) >> 10);

  // registered, so the product stays out of the short path to the clk250 code registers
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      top_o        <= '0;
      bottom_o     <= '0;
      middle_o     <= '0;
      upper_o      <= '0;
      lower_o      <= '0;
      level_high_o <= '0;
      level_low_o  <= '0;
    end else begin
      top_o        <= round_code(top);
      bottom_o     <= round_code(-bottom);
      middle_o     <= round_code((top - bottom) >>> 1);
      upper_o      <= round_code(top - half_spacing);
      lower_o      <= round_code(half_spacing - bottom);
      level_high_o <= round_code(top - (half_spacing <<< 1));
      level_low_o  <= round_code((half_spacing <<< 1) - bottom);
    end
  end

endmodule : rx_ctrl_thresholds
