module rdphy_ctrl
  import rdphy_pkg::*;
(
  input  logic         clk,
  input  logic         rst_n,

  // register bus
  input  logic [7:0]   addr,
  input  logic [15:0]  wdata,
  input  logic         write,
  input  logic         read,
  output logic [15:0]  rdata,

  // reads from the controller, command phase in half clk cycles
  input  logic         rd_cmd,
  input  logic         rd_bl32,
  input  logic         rd_phase,

  // read command to the memory
  output logic         cmd_read,
  output logic         cmd_bl32,
  output logic         cmd_phase,

  // analog side
  input  logic         rclk,
  input  logic [63:0]  group_q,
  input  logic         dec,
  output logic         gate_en,
  output logic         cal,
  output logic         pd_hold,
  output logic [7:0]   centre_code,
  output logic [39:0]  deskew_code,
  output logic [4:0]   phase_code,
  output logic [39:0]  trim_even,
  output logic [39:0]  trim_odd,
  output logic [6:0]   trim_pd,

  // read data, DQ0 in bits 15:0, oldest bit first
  output logic         word_valid,
  output logic [127:0] word_data,
  output logic [3:0]   status,
  output logic         busy
);

  // configuration
  logic start, track, trim_invert, clear_counts, gate_half;
  logic [3:0] gate_delay, gate_len, thresh, min_transitions;
  logic [4:0] ratio;
  logic [7:0] limit;
  logic [15:0] timeout_offset, timeout_sweep, timeout_phase;
  logic write_centre, write_offset, write_phase, write_trim_pd;
  logic write_deskew, write_trim_even, write_trim_odd;
  logic [2:0] write_lane;
  logic [7:0] write_value;

  // shadow codes
  logic [7:0] centre_shadow;
  logic [3:0] offset_shadow;
  logic [39:0] deskew_shadow;
  logic [4:0] phase_shadow;
  logic [79:0] sampler_shadow;
  logic [6:0] pd_shadow;
  logic cal_shadow, pd_hold_shadow;
  logic [3:0] offset_active, offset_next;

  logic seq_read;
  logic issue, issue_bl32, issue_phase;
  assign issue = busy ? seq_read : rd_cmd;
  assign issue_bl32 = busy ? 1'b1 : rd_bl32;
  assign issue_phase = busy ? 1'b0 : rd_phase;

  // data end of the last burst, in half clk cycles from now
  logic signed [6:0] end_rel;
  logic signed [6:0] gap;
  logic seamless, short_gap, long_gap;
  assign gap = $signed({6'd0, issue_phase}) - end_rel;
  assign seamless = (gap == 7'sd0);
  assign short_gap = (gap >= 7'sd2) && (gap < 7'sd8);
  assign long_gap = (gap >= 7'sd8);

  logic [1:0] tag;
  logic [7:0] pipe_valid, pipe_bl32, pipe_long, pipe_phase;
  logic [1:0] pipe_tag [8];
  logic [3:0] hold;
  logic [3:0] shut_count;
  logic [1:0] opening_tag;
  logic [1:0] opened_tag;
  wire [2:0] tap = (gate_delay == 4'd0) ? 3'd0 : (gate_delay > 4'd8) ? 3'd7 : 3'(gate_delay - 4'd1);

  // with GATE_HALF set, a read in the second half of clk opens the gate one cycle later
  wire late = gate_half && pipe_phase[tap];
  wire on_time = pipe_valid[tap] && !late;
  wire one_late = gate_half && tap != 3'd7 && pipe_valid[tap + 3'd1] && pipe_phase[tap + 3'd1];
  wire delayed = on_time || one_late;
  wire [2:0] opened = one_late ? tap + 3'd1 : tap;
  wire gate_falls = !delayed && shut_count == 4'd1 && hold == 4'd0;

  // reads after a long gap belong to the next gate opening and must not hold this one
  logic long_in_flight;
  always_comb begin
    long_in_flight = 1'b0;
    for (int j = 0; j < 8; j++)
      if (3'(j) < tap || (3'(j) == tap && late)) long_in_flight |= pipe_valid[j] && pipe_long[j];
  end

  // burst descriptors for the word slots
  wire [1:0] desc_tag [16];
  wire [2:0] desc_info [16];
  logic [4:0] desc_wr, desc_rd;
  logic push;
  assign push = issue && (seamless || short_gap || long_gap);

  // descriptor entries, each written through a clock gate of its own
  wire [1:0] push_tag = long_gap ? tag + 2'd1 : tag;
  for (genvar j = 0; j < 16; j++) begin : g_desc
    logic desc_clk;
    logic [4:0] entry;
    rdphy_clock_gate desc_gate (.clk, .enable(push && desc_wr[3:0] == 4'(j)), .gclk(desc_clk));
    always_ff @(posedge desc_clk or negedge rst_n) begin
      if (!rst_n) entry <= '0;
      else entry <= {push_tag, short_gap, issue_bl32, !seamless};
    end
    assign desc_tag[j] = entry[4:3];
    assign desc_info[j] = entry[2:0];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmd_read <= 1'b0;
      cmd_bl32 <= 1'b0;
      cmd_phase <= 1'b0;
      end_rel <= -7'sd32;
      tag <= '0;
      pipe_valid <= '0;
      pipe_bl32 <= '0;
      pipe_long <= '0;
      pipe_phase <= '0;
      for (int j = 0; j < 8; j++) pipe_tag[j] <= '0;
      hold <= '0;
      shut_count <= '0;
      gate_en <= 1'b0;
      opened_tag <= '0;
      desc_wr <= '0;
    end else begin
      cmd_read <= push;
      cmd_bl32 <= issue_bl32;
      cmd_phase <= issue_phase;

      // classify against the previous burst, gaps in units of 8 UI
      if (end_rel > -7'sd32) end_rel <= end_rel - 7'sd2;
      if (push) begin
        end_rel <= $signed({6'd0, issue_phase}) + (issue_bl32 ? 7'sd4 : 7'sd2) - 7'sd2;
        if (long_gap) tag <= tag + 2'd1;
        desc_wr <= desc_wr + 5'd1;
      end

      pipe_valid <= {pipe_valid[6:0], push};
      pipe_bl32 <= {pipe_bl32[6:0], issue_bl32};
      pipe_long <= {pipe_long[6:0], long_gap};
      pipe_phase <= {pipe_phase[6:0], issue_phase};
      pipe_tag[0] <= push_tag;
      for (int j = 1; j < 8; j++) pipe_tag[j] <= pipe_tag[j - 1];

      // the gate stays open through gaps shorter than 48 UI
      if (push && !long_gap && !long_in_flight) hold <= {1'b0, tap} + 4'd1 + {3'd0, gate_half && issue_phase};
      else if (hold != 4'd0) hold <= hold - 4'd1;

      if (delayed) begin
        gate_en <= 1'b1;
        shut_count <= (pipe_bl32[opened] ? 4'd2 : 4'd1) + gate_len;
        if (pipe_long[opened]) opened_tag <= pipe_tag[opened];
      end else if (shut_count != 4'd0) begin
        if (shut_count != 4'd1 || hold == 4'd0) shut_count <= shut_count - 4'd1;
        if (gate_falls) gate_en <= 1'b0;
      end
    end
  end

  // each entry holds a pair of groups, 2m+1 and 2m+2, or group 0 alone
  localparam int ENTRIES = FIFO_DEPTH / 2;

  logic [64:0] fifo_older [ENTRIES];
  logic [64:0] fifo_newer [ENTRIES];
  logic [2:0] wbin, wgray, rbin;
  logic [2:0] wgray_meta, wgray_sync;
  logic first_group;
  logic half;

  wire rclk_n = ~rclk;
  wire write_entry = first_group || half;
  wire [1:0] write_slot = wbin[1:0];

  // latches open while RCLK is high close on its falling edge, the capture edge, and need
  // neither a clock inverter nor an enable multiplexer a bit; the older group of a pair goes
  // straight into its entry, which the reader leaves alone until the newer one follows
  for (genvar e = 0; e < ENTRIES; e++) begin : g_entry
    always_latch begin
      if (!rst_n) fifo_older[e] = '0;
      else if (rclk && !write_entry && write_slot == 2'(e)) fifo_older[e] = {dec, group_q};
    end
    always_latch begin
      if (!rst_n) fifo_newer[e] = '0;
      else if (rclk && write_entry && write_slot == 2'(e)) fifo_newer[e] = {first_group, group_q};
    end
  end

  // pointers move on the same falling edge, after the latches have shut
  always_ff @(posedge rclk_n or negedge rst_n) begin
    if (!rst_n) begin
      wbin <= '0;
      wgray <= '0;
      half <= 1'b0;
    end else if (write_entry) begin
      wbin <= wbin + 3'd1;
      wgray <= (wbin + 3'd1) ^ ((wbin + 3'd1) >> 1);
      half <= 1'b0;
    end else begin
      half <= 1'b1;
    end
  end

  // RCLK is stopped and low whenever the gate is shut
  always_ff @(posedge rclk_n or negedge gate_en) begin
    if (!gate_en) first_group <= 1'b1;
    else first_group <= 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wgray_meta <= '0;
      wgray_sync <= '0;
    end else begin
      wgray_meta <= wgray;
      wgray_sync <= wgray_meta;
    end
  end

  wire [2:0] wbin_sync = {wgray_sync[2], wgray_sync[2] ^ wgray_sync[1], ^wgray_sync};
  wire [2:0] available = wbin_sync - rbin;
  logic [64:0] head_older, head_newer;
  rdphy_mux4 #(.WIDTH(65)) read_older (
    .a0(fifo_older[0]), .a1(fifo_older[1]), .a2(fifo_older[2]), .a3(fifo_older[3]),
    .select(rbin[1:0]), .y(head_older)
  );
  rdphy_mux4 #(.WIDTH(65)) read_newer (
    .a0(fifo_newer[0]), .a1(fifo_newer[1]), .a2(fifo_newer[2]), .a3(fifo_newer[3]),
    .select(rbin[1:0]), .y(head_newer)
  );
  wire head_first = head_newer[64];

  // end of an opening: the last decision is read on clk after the gate shuts
  logic gate_prev, dec_meta, dec_sync, dec_last;
  logic [1:0] close_age;
  logic closing, groups_seen, close_now, flushing;
  logic [1:0] slot_pos;
  wire group_zero = available != 3'd0 && head_first && !closing && !flushing;
  wire group_pair = available != 3'd0 && !head_first;
  wire opening_start = group_zero;
  wire older_late = head_older[64];
  wire [63:0] older = head_older[63:0];
  wire [63:0] newer = head_newer[63:0];
  // descriptor read through the kit's four-way cells
  logic [4:0] desc_quarter [4];
  logic [4:0] desc_head;
  for (genvar q = 0; q < 4; q++) begin : g_desc_read
    rdphy_mux4 #(.WIDTH(5)) quarter (
      .a0({desc_tag[4*q], desc_info[4*q]}), .a1({desc_tag[4*q + 1], desc_info[4*q + 1]}),
      .a2({desc_tag[4*q + 2], desc_info[4*q + 2]}), .a3({desc_tag[4*q + 3], desc_info[4*q + 3]}),
      .select(desc_rd[1:0]), .y(desc_quarter[q])
    );
  end
  rdphy_mux4 #(.WIDTH(5)) desc_read (
    .a0(desc_quarter[0]), .a1(desc_quarter[1]), .a2(desc_quarter[2]), .a3(desc_quarter[3]),
    .select(desc_rd[3:2]), .y(desc_head)
  );
  wire desc_stale = desc_rd != desc_wr && desc_head[4:3] == opening_tag;
  wire [2:0] info = desc_head[2:0];
  wire [1:0] slots = {1'b0, info[2]} + (info[1] ? 2'd2 : 2'd1);
  assign close_now = closing && close_age == 2'd3 && !group_pair && (available == 3'd0 || head_first);

  // one word slot for each pair
  wire slot_valid = group_pair && desc_stale;
  wire slot_data = !(info[2] && slot_pos == 2'd0);
  wire slot_first = info[0] && slot_pos == {1'b0, info[2]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rbin <= '0;
      gate_prev <= 1'b0;
      dec_meta <= 1'b0;
      dec_sync <= 1'b0;
      dec_last <= 1'b0;
      close_age <= '0;
      closing <= 1'b0;
      flushing <= 1'b0;
      opening_tag <= '0;
      groups_seen <= 1'b0;
      slot_pos <= '0;
      desc_rd <= '0;
    end else begin
      gate_prev <= gate_en;
      dec_meta <= dec;
      dec_sync <= dec_meta;

      if (gate_prev && !gate_en) begin
        closing <= 1'b1;
        close_age <= 2'd1;
      end else if (closing && close_age != 2'd3) begin
        close_age <= close_age + 2'd1;
        if (close_age == 2'd2) dec_last <= dec_sync;
      end
      if (close_now) begin
        closing <= 1'b0;
        groups_seen <= 1'b0;
        flushing <= 1'b1;
      end

      // slots left by an opening that delivered fewer words than it was sent
      if (flushing) begin
        if (desc_stale) begin
          desc_rd <= desc_rd + 5'd1;
          slot_pos <= '0;
        end else begin
          flushing <= 1'b0;
        end
      end

      if (group_zero) begin
        rbin <= rbin + 3'd1;
        groups_seen <= 1'b1;
        opening_tag <= opened_tag;
      end else if (group_pair) begin
        rbin <= rbin + 3'd1;
        if (slot_valid) begin
          if (slot_pos + 2'd1 == slots) begin
            slot_pos <= '0;
            desc_rd <= desc_rd + 5'd1;
          end else begin
            slot_pos <= slot_pos + 2'd1;
          end
        end
      end
    end
  end

  wire close_event = close_now && groups_seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) offset_active <= 4'd8;
    else if (group_zero) offset_active <= offset_next;
  end

  logic word_first;
  logic pd_valid, pd_late, pd_drop;
  logic [3:0] pd_transitions;

  rdphy_word word_former (
    .clk, .rst_n, .group_zero, .group_pair, .older, .newer, .older_late,
    .offset(offset_active), .slot_valid, .slot_data, .slot_first,
    .close(close_event), .close_late(dec_last),
    .word_valid, .word_first, .word(word_data),
    .pd_valid, .pd_late, .pd_drop, .pd_transitions
  );

  logic [7:0] lane_errors;
  logic word_clk;
  rdphy_clock_gate word_gate (.clk, .enable(word_valid), .gclk(word_clk));
  for (genvar i = 0; i < LANES; i++) begin : g_check
    rdphy_prbs prbs_check (
      .word_clk, .rst_n, .first(word_first), .word(word_data[16*i +: 16]), .error(lane_errors[i])
    );
  end

  // lane words with errors and words checked, since the last clear
  logic [15:0] errors, checked_words;
  logic checked;
  wire [16:0] error_sum = {1'b0, errors} + 17'($countones(lane_errors));
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      errors <= '0;
      checked_words <= '0;
      checked <= 1'b0;
    end else begin
      checked <= word_valid;
      if (clear_counts) begin
        errors <= '0;
        checked_words <= '0;
      end else if (checked) begin
        errors <= error_sum[16] ? 16'hffff : error_sum[15:0];
        if (checked_words != 16'hffff) checked_words <= checked_words + 16'd1;
      end
    end
  end

  // offset trims, one comparator at a time
  logic offset_start, collect, abort;
  logic offset_step, offset_done, offset_fail, offset_evaluating, offset_detector;
  logic [79:0] trim_codes;

  wire sampler_write = write_trim_even || write_trim_odd || write_trim_pd;
  wire [4:0] sampler_index = write_trim_pd ? 5'd16 : {1'b0, write_lane, write_trim_odd};

  rdphy_offset #(.DECISIONS(OFFSET_DECISIONS)) offset (
    .clk, .rst_n, .start(offset_start), .abort, .invert(trim_invert),
    .newer_valid((group_pair || group_zero) && collect), .older_valid(group_pair && collect),
    .newer, .older,
    .pd_valid(pd_valid && !pd_drop && collect), .pd_late,
    .write(sampler_write), .write_index(sampler_index), .write_code(write_value[6:0]),
    .codes(trim_codes), .pd_code(pd_shadow), .step(offset_step), .evaluating(offset_evaluating),
    .done(offset_done), .range_fail(offset_fail), .detector(offset_detector)
  );

  for (genvar i = 0; i < LANES; i++) begin : g_trims
    assign sampler_shadow[5*i +: 5] = trim_codes[10*i +: 5];
    assign sampler_shadow[40 + 5*i +: 5] = trim_codes[10*i + 5 +: 5];
  end

  // deskew and phase trim
  logic sweep_clear, sweep_valid, sweep_complete, compute, compute_done;
  logic [7:0] sweep_code, sweep_pass, centre_found, ui_codes, top;
  logic [3:0] compute_status;
  logic phase_start, collect_phase, phase_step, phase_done, phase_fail;

  wire phase_decision = pd_valid && collect_phase;

  rdphy_deskew deskew (
    .clk, .rst_n, .abort, .sweep_clear, .sweep_valid, .sweep_code, .sweep_pass, .sweep_complete,
    .compute, .ratio, .top, .compute_done, .compute_status, .centre(centre_found), .ui_codes,
    .phase_start, .pd_valid(phase_decision), .pd_late, .pd_drop, .pd_transitions,
    .min_transitions, .phase_done, .phase_step, .phase_fail,
    .write_deskew, .write_lane, .write_phase, .write_code(write_value[4:0]),
    .deskew_codes(deskew_shadow), .phase_code(phase_shadow)
  );

  // centring loop
  logic load, ui_valid, pending, copy;
  logic [7:0] load_code, steps, moves;
  logic [3:0] load_offset;

  wire tracking = track && !busy && status == ST_DONE;

  rdphy_centre centre (
    .clk, .rst_n, .track(tracking), .pd_valid, .pd_late, .pd_drop,
    .pd_transitions, .thresh, .min_transitions, .opening_start, .copied(copy),
    .top, .ui_codes, .ui_valid, .load, .load_code, .load_offset,
    .write_code(write_centre), .write_offset, .write_value,
    .code(centre_shadow), .offset(offset_shadow), .pending, .steps, .moves
  );

  logic [15:0] words;
  logic seq_cal, seq_pd_hold;
  rdphy_seq seq (
    .clk, .rst_n, .start, .timeout_offset, .timeout_sweep, .timeout_phase, .limit,
    .opening_start, .opening_end(close_now), .word_valid, .word_first,
    .dq0_word(word_data[15:0]), .lane_errors,
    .offset_step, .offset_done, .offset_fail, .offset_detector, .evaluating(offset_evaluating),
    .offset_start, .collect,
    .sweep_clear, .sweep_valid, .sweep_code, .sweep_pass, .sweep_complete, .compute, .compute_done,
    .compute_status, .centre(centre_found), .ui_codes,
    .phase_start, .collect_phase, .phase_step, .phase_done, .phase_fail,
    .load, .load_code, .load_offset, .top, .ui_valid,
    .cmd_read(seq_read), .cal(seq_cal), .pd_hold(seq_pd_hold), .abort, .busy, .status, .words
  );
  assign cal_shadow = seq_cal;
  assign pd_hold_shadow = seq_pd_hold;

  // codes move on the edge that shuts the gate or while it is shut, because a 48 UI gap leaves it
  // shut for one clk only; the word offset waits for the next opening's first group
  assign copy = !delayed && (!gate_en || gate_falls) && !offset_evaluating;

  // one clock gate for the whole code bank instead of an enable multiplexer a bit
  logic copy_clk;
  rdphy_clock_gate copy_gate (.clk, .enable(copy), .gclk(copy_clk));

  always_ff @(posedge copy_clk or negedge rst_n) begin
    if (!rst_n) begin
      centre_code <= '0;
      offset_next <= 4'd8;
      deskew_code <= {LANES{5'd16}};
      phase_code <= 5'd16;
      trim_even <= {LANES{5'd16}};
      trim_odd <= {LANES{5'd16}};
      trim_pd <= 7'd64;
      cal <= 1'b0;
      pd_hold <= 1'b0;
    end else begin
      centre_code <= centre_shadow;
      offset_next <= offset_shadow;
      deskew_code <= deskew_shadow;
      phase_code <= phase_shadow;
      trim_even <= sampler_shadow[39:0];
      trim_odd <= sampler_shadow[79:40];
      trim_pd <= pd_shadow;
      cal <= cal_shadow;
      pd_hold <= pd_hold_shadow;
    end
  end

  rdphy_regs regs (
    .clk, .rst_n, .addr, .wdata, .write, .read, .rdata,
    .start, .track, .trim_invert, .gate_delay, .gate_len, .gate_half, .thresh, .min_transitions,
    .ratio, .limit, .timeout_offset, .timeout_sweep, .timeout_phase, .clear_counts,
    .write_centre, .write_offset, .write_phase, .write_trim_pd, .write_deskew,
    .write_trim_even, .write_trim_odd, .write_lane, .write_value,
    .status, .busy, .ui_valid, .pending, .top, .ui_codes, .steps, .moves,
    .errors, .words(checked_words), .train_words(words), .centre(centre_shadow), .offset(offset_shadow),
    .phase(phase_shadow), .trim_pd(pd_shadow), .deskew(deskew_shadow),
    .trim_even(sampler_shadow[39:0]), .trim_odd(sampler_shadow[79:40])
  );

endmodule
