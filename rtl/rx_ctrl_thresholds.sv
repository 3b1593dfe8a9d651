module rx_ctrl_thresholds (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [11:0] top_i,
  input  logic [11:0] bottom_i,
  input  logic [12:0] cubic_i,       // c in 2^-30 per code^2, range: [-4096, +4095]
  input  logic [8:0]  trim_top_i,    // range: [-256, +255]
  input  logic [8:0]  trim_bottom_i, // range: [-256, +255]
  output logic [8:0]  top_o,         // range: [0, +255]
  output logic [8:0]  upper_o,       // range: [-255, +255]
  output logic [8:0]  level_high_o,  // range: [-255, +255]
  output logic [8:0]  middle_o,      // range: [-255, +255]
  output logic [8:0]  level_low_o,   // range: [-255, +255]
  output logic [8:0]  lower_o,       // range: [-255, +255]
  output logic [8:0]  bottom_o       // range: [-255, 0]
);

  // The DAC's threshold at code k lies at k (1 + c k^2) LSB. The thresholds Lt - d/2, Lt - 3d/2,
  // -Lb + d/2 and the inner levels Lt - d and -Lb + d, with d = (Lt + Lb)/3, are taken on that
  // linear scale in passes of 27 clocks: Lt and Lb are mapped onto it, the five midpoints taken
  // there and mapped back to codes. Each output follows the levels on the next clock by
  // interpolation in code space, plus a bend that the last pass left, the difference between
  // its codes and the interpolation at its levels. At the transfers measured on the circuit the
  // bend moves by at most 0.05 code for a code of level, so the levels' steps need not wait for
  // a pass, and a pass that sees the levels at rest places the thresholds exactly.
  // The error slicers apply Lt + t and -Lb + t, with t their trims, and a trim is worth fewer volts
  // near the top of the range, where the transfer compresses, than at code 0 where it was found.
  // So the levels are mapped forward at the codes applied and less the trims, which puts Lt 1.8 mV
  // lower on the long route at ss (trim 16 at code 203) than mapping Lt alone. The trim's own bend,
  // c t^3, stays below 0.02 code within the trim limit and is left out.
  typedef enum logic [1:0] {
    PassStart   = 2'd0,
    PassForward = 2'd1,
    PassInverse = 2'd2
  } pass_e;

  localparam int unsigned Units   = 5;
  localparam int unsigned Upper   = 0;
  localparam int unsigned High    = 1;
  localparam int unsigned Middle  = 2;
  localparam int unsigned Low     = 3;
  localparam int unsigned Lower   = 4;

  typedef logic signed [17:0] fine_t;     // 1/256 code
  typedef logic signed [22:0] scaled_t;   // 2^-12 code

  pass_e                  pass_q, pass_d;
  logic [11:0]            top_q, bottom_q;
  logic [12:0]            cubic_q;
  logic [8:0]             trim_top_q, trim_bottom_q;
  logic                   passed_q, passed_d;
  logic [Units-1:0][20:0] target_q, target_d;
  logic [Units-1:0]       negative_q, negative_d;
  fine_t                  bend_q [Units];
  fine_t                  bend_d [Units];

  logic                   begin_pass;
  logic [Units-1:0]       start, done;
  logic                   forward;
  logic [12:0]            cubic;
  logic [Units-1:0][11:0] unit_code;
  logic [Units-1:0][20:0] unit_linear;
  logic                   unused_linear;

  // interpolation in code space
  // in 1/256 code, where d/2 is (Lt + Lb) in 1/16 code times 2731/1024, within 0.02 code
  function automatic fine_t half_spacing(logic [11:0] top, logic [11:0] bottom);
    return 18'(((25'(top) + 25'(bottom)) * 25'd2731) >> 10);
  endfunction

  function automatic fine_t interpolated(logic [11:0] top, logic [11:0] bottom, fine_t half,
                                        int unsigned unit);
    fine_t high, low;
    high = $signed({2'b00, top, 4'd0});
    low  = $signed({2'b00, bottom, 4'd0});
    unique case (unit)
      Upper:   return high - half;
      High:    return high - (half <<< 1);
      Middle:  return (high - low) >>> 1;
      Low:     return (half <<< 1) - low;
      default: return half - low;
    endcase
  endfunction

  fine_t present_half, passed_half;
  fine_t present [Units];
  fine_t passed [Units];

  assign present_half = half_spacing(top_i, bottom_i);
  assign passed_half  = half_spacing(top_q, bottom_q);

  always_comb begin
    for (int unsigned unit = 0; unit < Units; unit++) begin
      present[unit] = interpolated(top_i, bottom_i, present_half, unit);
      passed[unit]  = interpolated(top_q, bottom_q, passed_half, unit);
    end
  end

  // transfer units
  // units 0 and 1 map Lt and Lb forward, then all five map the targets back, and c is taken on
  // the clock that starts a pass
  assign forward = pass_q != PassInverse;
  assign cubic   = pass_q == PassStart ? cubic_i : cubic_q;

  // levels at the error slicers' codes, within the code range
  function automatic logic [11:0] applied(logic [11:0] level, logic signed [9:0] trim);
    logic signed [14:0] code;
    code = $signed({3'b000, level}) + ($signed(15'(trim)) <<< 4);
    if (code < 15'sd0) begin
      return '0;
    end else if (code > 15'sd4080) begin
      return 12'd4080;
    end
    return code[11:0];
  endfunction

  logic [11:0] applied_top, applied_bottom;

  assign applied_top    = applied(top_q, 10'($signed(trim_top_q)));
  assign applied_bottom = applied(bottom_q, -10'($signed(trim_bottom_q)));

  for (genvar unit = 0; unit < Units; unit++) begin : g_unit
    logic [11:0] level;

    assign level = unit == 0 ? applied_top : applied_bottom;

    rx_ctrl_transfer u_transfer (
      .clk_i,
      .rst_ni,
      .start_i   (start[unit]),
      .forward_i (forward),
      .cubic_i   (cubic),
      .code_i    (level),
      .target_i  (target_q[unit]),
      .code_o    (unit_code[unit]),
      .linear_o  (unit_linear[unit]),
      .done_o    (done[unit])
    );
  end

  assign unused_linear = ^unit_linear[Units-1:2];

  // midpoints on the linear scale, in 2^-12 code
  // a third of the sum is taken as sum * 21846 / 2^16, 1e-5 high, which is 0.007 code at most
  scaled_t            linear_top, linear_bottom, third, sixth;
  scaled_t            midpoint [Units];
  logic signed [40:0] third_product;

  assign linear_top    = $signed({2'b00, unit_linear[0]}) - ($signed(23'($signed(trim_top_q))) <<< 12);
  assign linear_bottom = $signed({2'b00, unit_linear[1]}) + ($signed(23'($signed(trim_bottom_q))) <<< 12);
  assign third_product = (41'(linear_top) + 41'(linear_bottom)) * 41'sd21846;
  assign third         = 23'(third_product >>> 16);
  assign sixth            = third >>> 1;
  assign midpoint[Upper]  = linear_top - sixth;
  assign midpoint[High]   = linear_top - third;
  assign midpoint[Middle] = (linear_top - linear_bottom) >>> 1;
  assign midpoint[Low]    = third - linear_bottom;
  assign midpoint[Lower]  = sixth - linear_bottom;

  fine_t placed;

  always_comb begin
    placed     = '0;
    begin_pass = 1'b0;
    target_d   = target_q;
    negative_d = negative_q;
    start      = '0;
    pass_d     = pass_q;
    passed_d   = passed_q;
    for (int unit = 0; unit < Units; unit++) begin
      bend_d[unit] = bend_q[unit];
    end

    unique case (pass_q)
      // a pass starts only when the levels or c have moved since the last one
      PassStart: begin
        if (!passed_q || top_i != top_q || bottom_i != bottom_q || cubic_i != cubic_q ||
            trim_top_i != trim_top_q || trim_bottom_i != trim_bottom_q) begin
          begin_pass = 1'b1;
          start[1:0] = 2'b11;
          pass_d     = PassForward;
        end
      end

      PassForward: begin
        if (done[1:0] == 2'b11) begin
          for (int unit = 0; unit < Units; unit++) begin
            negative_d[unit] = midpoint[unit] < 0;
            target_d[unit]   = 21'(negative_d[unit] ? -midpoint[unit] : midpoint[unit]);
          end
          start  = '1;
          pass_d = PassInverse;
        end
      end

      default: begin
        if (done == '1) begin
          for (int unit = 0; unit < Units; unit++) begin
            placed       = fine_t'({unit_code[unit], 4'd0});
            bend_d[unit] = (negative_q[unit] ? -placed : placed) - passed[unit];
          end
          passed_d = 1'b1;
          pass_d   = PassStart;
        end
      end
    endcase
  end

  // interpolation plus bend, to the nearest code within the DAC's range
  function automatic logic [8:0] nearest(fine_t value);
    fine_t rounded;
    rounded = (value + 18'sd128) >>> 8;
    if (rounded > 18'sd255) begin
      return 9'd255;
    end else if (rounded < -18'sd255) begin
      return -9'd255;
    end
    return rounded[8:0];
  endfunction

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      pass_q       <= PassStart;
      passed_q     <= 1'b0;
      top_q        <= '0;
      bottom_q     <= '0;
      cubic_q      <= '0;
      trim_top_q   <= '0;
      trim_bottom_q <= '0;
      target_q     <= '0;
      negative_q   <= '0;
      for (int unit = 0; unit < Units; unit++) begin
        bend_q[unit] <= '0;
      end
      top_o        <= '0;
      bottom_o     <= '0;
      upper_o      <= '0;
      level_high_o <= '0;
      middle_o     <= '0;
      level_low_o  <= '0;
      lower_o      <= '0;
    end else begin
      pass_q       <= pass_d;
      passed_q     <= passed_d;
      target_q     <= target_d;
      negative_q   <= negative_d;
      for (int unit = 0; unit < Units; unit++) begin
        bend_q[unit] <= bend_d[unit];
      end
      if (begin_pass) begin
        top_q    <= top_i;
        bottom_q <= bottom_i;
        cubic_q  <= cubic_i;
        trim_top_q    <= trim_top_i;
        trim_bottom_q <= trim_bottom_i;
      end
      top_o        <= 9'((13'(top_i) + 13'd8) >> 4);
      bottom_o     <= -9'((13'(bottom_i) + 13'd8) >> 4);
      upper_o      <= nearest(present[Upper] + bend_q[Upper]);
      level_high_o <= nearest(present[High] + bend_q[High]);
      middle_o     <= nearest(present[Middle] + bend_q[Middle]);
      level_low_o  <= nearest(present[Low] + bend_q[Low]);
      lower_o      <= nearest(present[Lower] + bend_q[Lower]);
    end
  end

endmodule : rx_ctrl_thresholds
