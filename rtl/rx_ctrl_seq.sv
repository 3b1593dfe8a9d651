module rx_ctrl_seq #(
  parameter int unsigned LevelNominal = 140,
  parameter int unsigned SettleWords  = 4,
  parameter int unsigned TrimVotes    = 64,
  parameter int unsigned LevelUpdates = 160,
  parameter int unsigned ScanUpdates  = 32,
  parameter int unsigned EdgeWords    = 16,
  parameter int unsigned ScanCenter   = 7,
  parameter int unsigned ScanCoarse   = 5
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 enable_i,
  input  logic [31:0]          word_i,
  input  logic [3:0]           err_word_i,
  input  logic [7:0]           trim_limit_i,
  input  logic [15:0]          timeout_trim_i,
  input  logic [15:0]          timeout_level_i,
  input  logic [15:0]          timeout_scan_i,
  input  logic [12:0]          cubic_i,        // range: [-4096, +4095]
  output rx_ctrl_pkg::state_e  state_o,
  output logic                 trained_o,
  output logic                 trim_flag_o,
  output logic                 timeout_flag_o,
  output rx_ctrl_pkg::state_e  fail_state_o,
  output logic [7:0]           trim_error_o,
  output logic                 short_en_o,
  output logic [3:0]           ctle_code_o,
  output logic [7:0][8:0]      code_o,         // range: [-256, +255] each
  output logic [7:0][8:0]      trim_o,         // range: [-256, +255] each
  output logic [11:0]          level_top_o,
  output logic [11:0]          level_bottom_o,
  output logic [9:0]           eye_o,          // range: [-512, +511]
  output logic [3:0]           best_code_o
);

  import rx_ctrl_pkg::*;

  typedef enum logic [1:0] {
    ScanSelect  = 2'd0,
    ScanAcquire = 2'd1,
    ScanEdges   = 2'd2
  } scan_phase_e;

  localparam logic [7:0]  DataLast   = 8'(SettleWords + TrimVotes / 8 - 1);
  localparam logic [7:0]  ErrLast    = 8'(SettleWords + TrimVotes / 2 - 1);
  localparam logic [7:0]  EdgeLast   = 8'(SettleWords + EdgeWords - 1);
  localparam logic [7:0]  Settle     = 8'(SettleWords);
  localparam logic [6:0]  Majority   = 7'(TrimVotes / 2);
  localparam logic [7:0]  LevelCount = 8'(LevelUpdates);
  localparam logic [7:0]  ScanCount  = 8'(ScanUpdates);
  localparam logic [11:0] Nominal    = 12'(LevelNominal * 16);

  // a code whose level lies beyond the code range scores below any measured eye, which is never
  // negative
  localparam logic signed [9:0] EyeClosed = -10'sd1;

  // search slots of the trim counts: data slicers of each phase, then the error slicers
  localparam int unsigned SlotMidE   = 0;
  localparam int unsigned SlotOuterE = 1;
  localparam int unsigned SlotMidO   = 2;
  localparam int unsigned SlotOuterO = 3;
  localparam int unsigned SlotErrE   = 4;
  localparam int unsigned SlotErrO   = 5;

  state_e           state_q, state_d, fail_state_q, fail_state_d;
  logic [15:0]      timer_q, timer_d;
  logic             trim_flag_q, trim_flag_d, timeout_flag_q, timeout_flag_d;
  logic [7:0]       trim_error_q, trim_error_d;
  logic [7:0][8:0]  trim_q, trim_d;
  logic [3:0]       ctle_q, ctle_d;

  logic             pass_q, pass_d;
  logic [7:0]       data_dwell_q, data_dwell_d, err_dwell_q, err_dwell_d;
  logic [5:0][6:0]  ones_q, ones_d;
  logic [5:0][3:0]  word_ones;

  scan_phase_e      phase_q, phase_d;
  logic [1:0]       stage_q, stage_d, index_q, index_d, round_q, round_d;
  logic [3:0]       center_q, center_d;
  logic [7:0]       edge_dwell_q, edge_dwell_d;
  logic [1:0]       seen_q, seen_d, crossed_q, crossed_d;
  logic [9:0]       worst_q, worst_d;
  logic             best_valid_q, best_valid_d;
  logic [3:0]       best_code_q, best_code_d;
  logic [9:0]       best_eye_q, best_eye_d;
  logic [11:0]      best_top_q, best_top_d, best_bottom_q, best_bottom_d;
  logic [11:0]      anchor_top_q, anchor_top_d, anchor_bottom_q, anchor_bottom_d;

  // trim searches, one a channel
  logic             trim_load;
  logic [7:0]       trim_step, trim_hit, trim_done;
  logic             low_done, high_done, err_done;
  logic [7:0][9:0]  trim_probe, trim_result;
  logic [9:0]       limit_low, limit_high;

  // eye edge searches, even phase on bottom edges and odd phase on top edges
  logic             edge_load, edge_step;
  logic [1:0]       edge_hit, edge_done;
  logic [1:0][9:0]  edge_low, edge_high, edge_probe, edge_result;

  // levels and thresholds
  logic             level_load, level_track, level_fine, level_clear;
  logic [11:0]      level_top_load, level_bottom_load;
  logic [11:0]      level_top_next, level_bottom_next;
  logic [7:0]       top_updates, bottom_updates;
  logic             level_settled, level_clamped;
  logic [8:0]       top_code, upper, level_high, middle, level_low, lower, bottom_code;

  assign limit_high = 10'(trim_limit_i) + 10'd1;
  assign limit_low  = -limit_high;

  for (genvar ch = 0; ch < NumChannels; ch++) begin : g_trim
    rx_ctrl_search u_search (
      .clk_i,
      .rst_ni,
      .load_i   (trim_load),
      .low_i    (limit_low),
      .high_i   (limit_high),
      .step_i   (trim_step[ch]),
      .hit_i    (trim_hit[ch]),
      .probe_o  (trim_probe[ch]),
      .result_o (trim_result[ch]),
      .done_o   (trim_done[ch])
    );
  end

  // A search ends after six or seven steps, as its path through the range decides, so each group
  // waits for all of its searches. A step that reaches a finished search leaves it unchanged.
  assign low_done  = trim_done[ChMidE] && trim_done[ChLoE] && trim_done[ChMidO] && trim_done[ChLoO];
  assign high_done = trim_done[ChHiE] && trim_done[ChHiO];
  assign err_done  = trim_done[ChErrE] && trim_done[ChErrO];

  for (genvar phase = 0; phase < 2; phase++) begin : g_edge
    rx_ctrl_search u_search (
      .clk_i,
      .rst_ni,
      .load_i   (edge_load),
      .low_i    (edge_low[phase]),
      .high_i   (edge_high[phase]),
      .step_i   (edge_step),
      .hit_i    (edge_hit[phase]),
      .probe_o  (edge_probe[phase]),
      .result_o (edge_result[phase]),
      .done_o   (edge_done[phase])
    );
  end

  rx_ctrl_level #(
    .Nominal (Nominal)
  ) u_level (
    .clk_i,
    .rst_ni,
    .load_i           (level_load),
    .top_i            (level_top_load),
    .bottom_i         (level_bottom_load),
    .track_i          (level_track),
    .fine_i           (level_fine),
    .clear_i          (level_clear),
    .word_i,
    .err_word_i,
    .trim_top_i       (trim_q[ChErrE]),
    .trim_bottom_i    (trim_q[ChErrO]),
    .top_o            (level_top_o),
    .bottom_o         (level_bottom_o),
    .top_next_o       (level_top_next),
    .bottom_next_o    (level_bottom_next),
    .top_updates_o    (top_updates),
    .bottom_updates_o (bottom_updates),
    .settled_o        (level_settled),
    .clamped_o        (level_clamped)
  );

  rx_ctrl_thresholds #(
    .Nominal (Nominal)
  ) u_thresholds (
    .clk_i,
    .rst_ni,
    .top_i         (level_top_o),
    .bottom_i      (level_bottom_o),
    .top_next_i    (level_top_next),
    .bottom_next_i (level_bottom_next),
    .cubic_i,
    .trim_top_i    (trim_q[ChErrE]),
    .trim_bottom_i (trim_q[ChErrO]),
    .top_o        (top_code),
    .upper_o      (upper),
    .level_high_o (level_high),
    .middle_o     (middle),
    .level_low_o  (level_low),
    .lower_o      (lower),
    .bottom_o     (bottom_code)
  );

  // decisions of one word for the trim
  // t_hi is parked at decision 0 in the first pass, so lsb is t_lo. In the second pass t_lo is
  // parked at decision 1, so lsb is the inverse of t_hi.
  always_comb begin
    word_ones = '0;
    for (int s = 0; s < 8; s++) begin
      word_ones[SlotMidE]   = word_ones[SlotMidE] + 4'(word_i[4*s + 1]);
      word_ones[SlotOuterE] = word_ones[SlotOuterE] + 4'(word_i[4*s] ^ pass_q);
      word_ones[SlotMidO]   = word_ones[SlotMidO] + 4'(word_i[4*s + 3]);
      word_ones[SlotOuterO] = word_ones[SlotOuterO] + 4'(word_i[4*s + 2] ^ pass_q);
    end
    word_ones[SlotErrE] = 4'(err_word_i[0]) + 4'(err_word_i[2]);
    word_ones[SlotErrO] = 4'(err_word_i[1]) + 4'(err_word_i[3]);
  end

  // eye edge bounds, each between a threshold and its neighbouring level
  // selected by round_d, so a search loads the bounds of the round it starts
  always_comb begin
    unique case (round_d)
      2'd0: begin
        edge_low[0]  = 10'($signed(upper));
        edge_high[0] = 10'($signed(top_code));
        edge_low[1]  = 10'($signed(level_high));
        edge_high[1] = 10'($signed(upper));
      end
      2'd1: begin
        edge_low[0]  = 10'($signed(middle));
        edge_high[0] = 10'($signed(level_high));
        edge_low[1]  = 10'($signed(level_low));
        edge_high[1] = 10'($signed(middle));
      end
      default: begin
        edge_low[0]  = 10'($signed(lower));
        edge_high[0] = 10'($signed(level_low));
        edge_low[1]  = 10'($signed(bottom_code));
        edge_high[1] = 10'($signed(lower));
      end
    endcase
  end

  // samples of one dwell at the edge searches
  // the even error slicer looks for a symbol of its level below its code (the level's bottom edge),
  // the odd one for a symbol above its code (the top edge of the next level down). A dwell with no
  // symbol of the level counts against the eye.
  logic [1:0] edge_symbol_even, edge_symbol_odd;
  logic [1:0] word_seen, word_crossed, dwell_seen, dwell_crossed;

  always_comb begin
    unique case (round_q)
      2'd0:    begin edge_symbol_even = SymTop;   edge_symbol_odd = SymUpper;  end
      2'd1:    begin edge_symbol_even = SymUpper; edge_symbol_odd = SymLower;  end
      default: begin edge_symbol_even = SymLower; edge_symbol_odd = SymBottom; end
    endcase
    word_seen    = '0;
    word_crossed = '0;
    for (int k = 0; k < 2; k++) begin
      if (word_i[16*k + 12 +: 2] == edge_symbol_even) begin
        word_seen[0]    = 1'b1;
        word_crossed[0] = word_crossed[0] | ~err_word_i[2*k];
      end
      if (word_i[16*k + 14 +: 2] == edge_symbol_odd) begin
        word_seen[1]    = 1'b1;
        word_crossed[1] = word_crossed[1] | err_word_i[2*k + 1];
      end
    end
    dwell_seen    = seen_q | word_seen;
    dwell_crossed = crossed_q | word_crossed;
    edge_hit[0]   = dwell_crossed[0] | ~dwell_seen[0];
    edge_hit[1]   = dwell_seen[1] & ~dwell_crossed[1];
  end

  // next CTLE code of the scan: coarse codes, then two codes each 2 and 1 away from the best
  logic signed [5:0] candidate;
  logic              candidate_valid;
  logic [1:0]        stage_size;

  always_comb begin
    unique case (stage_q)
      2'd0: begin
        stage_size = 2'd3;
        unique case (index_q)
          2'd0:    candidate = 6'(ScanCenter);
          2'd1:    candidate = 6'(ScanCenter) - 6'(ScanCoarse);
          default: candidate = 6'(ScanCenter) + 6'(ScanCoarse);
        endcase
      end
      2'd1: begin
        stage_size = 2'd2;
        candidate  = index_q == 2'd0 ? $signed({2'b00, center_q}) - 6'sd2 : $signed({2'b00, center_q}) + 6'sd2;
      end
      default: begin
        stage_size = 2'd2;
        candidate  = index_q == 2'd0 ? $signed({2'b00, center_q}) - 6'sd1 : $signed({2'b00, center_q}) + 6'sd1;
      end
    endcase
    candidate_valid = candidate >= 6'sd0 && candidate <= 6'sd15;
  end

  logic signed [9:0] eye;
  logic signed [9:0] worst_new;
  logic              code_done;
  logic signed [9:0] code_eye;
  logic              code_above_best;
  logic signed [11:0] result_even, result_odd;
  logic              eye_below_worst, new_above_best;

  assign eye       = $signed(edge_result[0]) - $signed(edge_result[1]);
  assign worst_new = round_q == 2'd0 || eye_below_worst ? eye : $signed(worst_q);

  // the eye is compared as one sum of both results and the other operand, so that no carry chain
  // of the difference comes before the comparison's. The results are codes within [-256, +255],
  // so the eye never wraps in its ten bits and the sums in twelve agree with it.
  assign result_even     = 12'($signed(edge_result[0]));
  assign result_odd      = 12'($signed(edge_result[1]));
  assign eye_below_worst = result_even - result_odd - 12'($signed(worst_q)) < 12'sd0;
  assign new_above_best  = round_q == 2'd0 || eye_below_worst
                         ? result_even - result_odd - 12'($signed(best_eye_q)) > 12'sd0
                         : $signed(worst_q) > $signed(best_eye_q);

  // sequencer
  always_comb begin
    state_d         = state_q;
    fail_state_d    = fail_state_q;
    trim_flag_d     = trim_flag_q;
    timeout_flag_d  = timeout_flag_q;
    trim_error_d    = trim_error_q;
    trim_d          = trim_q;
    ctle_d          = ctle_q;
    pass_d          = pass_q;
    data_dwell_d    = data_dwell_q;
    err_dwell_d     = err_dwell_q;
    ones_d          = ones_q;
    phase_d         = phase_q;
    stage_d         = stage_q;
    index_d         = index_q;
    round_d         = round_q;
    center_d        = center_q;
    edge_dwell_d    = edge_dwell_q;
    seen_d          = seen_q;
    crossed_d       = crossed_q;
    worst_d         = worst_q;
    best_valid_d    = best_valid_q;
    best_code_d     = best_code_q;
    best_eye_d      = best_eye_q;
    best_top_d      = best_top_q;
    best_bottom_d   = best_bottom_q;
    anchor_top_d    = anchor_top_q;
    anchor_bottom_d = anchor_bottom_q;

    trim_load   = 1'b0;
    trim_step   = '0;
    trim_hit    = '0;
    edge_load   = 1'b0;
    edge_step   = 1'b0;
    level_load  = 1'b0;
    level_track = 1'b0;
    level_fine  = 1'b0;
    level_clear = 1'b0;

    level_top_load    = best_top_q;
    level_bottom_load = best_bottom_q;
    code_done         = 1'b0;
    code_eye          = worst_new;
    code_above_best   = new_above_best;

    unique case (state_q)
      StReset: begin
        trim_d            = '0;
        ctle_d            = '0;
        level_load        = 1'b1;
        level_top_load    = Nominal;
        level_bottom_load = Nominal;
        if (enable_i) begin
          state_d        = StTrim;
          fail_state_d   = StReset;
          trim_flag_d    = 1'b0;
          timeout_flag_d = 1'b0;
          trim_error_d   = '0;
          trim_load      = 1'b1;
          pass_d         = 1'b0;
          data_dwell_d   = '0;
          err_dwell_d    = '0;
          ones_d         = '0;
          best_valid_d   = 1'b0;
        end
      end

      StTrim: begin
        // data slicers, the middle and lower ones first, then the upper ones
        if (!(pass_q && high_done)) begin
          if (!pass_q && low_done) begin
            pass_d       = 1'b1;
            data_dwell_d = '0;
            ones_d[3:0]  = '0;
          end else begin
            if (data_dwell_q >= Settle) begin
              for (int slot = SlotMidE; slot <= SlotOuterO; slot++) begin
                ones_d[slot] = ones_q[slot] + 7'(word_ones[slot]);
              end
            end
            if (data_dwell_q == DataLast) begin
              if (pass_q) begin
                trim_step[ChHiE] = 1'b1;
                trim_step[ChHiO] = 1'b1;
                trim_hit[ChHiE]  = ones_d[SlotOuterE] < Majority;
                trim_hit[ChHiO]  = ones_d[SlotOuterO] < Majority;
              end else begin
                trim_step[ChMidE] = 1'b1;
                trim_step[ChLoE]  = 1'b1;
                trim_step[ChMidO] = 1'b1;
                trim_step[ChLoO]  = 1'b1;
                trim_hit[ChMidE]  = ones_d[SlotMidE] < Majority;
                trim_hit[ChLoE]   = ones_d[SlotOuterE] < Majority;
                trim_hit[ChMidO]  = ones_d[SlotMidO] < Majority;
                trim_hit[ChLoO]   = ones_d[SlotOuterO] < Majority;
              end
              data_dwell_d = '0;
              ones_d[3:0]  = '0;
            end else begin
              data_dwell_d = data_dwell_q + 8'd1;
            end
          end
        end

        // error slicers, in parallel at a quarter of the rate
        if (!err_done) begin
          if (err_dwell_q >= Settle) begin
            ones_d[SlotErrE] = ones_q[SlotErrE] + 7'(word_ones[SlotErrE]);
            ones_d[SlotErrO] = ones_q[SlotErrO] + 7'(word_ones[SlotErrO]);
          end
          if (err_dwell_q == ErrLast) begin
            trim_step[ChErrE] = 1'b1;
            trim_step[ChErrO] = 1'b1;
            trim_hit[ChErrE]  = ones_d[SlotErrE] < Majority;
            trim_hit[ChErrO]  = ones_d[SlotErrO] < Majority;
            err_dwell_d       = '0;
            ones_d[5:4]       = '0;
          end else begin
            err_dwell_d = err_dwell_q + 8'd1;
          end
        end

        // a search that ends on either end of its range has not found the flip point
        if (pass_q && high_done && err_done) begin
          for (int ch = 0; ch < NumChannels; ch++) begin
            trim_error_d[ch] = trim_result[ch] == limit_low || trim_result[ch] == limit_high;
            trim_d[ch]       = trim_result[ch] == limit_high ? 9'(trim_limit_i) : 9'(trim_result[ch]);
          end
          if (trim_error_d != '0) begin
            state_d      = StFail;
            fail_state_d = StTrim;
            trim_flag_d  = 1'b1;
          end else begin
            state_d     = StLevel;
            ctle_d      = 4'(ScanCenter);
            level_clear = 1'b1;
          end
        end

        if (timer_q >= timeout_trim_i) begin
          state_d        = StFail;
          fail_state_d   = StTrim;
          timeout_flag_d = 1'b1;
        end
      end

      StLevel: begin
        level_track = 1'b1;
        if ((top_updates >= LevelCount && bottom_updates >= LevelCount) || level_clamped) begin
          state_d         = StScan;
          phase_d         = ScanSelect;
          stage_d         = '0;
          index_d         = '0;
          anchor_top_d    = level_top_o;
          anchor_bottom_d = level_bottom_o;
        end
        if (timer_q >= timeout_level_i) begin
          state_d        = StFail;
          fail_state_d   = StLevel;
          timeout_flag_d = 1'b1;
        end
      end

      StScan: begin
        unique case (phase_q)
          ScanSelect: begin
            if (stage_q == 2'd3) begin
              state_d    = StAdapt;
              ctle_d     = best_code_q;
              level_load = 1'b1;
            end else if (candidate_valid) begin
              // coarse codes start from the levels LEVEL found, the others from the best code's
              phase_d     = ScanAcquire;
              ctle_d      = candidate[3:0];
              level_clear = 1'b1;
              level_load  = 1'b1;
              if (stage_q == 2'd0) begin
                level_top_load    = anchor_top_q;
                level_bottom_load = anchor_bottom_q;
              end
            end else begin
              index_d = index_q + 2'd1;
              if (index_d == stage_size) begin
                index_d  = '0;
                stage_d  = stage_q + 2'd1;
                center_d = best_code_q;
              end
            end
          end

          ScanAcquire: begin
            level_track = 1'b1;
            if (level_clamped) begin
              code_done       = 1'b1;
              code_eye        = EyeClosed;
              code_above_best = EyeClosed > $signed(best_eye_q);
            end else if (top_updates >= ScanCount && bottom_updates >= ScanCount && level_settled) begin
              phase_d      = ScanEdges;
              round_d      = '0;
              edge_dwell_d = '0;
              seen_d       = '0;
              crossed_d    = '0;
              edge_load    = 1'b1;
            end
          end

          default: begin
            if (edge_done == 2'b11) begin
              worst_d      = worst_new;
              edge_dwell_d = '0;
              seen_d       = '0;
              crossed_d    = '0;
              if (round_q == 2'd2) begin
                code_done = 1'b1;
                code_eye  = worst_new;
              end else begin
                round_d   = round_q + 2'd1;
                edge_load = 1'b1;
              end
            end else begin
              if (edge_dwell_q >= Settle) begin
                seen_d    = dwell_seen;
                crossed_d = dwell_crossed;
              end
              if (edge_dwell_q == EdgeLast) begin
                edge_step    = 1'b1;
                edge_dwell_d = '0;
                seen_d       = '0;
                crossed_d    = '0;
              end else begin
                edge_dwell_d = edge_dwell_q + 8'd1;
              end
            end
          end
        endcase

        // the code's eye against the best so far, then the next code
        if (code_done) begin
          if (!best_valid_q || code_above_best) begin
            best_valid_d  = 1'b1;
            best_code_d   = ctle_q;
            best_eye_d    = code_eye;
            best_top_d    = level_top_o;
            best_bottom_d = level_bottom_o;
          end
          phase_d = ScanSelect;
          index_d = index_q + 2'd1;
          if (index_d == stage_size) begin
            index_d  = '0;
            stage_d  = stage_q + 2'd1;
            center_d = best_code_d;
          end
        end

        if (timer_q >= timeout_scan_i) begin
          state_d        = StFail;
          fail_state_d   = StScan;
          timeout_flag_d = 1'b1;
        end
      end

      StAdapt: begin
        level_track = 1'b1;
        level_fine  = 1'b1;
      end

      default: begin
      end
    endcase

    if (!enable_i) begin
      state_d = StReset;
    end

    if (state_d != state_q) begin
      timer_d = '0;
    end else begin
      timer_d = timer_q == '1 ? timer_q : timer_q + 16'd1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= StReset;
      fail_state_q    <= StReset;
      timer_q         <= '0;
      trim_flag_q     <= 1'b0;
      timeout_flag_q  <= 1'b0;
      trim_error_q    <= '0;
      trim_q          <= '0;
      ctle_q          <= '0;
      pass_q          <= 1'b0;
      data_dwell_q    <= '0;
      err_dwell_q     <= '0;
      ones_q          <= '0;
      phase_q         <= ScanSelect;
      stage_q         <= '0;
      index_q         <= '0;
      round_q         <= '0;
      center_q        <= '0;
      edge_dwell_q    <= '0;
      seen_q          <= '0;
      crossed_q       <= '0;
      worst_q         <= '0;
      best_valid_q    <= 1'b0;
      best_code_q     <= '0;
      best_eye_q      <= '0;
      best_top_q      <= Nominal;
      best_bottom_q   <= Nominal;
      anchor_top_q    <= Nominal;
      anchor_bottom_q <= Nominal;
    end else begin
      state_q         <= state_d;
      fail_state_q    <= fail_state_d;
      timer_q         <= timer_d;
      trim_flag_q     <= trim_flag_d;
      timeout_flag_q  <= timeout_flag_d;
      trim_error_q    <= trim_error_d;
      trim_q          <= trim_d;
      ctle_q          <= ctle_d;
      pass_q          <= pass_d;
      data_dwell_q    <= data_dwell_d;
      err_dwell_q     <= err_dwell_d;
      ones_q          <= ones_d;
      phase_q         <= phase_d;
      stage_q         <= stage_d;
      index_q         <= index_d;
      round_q         <= round_d;
      center_q        <= center_d;
      edge_dwell_q    <= edge_dwell_d;
      seen_q          <= seen_d;
      crossed_q       <= crossed_d;
      worst_q         <= worst_d;
      best_valid_q    <= best_valid_d;
      best_code_q     <= best_code_d;
      best_eye_q      <= best_eye_d;
      best_top_q      <= best_top_d;
      best_bottom_q   <= best_bottom_d;
      anchor_top_q    <= anchor_top_d;
      anchor_bottom_q <= anchor_bottom_d;
    end
  end

  // codes of the eight channels
  // during the trim each code is the search's probe alone, and the parked slicer of each phase
  // sits at an end of the DAC range
  logic [7:0][9:0] threshold;
  logic [7:0][8:0] code_d;
  logic            add_trim;

  always_comb begin
    add_trim          = 1'b1;
    threshold[ChHiE]  = 10'($signed(upper));
    threshold[ChMidE] = 10'($signed(middle));
    threshold[ChLoE]  = 10'($signed(lower));
    threshold[ChErrE] = 10'($signed(top_code));
    threshold[ChHiO]  = 10'($signed(upper));
    threshold[ChMidO] = 10'($signed(middle));
    threshold[ChLoO]  = 10'($signed(lower));
    threshold[ChErrO] = 10'($signed(bottom_code));

    if (state_q == StTrim) begin
      add_trim  = 1'b0;
      threshold = trim_probe;
      if (pass_q) begin
        threshold[ChLoE] = -10'sd256;
        threshold[ChLoO] = -10'sd256;
      end else begin
        threshold[ChHiE] = 10'sd255;
        threshold[ChHiO] = 10'sd255;
      end
    end else if (state_q == StScan && phase_q == ScanEdges) begin
      threshold[ChErrE] = edge_probe[0];
      threshold[ChErrO] = edge_probe[1];
    end

    for (int ch = 0; ch < NumChannels; ch++) begin
      code_d[ch] = saturate(11'($signed(threshold[ch])) + (add_trim ? 11'($signed(trim_q[ch])) : 11'sd0));
    end
  end

  // registered, so the path to the clk250 code registers is a single mux
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_o <= '0;
    end else begin
      code_o <= code_d;
    end
  end

  assign state_o        = state_q;
  assign trained_o      = state_q == StAdapt;
  assign trim_flag_o    = trim_flag_q;
  assign timeout_flag_o = timeout_flag_q;
  assign fail_state_o   = fail_state_q;
  assign trim_error_o   = trim_error_q;
  assign short_en_o     = state_q == StTrim;
  assign ctle_code_o    = ctle_q;
  assign trim_o         = trim_q;
  assign eye_o          = best_eye_q;
  assign best_code_o    = best_code_q;

endmodule : rx_ctrl_seq
