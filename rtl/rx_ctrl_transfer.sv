module rx_ctrl_transfer (
  input  logic            clk_i,
  input  logic            rst_ni,
  input  logic            start_i,
  input  logic [1:0]      forward_i,
  input  logic [12:0]     cubic_i,    // c in 2^-30 per code^2, range: [-4096, +4095]
  input  logic [1:0][11:0] code_i,    // 1/16 code, range: [0, 4095]
  input  logic [1:0][20:0] target_i,  // 2^-12 code, range: [0, 2^21 - 1]
  output logic [1:0][11:0] code_o,    // 1/16 code, range: [0, 4095]
  output logic [1:0][20:0] linear_o,  // 2^-12 code, range: [0, 2^21 - 1]
  output logic            done_o
);

  // k is built from its top bit down, one bit a clock, with the step s halved each time. Forward,
  // the bits are those of code_i and linear_o ends at k (1 + c k^2). Inverse, a bit is kept while
  // k (1 + c k^2) stays at or below target_i.
  // The cubic term moves by forward differences, so a step takes adders and fixed shifts only:
  // cube c k^3, square c k^2 s, single c k s^2 and step c s^3, each in 2^-12 code. All four
  // carry the sign of c. Over the register's range 1 + 3 c k^2 stays above 1/4 up to code 255, so
  // the transfer rises over every code and its inverse is a plain bit search.
  // The trial's sum stays within its 22 bits for every code and c, so the comparison takes the
  // sign of the target less the three terms as one sum rather than waiting for the trial's sum.
  // A bit takes two clocks: the increment is registered on the first, and the trial, the
  // comparison and the updates follow on the second. Two maps run at once, each on the clock
  // that the other spends on its increment, so the pair takes 26 clocks.
  localparam logic [3:0] TopBit = 4'd11;

  typedef logic signed [19:0] term_t;

  logic [1:0][11:0] code_q;
  logic [1:0][20:0] linear_q;
  term_t            cube_q [2];
  term_t            square_q [2];
  term_t            single_q [2];
  term_t            step_q [2];
  logic [1:0][3:0]  bit_q;
  logic [1:0]       active_q;
  logic             first_q;
  logic             staged_q;
  term_t            increment_q;

  // first stage on map first_q, second stage on the other one
  logic        second;
  logic [11:0] given_code;
  logic [3:0]  given_bit;
  logic [11:0] trial_code;
  logic [20:0] trial_linear;
  logic signed [22:0] margin;
  logic        keep;
  term_t       increment;

  assign second       = !first_q;
  assign increment    = 20'sd3 * square_q[first_q] + 20'sd3 * single_q[first_q] + step_q[first_q];
  assign given_code   = code_i[second];
  assign given_bit    = bit_q[second];
  assign trial_code   = code_q[second] | (12'd1 << given_bit);
  assign trial_linear = 21'($signed({2'b00, trial_code, 8'd0}) + 22'(cube_q[second]) + 22'(increment_q));
  assign margin       = $signed({2'b00, target_i[second]}) - $signed({3'b000, trial_code, 8'd0}) -
                        23'(cube_q[second]) - 23'(increment_q);
  assign keep         = forward_i[second] ? given_code[given_bit] : margin >= 23'sd0;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_q      <= '0;
      linear_q    <= '0;
      bit_q       <= {TopBit, TopBit};
      active_q    <= '0;
      first_q     <= 1'b0;
      staged_q    <= 1'b0;
      increment_q <= '0;
      for (int map = 0; map < 2; map++) begin
        cube_q[map]   <= '0;
        square_q[map] <= '0;
        single_q[map] <= '0;
        step_q[map]   <= '0;
      end
    end else if (start_i) begin
      code_q      <= '0;
      linear_q    <= '0;
      bit_q       <= {TopBit, TopBit};
      active_q    <= 2'b11;
      first_q     <= 1'b0;
      staged_q    <= 1'b0;
      for (int map = 0; map < 2; map++) begin
        cube_q[map]   <= '0;
        square_q[map] <= '0;
        single_q[map] <= '0;
        step_q[map]   <= term_t'($signed(cubic_i)) <<< 3;
      end
    end else if (active_q != '0) begin
      increment_q <= increment;
      staged_q    <= active_q[first_q];
      first_q     <= second;

      if (staged_q) begin
        if (keep) begin
          code_q[second]   <= trial_code;
          linear_q[second] <= trial_linear;
          cube_q[second]   <= (cube_q[second] + increment_q);
          square_q[second] <= (square_q[second] + (single_q[second] << 1) + step_q[second]) >>> 1;
          single_q[second] <= (single_q[second] + step_q[second]) >>> 2;
        end else begin
          square_q[second] <= square_q[second] >>> 1;
          single_q[second] <= single_q[second] >>> 2;
        end

        // s halves for the next bit
        step_q[second] <= step_q[second] >>> 3;

        if (bit_q[second] == '0) begin
          active_q[second] <= 1'b0;
        end else begin
          bit_q[second] <= bit_q[second] - 4'd1;
        end
      end
    end
  end

  assign code_o   = code_q;
  assign linear_o = linear_q;
  assign done_o   = active_q == '0;

endmodule : rx_ctrl_transfer
