module rx_ctrl_level #(
  parameter logic [11:0] Nominal = 12'd2240
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        load_i,
  input  logic [11:0] top_i,
  input  logic [11:0] bottom_i,
  input  logic        track_i,
  input  logic        fine_i,
  input  logic        clear_i,
  input  logic [31:0] word_i,
  input  logic [3:0]  err_word_i,
  input  logic [8:0]  trim_top_i,     // range: [-256, +255]
  input  logic [8:0]  trim_bottom_i,  // range: [-256, +255]
  output logic [11:0] top_o,
  output logic [11:0] bottom_o,
  output logic [11:0] top_next_o,
  output logic [11:0] bottom_next_o,
  output logic [7:0]  top_updates_o,
  output logic [7:0]  bottom_updates_o,
  output logic        settled_o,
  output logic        clamped_o
);

  import rx_ctrl_pkg::*;

  // levels in DAC codes with four fractional bits
  localparam logic signed [13:0] LevelMax = 14'sd4080;
  localparam logic [4:0]         Window   = 5'd16;
  localparam logic signed [5:0]  Drift    = 6'sd8;

  logic [1:0]        top_seen, bottom_seen;
  logic signed [2:0] top_vote, bottom_vote;
  logic [1:0]        top_count, bottom_count;
  logic signed [13:0] top_step, bottom_step;
  logic [11:0]        top_next, bottom_next;

  // pairs of an error decision and its symbol
  // the even error slicer sits at Lt and is paired with symbols 6 and 14 of the word, the odd one
  // sits at -Lb and is paired with symbols 7 and 15
  always_comb begin
    top_vote    = '0;
    bottom_vote = '0;
    for (int k = 0; k < 2; k++) begin
      top_seen[k]    = word_i[16*k + 12 +: 2] == SymTop;
      bottom_seen[k] = word_i[16*k + 14 +: 2] == SymBottom;
      if (top_seen[k]) begin
        top_vote = err_word_i[2*k] ? top_vote + 3'sd1 : top_vote - 3'sd1;
      end
      if (bottom_seen[k]) begin
        bottom_vote = err_word_i[2*k + 1] ? bottom_vote - 3'sd1 : bottom_vote + 3'sd1;
      end
    end
    top_count    = 2'(top_seen[0]) + 2'(top_seen[1]);
    bottom_count = 2'(bottom_seen[0]) + 2'(bottom_seen[1]);
  end

  // sign-sign steps, whole codes or 1/16 code
  assign top_step    = fine_i ? 14'(top_vote) : 14'(top_vote) <<< 4;
  assign bottom_step = fine_i ? 14'(bottom_vote) : 14'(bottom_vote) <<< 4;
  assign top_next    = top_o + top_step[11:0];
  assign bottom_next = bottom_o + bottom_step[11:0];

  // clamps
  // the error slicers apply Lt + t and -Lb + t saturated, so Lt stops at 255 less a positive trim
  // and Lb at 256 less the size of a negative one, within [0, 255] both
  logic signed [13:0] top_trim, bottom_trim, top_room, bottom_room;
  logic [11:0]        top_max, bottom_max;

  assign top_trim    = $signed(14'($signed(trim_top_i))) <<< 4;
  assign bottom_trim = $signed(14'($signed(trim_bottom_i))) <<< 4;
  assign top_room    = LevelMax - (top_trim > 14'sd0 ? top_trim : 14'sd0);
  assign bottom_room = 14'sd4096 + (bottom_trim < 14'sd0 ? bottom_trim : 14'sd0);
  assign top_max     = top_room < 14'sd0 ? '0 : top_room > LevelMax ? LevelMax[11:0] : top_room[11:0];
  assign bottom_max  = bottom_room < 14'sd0 ? '0 : bottom_room > LevelMax ? LevelMax[11:0] : bottom_room[11:0];

  // the clamp compares the step with the room on either side of the level, both known from
  // registers, so the decision does not wait for the sum
  function automatic logic [11:0] clamp(logic [11:0] level, logic signed [13:0] step,
                                        logic [11:0] value, logic [11:0] limit);
    if (step < -$signed({2'b00, level})) begin
      return '0;
    end else if (step > $signed({2'b00, limit}) - $signed({2'b00, level})) begin
      return limit;
    end
    return value;
  endfunction

  logic [11:0] top_bounded, bottom_bounded;

  assign top_bounded    = clamp(top_o, top_step, top_next, top_max);
  assign bottom_bounded = clamp(bottom_o, bottom_step, bottom_next, bottom_max);

  // the levels' next values also leave the block, for the thresholds' first stage
  always_comb begin
    top_next_o    = top_o;
    bottom_next_o = bottom_o;
    if (load_i) begin
      top_next_o    = top_i;
      bottom_next_o = bottom_i;
    end else if (track_i) begin
      top_next_o    = top_bounded;
      bottom_next_o = bottom_bounded;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      top_o    <= Nominal;
      bottom_o <= Nominal;
    end else begin
      top_o    <= top_next_o;
      bottom_o <= bottom_next_o;
    end
  end

  // updates since clear_i, saturating
  logic [8:0] top_total, bottom_total;

  assign top_total    = 9'(top_updates_o) + 9'(top_count);
  assign bottom_total = 9'(bottom_updates_o) + 9'(bottom_count);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      top_updates_o    <= '0;
      bottom_updates_o <= '0;
    end else if (clear_i) begin
      top_updates_o    <= '0;
      bottom_updates_o <= '0;
    end else if (track_i) begin
      top_updates_o    <= top_total[8] ? '1 : top_total[7:0];
      bottom_updates_o <= bottom_total[8] ? '1 : bottom_total[7:0];
    end
  end

  // settling
  // a level counts as settled once a window of 16 updates moves it by 8 steps or fewer, which a
  // level still walking towards its cloud does not
  logic [4:0]        top_window_q, top_window_d, bottom_window_q, bottom_window_d;
  logic signed [5:0] top_drift_q, top_drift_d, bottom_drift_q, bottom_drift_d;
  logic              top_settled_q, top_settled_d, bottom_settled_q, bottom_settled_d;

  always_comb begin
    top_window_d     = top_window_q + 5'(top_count);
    bottom_window_d  = bottom_window_q + 5'(bottom_count);
    top_drift_d      = top_drift_q + 6'(top_vote);
    bottom_drift_d   = bottom_drift_q + 6'(bottom_vote);
    top_settled_d    = top_settled_q;
    bottom_settled_d = bottom_settled_q;
    if (top_window_d >= Window) begin
      top_settled_d = top_drift_d <= Drift && top_drift_d >= -Drift;
      top_window_d  = '0;
      top_drift_d   = '0;
    end
    if (bottom_window_d >= Window) begin
      bottom_settled_d = bottom_drift_d <= Drift && bottom_drift_d >= -Drift;
      bottom_window_d  = '0;
      bottom_drift_d   = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      top_window_q     <= '0;
      bottom_window_q  <= '0;
      top_drift_q      <= '0;
      bottom_drift_q   <= '0;
      top_settled_q    <= 1'b0;
      bottom_settled_q <= 1'b0;
    end else if (clear_i) begin
      top_window_q     <= '0;
      bottom_window_q  <= '0;
      top_drift_q      <= '0;
      bottom_drift_q   <= '0;
      top_settled_q    <= 1'b0;
      bottom_settled_q <= 1'b0;
    end else if (track_i) begin
      top_window_q     <= top_window_d;
      bottom_window_q  <= bottom_window_d;
      top_drift_q      <= top_drift_d;
      bottom_drift_q   <= bottom_drift_d;
      top_settled_q    <= top_settled_d;
      bottom_settled_q <= bottom_settled_d;
    end
  end

  assign settled_o = top_settled_q && bottom_settled_q;

  // clamp
  // a level that sits at the top of the code range when a window begins, and whose window then
  // pushes it further out by more than a settled level drifts, lies beyond the range. Votes are
  // counted over the window rather than in a run, because a cloud that straddles the clamp sends
  // an occasional inward vote that would reset a run, while it never lets the level settle.
  logic top_edge_q, top_edge_d, bottom_edge_q, bottom_edge_d;
  logic top_clamped_q, top_clamped_d, bottom_clamped_q, bottom_clamped_d;

  always_comb begin
    top_edge_d       = top_edge_q;
    bottom_edge_d    = bottom_edge_q;
    top_clamped_d    = top_clamped_q;
    bottom_clamped_d = bottom_clamped_q;
    if (top_window_q + 5'(top_count) >= Window) begin
      top_clamped_d = top_edge_q && top_drift_q + 6'(top_vote) > Drift;
      top_edge_d    = top_bounded == top_max;
    end
    if (bottom_window_q + 5'(bottom_count) >= Window) begin
      bottom_clamped_d = bottom_edge_q && bottom_drift_q + 6'(bottom_vote) > Drift;
      bottom_edge_d    = bottom_bounded == bottom_max;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      top_edge_q       <= 1'b0;
      bottom_edge_q    <= 1'b0;
      top_clamped_q    <= 1'b0;
      bottom_clamped_q <= 1'b0;
    end else if (clear_i || load_i) begin
      top_edge_q       <= (load_i ? top_i : top_o) >= top_max;
      bottom_edge_q    <= (load_i ? bottom_i : bottom_o) >= bottom_max;
      top_clamped_q    <= 1'b0;
      bottom_clamped_q <= 1'b0;
    end else if (track_i) begin
      top_edge_q       <= top_edge_d;
      bottom_edge_q    <= bottom_edge_d;
      top_clamped_q    <= top_clamped_d;
      bottom_clamped_q <= bottom_clamped_d;
    end
  end

  assign clamped_o = top_clamped_q || bottom_clamped_q;

endmodule : rx_ctrl_level
