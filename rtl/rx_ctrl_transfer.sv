module rx_ctrl_transfer (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic        forward_i,
  input  logic [12:0] cubic_i,    // c in 2^-30 per code^2, range: [-4096, +4095]
  input  logic [11:0] code_i,     // 1/16 code, range: [0, 4095]
  input  logic [20:0] target_i,   // 2^-12 code, range: [0, 2^21 - 1]
  output logic [11:0] code_o,     // 1/16 code, range: [0, 4095]
  output logic [20:0] linear_o,   // 2^-12 code, range: [0, 2^21 - 1]
  output logic        done_o
);

  // k is built from its top bit down, one bit a clock, with the step s halved each time. Forward,
  // the bits are those of code_i and linear_o ends at k (1 + c k^2). Inverse, a bit is kept while
  // k (1 + c k^2) stays at or below target_i.
  // The cubic term moves by forward differences, so a step takes adders and fixed shifts only:
  // cube c k^3, square c k^2 s, single c k s^2 and step c s^3, each in 2^-12 code. All four
  // carry the sign of c. Over the register's range 1 + 3 c k^2 stays above 1/4 up to code 255, so
  // the transfer rises over every code and its inverse is a plain bit search.
  localparam logic [3:0] TopBit = 4'd11;

  typedef logic signed [19:0] term_t;
  typedef logic signed [21:0] linear_t;

  logic [11:0] code_q, code_d;
  logic [20:0] linear_q, linear_d;
  term_t       cube_q, cube_d, square_q, square_d, single_q, single_d, step_q, step_d;
  logic [3:0]  bit_q, bit_d;
  logic        busy_q, busy_d;

  logic [11:0] trial_code;
  term_t       increment;
  linear_t     trial_linear;
  logic        keep;

  // the next bit tried
  assign increment    = 20'sd3 * square_q + 20'sd3 * single_q + step_q;
  assign trial_code   = code_q | (12'd1 << bit_q);
  assign trial_linear = $signed({2'b00, trial_code, 8'd0}) + 22'(cube_q) + 22'(increment);
  assign keep         = forward_i ? code_i[bit_q] : trial_linear <= $signed({1'b0, target_i});

  always_comb begin
    code_d   = code_q;
    linear_d = linear_q;
    cube_d   = cube_q;
    square_d = square_q;
    single_d = single_q;
    step_d   = step_q;
    bit_d    = bit_q;
    busy_d   = busy_q;

    if (start_i) begin
      code_d   = '0;
      linear_d = '0;
      cube_d   = '0;
      square_d = '0;
      single_d = '0;
      step_d   = term_t'($signed(cubic_i)) <<< 3;
      bit_d    = TopBit;
      busy_d   = 1'b1;
    end else if (busy_q) begin
      if (keep) begin
        code_d   = trial_code;
        linear_d = 21'(trial_linear);
        cube_d   = cube_q + increment;
        square_d = square_q + (single_q << 1) + step_q;
        single_d = single_q + step_q;
      end

      // s halves for the next bit
      square_d = square_d >>> 1;
      single_d = single_d >>> 2;
      step_d   = step_q >>> 3;

      if (bit_q == '0) begin
        busy_d = 1'b0;
      end else begin
        bit_d = bit_q - 4'd1;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_q   <= '0;
      linear_q <= '0;
      cube_q   <= '0;
      square_q <= '0;
      single_q <= '0;
      step_q   <= '0;
      bit_q    <= TopBit;
      busy_q   <= 1'b0;
    end else begin
      code_q   <= code_d;
      linear_q <= linear_d;
      cube_q   <= cube_d;
      square_q <= square_d;
      single_q <= single_d;
      step_q   <= step_d;
      bit_q    <= bit_d;
      busy_q   <= busy_d;
    end
  end

  assign code_o   = code_q;
  assign linear_o = linear_q;
  assign done_o   = !busy_q;

endmodule : rx_ctrl_transfer
