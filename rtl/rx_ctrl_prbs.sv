module rx_ctrl_prbs (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [31:0] word_i,
  input  logic        prbs15_i,
  input  logic        clear_errors_i,
  input  logic        clear_symbols_i,
  output logic [31:0] errors_o,
  output logic [31:0] symbols_o
);

  logic [14:0] history_q;
  logic [46:0] stream;
  logic [31:0] mismatch;
  logic [5:0]  mismatch_count, count_q;
  logic        cleared_q;
  logic [32:0] errors_sum, symbols_sum;

  // self-synchronising check
  // each bit is predicted from the received bits 6 and 7 (PRBS7) or 14 and 15 (PRBS15) before it,
  // so a wrong bit is counted once itself and once at each of the two taps it reaches. A symbol
  // error to a neighbouring level, or between the outer levels, flips one Gray bit and counts 3.
  // One that skips a level flips both bits and counts 4, because the two flips cancel at one tap.
  assign stream = {word_i, history_q};

  always_comb begin
    for (int n = 0; n < 32; n++) begin
      if (prbs15_i) begin
        mismatch[n] = stream[n + 15] ^ stream[n] ^ stream[n + 1];
      end else begin
        mismatch[n] = stream[n + 15] ^ stream[n + 8] ^ stream[n + 9];
      end
    end
  end

  always_comb begin
    mismatch_count = '0;
    for (int n = 0; n < 32; n++) begin
      mismatch_count = mismatch_count + 6'(mismatch[n]);
    end
  end

  // saturating counts
  // A word's mismatches are added on the clock after they are counted, so the word that meets a
  // clear is dropped through cleared_q, as it was dropped when the count was added at once.
  assign errors_sum  = {1'b0, errors_o} + 33'(count_q);
  assign symbols_sum = {1'b0, symbols_o} + 33'd16;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= '0;
      count_q   <= '0;
      cleared_q <= 1'b0;
      errors_o  <= '0;
      symbols_o <= '0;
    end else begin
      history_q <= word_i[31:17];
      count_q   <= mismatch_count;
      cleared_q <= clear_errors_i;
      if (clear_errors_i || cleared_q) begin
        errors_o <= '0;
      end else begin
        errors_o <= errors_sum[32] ? '1 : errors_sum[31:0];
      end
      if (clear_symbols_i) begin
        symbols_o <= '0;
      end else begin
        symbols_o <= symbols_sum[32] ? '1 : symbols_sum[31:0];
      end
    end
  end

endmodule : rx_ctrl_prbs
