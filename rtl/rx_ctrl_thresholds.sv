module rx_ctrl_thresholds #(
  parameter logic [11:0] Nominal = 12'd2240
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [11:0] top_i,
  input  logic [11:0] bottom_i,
  input  logic [11:0] top_next_i,     // top_i on the next clock
  input  logic [11:0] bottom_next_i,  // bottom_i on the next clock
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
  // linear scale in passes of about 120 clocks through one transfer unit: Lt and Lb are mapped
  // onto it, the five midpoints taken there and mapped back to codes two at a time. Each
  // output follows the levels on the next clock by interpolation in code space, plus a bend that
  // the last pass left, the difference between its codes and the interpolation at its levels. At
  // the transfers measured on the circuit the bend moves by at most 0.05 code for a code of level,
  // so the levels' steps need not wait for a pass, and a pass that sees the levels at rest places
  // the thresholds exactly.
  // The error slicers apply Lt + t and -Lb + t, with t their trims, and a trim is worth fewer volts
  // near the top of the range, where the transfer compresses, than at code 0 where it was found.
  // So the levels are mapped forward at the codes applied and less the trims, which puts Lt 1.8 mV
  // lower on the long route at ss (trim 16 at code 203) than mapping Lt alone. The trim's own bend,
  // c t^3, stays below 0.02 code within the trim limit and is left out.
  // Every wide sum of a pass is a register of its own, so that each clock holds one adder of the
  // chain.
  typedef enum logic [3:0] {
    PassIdle      = 4'd0,
    PassApply     = 4'd1,
    PassForward   = 4'd2,
    PassSum       = 4'd3,
    PassFive      = 4'd4,
    PassSeventeen = 4'd5,
    PassSpread    = 4'd6,
    PassThird     = 4'd7,
    PassMiddle    = 4'd8,
    PassTarget    = 4'd9,
    PassInverse   = 4'd10,
    PassBend      = 4'd11
  } pass_e;

  localparam int unsigned Units   = 5;
  localparam int unsigned Upper   = 0;
  localparam int unsigned High    = 1;
  localparam int unsigned Middle  = 2;
  localparam int unsigned Low     = 3;
  localparam int unsigned Lower   = 4;

  typedef logic signed [17:0] fine_t;     // 1/256 code
  typedef logic signed [22:0] scaled_t;   // 2^-12 code
  typedef logic signed [23:0] sum_t;      // 2^-12 code
  typedef logic signed [40:0] product_t;  // 2^-12 code times 21846

  pass_e       pass_q;
  logic [2:0]  unit_q;
  logic        launched_q;
  logic        passed_q;
  logic [11:0] top_q, bottom_q;
  logic [12:0] cubic_q;
  logic [8:0]  trim_top_q, trim_bottom_q;
  logic [11:0] applied_top_q, applied_bottom_q;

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

  // (Lt + Lb) times 2731 as ((5 x) 17 16 + 5 x) 2 + x, which a pass takes one adder a clock
  // in 1/256 code, d/2 is (Lt + Lb) in 1/16 code times 2731/1024, within 0.02 code
  function automatic logic [15:0] times_five(logic [12:0] value);
    return 16'(value) + (16'(value) << 2);
  endfunction

  function automatic logic [19:0] times_seventeen(logic [15:0] value);
    return 20'(value) + (20'(value) << 4);
  endfunction

  function automatic logic [23:0] spread(logic [19:0] eighty_five, logic [15:0] five);
    return (24'(eighty_five) << 4) + 24'(five);
  endfunction

  function automatic fine_t half_spacing(logic [23:0] times_1365, logic [12:0] value);
    return 18'(((25'(times_1365) << 1) + 25'(value)) >> 10);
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

  // transfer unit
  // Lt and Lb forward, then the targets back in pairs, the last one beside a copy of itself; c is
  // taken when the pass starts
  logic             start, done;
  logic [1:0]       forward;
  logic [1:0][11:0] unit_code;
  logic [1:0][20:0] unit_linear;
  logic [1:0][11:0] map_code;
  logic [1:0][20:0] map_target;
  logic [2:0]       partner;

  logic [Units-1:0][20:0] target_q;
  logic [Units-1:0]       negative_q;

  assign partner    = unit_q == 3'(Units - 1) ? unit_q : unit_q + 3'd1;
  assign forward    = {2{pass_q == PassForward}};
  assign map_code   = {applied_bottom_q, applied_top_q};
  assign map_target = {target_q[partner], target_q[unit_q]};

  rx_ctrl_transfer u_transfer (
    .clk_i,
    .rst_ni,
    .start_i   (start),
    .forward_i (forward),
    .cubic_i   (cubic_q),
    .code_i    (map_code),
    .target_i  (map_target),
    .code_o    (unit_code),
    .linear_o  (unit_linear),
    .done_o    (done)
  );

  assign start = (pass_q == PassForward || pass_q == PassInverse) && !launched_q;

  // midpoints on the linear scale, in 2^-12 code
  // a third of the sum is taken as sum * 21846 / 2^16, 1e-5 high, which is 0.007 code at most,
  // with 21846 as (5 * 17 * 257 + 1)
  scaled_t     linear_top_q, linear_bottom_q, third_q;
  sum_t        sum_q;
  logic [12:0] level_sum_q;
  product_t    product_q;
  logic [15:0] pass_five_q;
  logic [19:0] pass_eighty_five_q;
  logic [23:0] pass_spread_q;
  fine_t       passed_half_q;
  scaled_t     midpoint_q [Units];
  fine_t       interpolated_q [Units];
  fine_t       bend_q [Units];
  logic [Units-1:0][11:0] placed_q;

  scaled_t sixth;
  assign sixth = third_q >>> 1;

  fine_t placed [Units];

  always_comb begin
    for (int unit = 0; unit < Units; unit++) begin
      placed[unit] = fine_t'({placed_q[unit], 4'd0});
    end
  end

  logic changed;

  assign changed = !passed_q || top_i != top_q || bottom_i != bottom_q || cubic_i != cubic_q ||
                   trim_top_i != trim_top_q || trim_bottom_i != trim_bottom_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      pass_q             <= PassIdle;
      unit_q             <= '0;
      launched_q         <= 1'b0;
      passed_q           <= 1'b0;
      top_q              <= '0;
      bottom_q           <= '0;
      cubic_q            <= '0;
      trim_top_q         <= '0;
      trim_bottom_q      <= '0;
      applied_top_q      <= '0;
      applied_bottom_q   <= '0;
      linear_top_q       <= '0;
      linear_bottom_q    <= '0;
      sum_q              <= '0;
      level_sum_q        <= '0;
      product_q          <= '0;
      pass_five_q        <= '0;
      pass_eighty_five_q <= '0;
      pass_spread_q      <= '0;
      passed_half_q      <= '0;
      third_q            <= '0;
      target_q           <= '0;
      negative_q         <= '0;
      placed_q           <= '0;
      for (int unit = 0; unit < Units; unit++) begin
        midpoint_q[unit]     <= '0;
        interpolated_q[unit] <= '0;
        bend_q[unit]         <= '0;
      end
    end else begin
      launched_q <= start || (launched_q && !done);

      unique case (pass_q)
        // a pass starts only when the levels, c or the trims have moved since the last one
        PassIdle: begin
          if (changed) begin
            top_q         <= top_i;
            bottom_q      <= bottom_i;
            cubic_q       <= cubic_i;
            trim_top_q    <= trim_top_i;
            trim_bottom_q <= trim_bottom_i;
            pass_q        <= PassApply;
          end
        end

        PassApply: begin
          applied_top_q    <= applied(top_q, 10'($signed(trim_top_q)));
          applied_bottom_q <= applied(bottom_q, -10'($signed(trim_bottom_q)));
          level_sum_q      <= 13'(top_q) + 13'(bottom_q);
          pass_q           <= PassForward;
        end

        PassForward: begin
          if (launched_q && done) begin
            linear_top_q    <= $signed({2'b00, unit_linear[0]}) - ($signed(23'($signed(trim_top_q))) <<< 12);
            linear_bottom_q <= $signed({2'b00, unit_linear[1]}) + ($signed(23'($signed(trim_bottom_q))) <<< 12);
            pass_q          <= PassSum;
          end
        end

        PassSum: begin
          sum_q       <= 24'(linear_top_q) + 24'(linear_bottom_q);
          pass_five_q <= times_five(level_sum_q);
          pass_q      <= PassFive;
        end

        PassFive: begin
          product_q          <= 41'(sum_q) + (41'(sum_q) <<< 2);
          pass_eighty_five_q <= times_seventeen(pass_five_q);
          pass_q             <= PassSeventeen;
        end

        PassSeventeen: begin
          product_q     <= product_q + (product_q <<< 4);
          pass_spread_q <= spread(pass_eighty_five_q, pass_five_q);
          pass_q        <= PassSpread;
        end

        PassSpread: begin
          product_q     <= product_q + (product_q <<< 8);
          passed_half_q <= half_spacing(pass_spread_q, level_sum_q);
          pass_q        <= PassThird;
        end

        PassThird: begin
          third_q <= 23'((product_q + 41'(sum_q)) >>> 16);
          for (int unit = 0; unit < Units; unit++) begin
            interpolated_q[unit] <= interpolated(top_q, bottom_q, passed_half_q, unit);
          end
          pass_q <= PassMiddle;
        end

        PassMiddle: begin
          midpoint_q[Upper]  <= linear_top_q - sixth;
          midpoint_q[High]   <= linear_top_q - third_q;
          midpoint_q[Middle] <= (linear_top_q - linear_bottom_q) >>> 1;
          midpoint_q[Low]    <= third_q - linear_bottom_q;
          midpoint_q[Lower]  <= sixth - linear_bottom_q;
          pass_q             <= PassTarget;
        end

        PassTarget: begin
          for (int unit = 0; unit < Units; unit++) begin
            negative_q[unit] <= midpoint_q[unit] < 0;
            target_q[unit]   <= 21'(midpoint_q[unit] < 0 ? -midpoint_q[unit] : midpoint_q[unit]);
          end
          unit_q <= '0;
          pass_q <= PassInverse;
        end

        PassInverse: begin
          if (launched_q && done) begin
            placed_q[unit_q]  <= unit_code[0];
            placed_q[partner] <= unit_code[1];
            if (partner == 3'(Units - 1)) begin
              pass_q <= PassBend;
            end else begin
              unit_q <= unit_q + 3'd2;
            end
          end
        end

        default: begin
          for (int unit = 0; unit < Units; unit++) begin
            bend_q[unit] <= (negative_q[unit] ? -placed[unit] : placed[unit]) - interpolated_q[unit];
          end
          passed_q <= 1'b1;
          pass_q   <= PassIdle;
        end
      endcase
    end
  end

  // outputs: interpolation plus bend, to the nearest code within the DAC's range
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

  // half_spacing of (Lt + Lb) as one sum of the shifted levels, 2731 = 2^11 + 2^9 + 2^7 + 2^5 +
  // 2^3 + 2 + 1, so no carry chain of Lt + Lb precedes the product's
  function automatic fine_t present_spacing(logic [11:0] top, logic [11:0] bottom);
    logic [24:0] wide;
    wide = 25'(top) + (25'(top) << 1) + (25'(top) << 3) + (25'(top) << 5) +
           (25'(top) << 7) + (25'(top) << 9) + (25'(top) << 11) +
           25'(bottom) + (25'(bottom) << 1) + (25'(bottom) << 3) + (25'(bottom) << 5) +
           (25'(bottom) << 7) + (25'(bottom) << 9) + (25'(bottom) << 11);
    return 18'(wide >> 10);
  endfunction

  // the outputs follow the levels on the next clock, because the level and scan loops were
  // tuned to that delay and a longer one moves the codes that training settles on
  // The half spacing is taken a clock ahead from the levels' next values, so that it is registered
  // together with the levels and the output clock holds only the interpolation and the rounding.
  fine_t present_half_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      present_half_q <= present_spacing(Nominal, Nominal);
      top_o          <= '0;
      bottom_o       <= '0;
      upper_o        <= '0;
      level_high_o   <= '0;
      middle_o       <= '0;
      level_low_o    <= '0;
      lower_o        <= '0;
    end else begin
      present_half_q <= present_spacing(top_next_i, bottom_next_i);
      top_o          <= 9'((13'(top_i) + 13'd8) >> 4);
      bottom_o       <= -9'((13'(bottom_i) + 13'd8) >> 4);
      upper_o        <= nearest(interpolated(top_i, bottom_i, present_half_q, Upper) + bend_q[Upper]);
      level_high_o   <= nearest(interpolated(top_i, bottom_i, present_half_q, High) + bend_q[High]);
      middle_o       <= nearest(interpolated(top_i, bottom_i, present_half_q, Middle) + bend_q[Middle]);
      level_low_o    <= nearest(interpolated(top_i, bottom_i, present_half_q, Low) + bend_q[Low]);
      lower_o        <= nearest(interpolated(top_i, bottom_i, present_half_q, Lower) + bend_q[Lower]);
    end
  end

endmodule : rx_ctrl_thresholds
