module rdphy_seq
  import rdphy_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] timeout_offset,
  input  logic [15:0] timeout_sweep,
  input  logic [15:0] timeout_phase,
  input  logic [7:0]  limit,

  // datapath events
  input  logic        opening_start,
  input  logic        opening_end,
  input  logic        word_valid,
  input  logic        word_first,
  input  logic [15:0] dq0_word,
  input  logic [7:0]  lane_errors,

  // offset trims
  input  logic        offset_step,
  input  logic        offset_done,
  input  logic        offset_fail,
  input  logic        offset_detector,
  input  logic        evaluating,
  output logic        offset_start,
  output logic        collect,

  // sweep and deskew
  output logic        sweep_clear,
  output logic        sweep_valid,
  output logic [7:0]  sweep_code,
  output logic [7:0]  sweep_pass,
  input  logic        sweep_complete,
  output logic        compute,
  input  logic        compute_done,
  input  logic [3:0]  compute_status,
  input  logic [7:0]  centre,
  input  logic [7:0]  ui_codes,

  // phase trim
  output logic        phase_start,
  output logic        collect_phase,
  input  logic        phase_step,
  input  logic        phase_done,
  input  logic        phase_fail,

  // centring code and word offset
  output logic        load,
  output logic [7:0]  load_code,
  output logic [3:0]  load_offset,
  output logic [7:0]  top,
  output logic        ui_valid,

  // reads and state
  output logic        cmd_read,
  output logic        cal,
  output logic        pd_hold,
  output logic        abort,
  output logic        busy,
  output logic [3:0]  status,
  output logic [15:0] words
);

  typedef enum logic [3:0] {
    IDLE, OFFSET, SWEEP_NEXT, SWEEP, COMPUTE, ALIGN, PHASE, STOP
  } state_t;

  localparam logic [23:0] HEAD = prbs7_head(DQ0_SEED);

  state_t state;
  logic [15:0] remaining;
  logic [3:0] fail_status;

  // opening runner, seamless BL32 reads then wait for the gate to shut; a sampler's step takes
  // eight decisions a pop and needs fewer reads than a detector word count
  wire [4:0] reads = (state == OFFSET && !offset_detector) ? 5'(OFFSET_READS) : 5'(OPENING_READS);
  logic running;
  logic [4:0] issued;
  logic issue_phase;
  logic opening_done;

  // sweep bookkeeping
  logic [8:0] code;
  logic [4:0] counted;
  logic [7:0] failed;
  logic checking;
  logic [8:0] top_sum;
  logic [3:0] top_count;
  logic top_eighth;
  logic aligned;
  logic [3:0] found;

  // highest code at which the strobe path stays inside the preamble: bit 0 must not reach sample
  // 0, the first edge after idle, so the centre plus a UI for each dropped sample but one, plus an
  // eighth of UI_CODES; that keeps the latency at or below 7.75 UI even where the sweep measured
  // UI_CODES over two UI (the 8.5 UI window failing, as at slow). Summed one term a cycle and held
  // at 256 once over the range; no dropped sample leaves TOP at 0
  wire [7:0] derived_top = top_sum[8] ? 8'd255 : top_sum[7:0];
  wire [7:0] top_term = top_eighth ? {3'b0, ui_codes[7:3]} : ui_codes;
  wire [8:0] top_next = top_sum + {1'b0, top_term};
  assign top = (derived_top < limit) ? derived_top : limit;
  assign busy = (state != IDLE) && (state != STOP);
  assign sweep_code = code[7:0];

  // failed holds until the cycle after sweep_valid, and load is a pulse one cycle after the
  // state that raised it, so neither needs a register of its own
  assign sweep_pass = ~failed;
  assign load_code = (state == SWEEP || state == COMPUTE) ? code[7:0] : centre;

  // framing: DQ0's first word at offset 8 against the pattern's head
  always_comb begin
    aligned = 1'b0;
    found = '0;
    for (int shift = 8; shift >= 0; shift--) begin
      if (dq0_word == HEAD[shift +: 16]) begin
        aligned = 1'b1;
        found = 4'(8 - shift);
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      issued <= '0;
      issue_phase <= 1'b0;
      cmd_read <= 1'b0;
      opening_done <= 1'b0;
    end else begin
      cmd_read <= 1'b0;
      opening_done <= 1'b0;
      if (abort) begin
        running <= 1'b0;
      end else if ((state == OFFSET || state == SWEEP || state == ALIGN || state == PHASE) && !running && !opening_done && !evaluating) begin
        running <= 1'b1;
        issued <= '0;
        issue_phase <= 1'b0;
      end else if (running) begin
        if (issued != reads) begin
          issue_phase <= ~issue_phase;
          if (!issue_phase) begin
            cmd_read <= 1'b1;
            issued <= issued + 5'd1;
          end
        end else if (opening_end) begin
          running <= 1'b0;
          opening_done <= 1'b1;
        end
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      status <= ST_IDLE;
      fail_status <= ST_IDLE;
      remaining <= '0;
      words <= '0;
      cal <= 1'b0;
      pd_hold <= 1'b0;
      abort <= 1'b0;
      offset_start <= 1'b0;
      collect <= 1'b0;
      collect_phase <= 1'b0;
      sweep_clear <= 1'b0;
      sweep_valid <= 1'b0;
      compute <= 1'b0;
      phase_start <= 1'b0;
      load <= 1'b0;
      load_offset <= 4'd8;
      ui_valid <= 1'b0;
      code <= '0;
      counted <= '0;
      failed <= '0;
      checking <= 1'b0;
      top_sum <= 9'h100;
      top_count <= '0;
      top_eighth <= 1'b0;
    end else begin
      offset_start <= 1'b0;
      sweep_clear <= 1'b0;
      sweep_valid <= 1'b0;
      compute <= 1'b0;
      phase_start <= 1'b0;
      load <= 1'b0;
      abort <= 1'b0;

      if (busy) begin
        if (remaining != 16'd0) remaining <= remaining - 16'd1;
        if (words != 16'hffff) words <= words + 16'd1;
      end

      // every step has its own time-out in words, counted down and held at zero
      if (busy && state != COMPUTE && remaining == 16'd0) begin
        status <= fail_status;
        state <= STOP;
        abort <= 1'b1;
        cal <= 1'b0;
        pd_hold <= 1'b0;
      end else begin
        case (state)
          IDLE, STOP: begin
            if (start) begin
              state <= OFFSET;
              status <= ST_BUSY;
              fail_status <= ST_OFFSET_TIMEOUT;
              remaining <= timeout_offset;
              words <= '0;
              ui_valid <= 1'b0;
              top_sum <= 9'h100;
              top_count <= '0;
              top_eighth <= 1'b0;
              cal <= 1'b1;
              pd_hold <= 1'b1;
              offset_start <= 1'b1;
              collect <= 1'b0;
            end
          end

          // trims of the 16 samplers with CAL, then the detector's comparator in place
          OFFSET: begin
            if (opening_start) collect <= 1'b1;
            if (offset_step) collect <= 1'b0;
            if (offset_done && offset_fail) begin
              status <= ST_OFFSET_RANGE;
              state <= STOP;
              abort <= 1'b1;
              cal <= 1'b0;
              pd_hold <= 1'b0;
            end else if (opening_done && !cal) begin
              state <= SWEEP_NEXT;
              fail_status <= ST_SWEEP_TIMEOUT;
              remaining <= timeout_sweep;
              sweep_clear <= 1'b1;
              code <= '0;
            end else if (offset_done) begin
              cal <= 1'b0;
              pd_hold <= 1'b0;
            end
          end

          // loop open, centring code stepped over its range
          SWEEP_NEXT: begin
            if (code == 9'd256 || sweep_complete) begin
              state <= COMPUTE;
              compute <= 1'b1;
            end else begin
              state <= SWEEP;
            end
            load <= 1'b1;
            load_offset <= 4'd8;
            counted <= '0;
            failed <= '0;
            checking <= 1'b0;
          end

          SWEEP: begin
            if (word_valid && counted != 5'(SWEEP_WORDS)) begin
              counted <= counted + 5'd1;
              checking <= 1'b1;
            end else begin
              checking <= 1'b0;
            end
            if (checking) failed <= failed | lane_errors;
            if (opening_done) begin
              if (counted == 5'(SWEEP_WORDS)) begin
                sweep_valid <= 1'b1;
                code <= code + 9'd1;
                state <= SWEEP_NEXT;
              end else begin
                state <= SWEEP_NEXT;
              end
            end
          end

          COMPUTE: begin
            if (compute_done) begin
              if (compute_status != ST_BUSY) begin
                status <= compute_status;
                state <= STOP;
              end else begin
                ui_valid <= 1'b1;
                load <= 1'b1;
                load_offset <= 4'd8;
                fail_status <= ST_SWEEP_TIMEOUT;
                state <= ALIGN;
                counted <= '0;
              end
            end
          end

          // word offset from the checker's alignment
          ALIGN: begin
            if (top_eighth || top_count != 4'd0) begin
              top_sum <= top_sum[8] ? top_sum : top_next;
              if (top_eighth) top_eighth <= 1'b0;
              else top_count <= top_count - 4'd1;
            end
            if (word_valid && word_first && counted == '0) begin
              counted <= 5'd1;
              if (aligned) begin
                load_offset <= found;
                top_sum <= (found == 4'd0) ? 9'd0 : {1'b0, centre};
                top_count <= (found == 4'd0) ? 4'd0 : found - 4'd1;
                top_eighth <= found != 4'd0;
              end else begin
                load_offset <= 4'd15;
              end
            end
            if (opening_done) begin
              if (counted == '0) begin
                counted <= '0;
              end else if (load_offset == 4'd15) begin
                status <= ST_ALIGN;
                state <= STOP;
              end else begin
                load <= 1'b1;
                state <= PHASE;
                fail_status <= ST_PHASE_TIMEOUT;
                remaining <= timeout_phase;
                phase_start <= 1'b1;
                collect_phase <= 1'b0;
              end
            end
          end

          // phase trim until the detector's decisions balance at the centre
          PHASE: begin
            if (opening_start) collect_phase <= 1'b1;
            if (phase_step) collect_phase <= 1'b0;
            if (phase_done) begin
              collect_phase <= 1'b0;
              if (phase_fail) begin
                status <= ST_PHASE_RANGE;
                state <= STOP;
              end else begin
                status <= ST_DONE;
                state <= IDLE;
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
