module rx_ctrl_search (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       load_i,
  input  logic [9:0] low_i,     // range: [-512, +511]
  input  logic [9:0] high_i,    // range: [-512, +511]
  input  logic       step_i,
  input  logic       hit_i,
  output logic [9:0] probe_o,   // range: [-512, +511]
  output logic [9:0] result_o,  // range: [-512, +511]
  output logic       done_o
);

  // smallest code in [low, high] at which hit_i holds, or high if none below it does
  logic signed [9:0] low_q, low_d, high_q, high_d;
  assign probe_o  = 10'((11'(low_q) + 11'(high_q)) >>> 1);
  assign result_o = low_q;
  assign done_o   = low_q >= high_q;

  always_comb begin
    low_d  = low_q;
    high_d = high_q;
    if (load_i) begin
      low_d  = low_i;
      high_d = high_i;
    end else if (step_i && !done_o) begin
      if (hit_i) begin
        high_d = probe_o;
      end else begin
        low_d = probe_o + 10'sd1;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      low_q  <= '0;
      high_q <= '0;
    end else begin
      low_q  <= low_d;
      high_q <= high_d;
    end
  end

endmodule : rx_ctrl_search
