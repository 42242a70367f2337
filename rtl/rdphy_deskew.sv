module rdphy_deskew
  import rdphy_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        abort,

  // sweep results, one a centring code
  input  logic        sweep_clear,
  input  logic        sweep_valid,
  input  logic [7:0]  sweep_code,
  input  logic [7:0]  sweep_pass,
  output logic        sweep_complete,

  // deskew from the recorded windows
  input  logic        compute,
  input  logic [4:0]  ratio,
  input  logic [7:0]  top,
  output logic        compute_done,
  output logic [3:0]  compute_status,
  output logic [7:0]  centre,
  output logic [7:0]  ui_codes,

  // phase-trim search on detector words
  input  logic        phase_start,
  input  logic        pd_valid,
  input  logic        pd_late,
  input  logic        pd_drop,
  input  logic [3:0]  pd_transitions,
  input  logic [3:0]  min_transitions,
  output logic        phase_done,
  output logic        phase_step,
  output logic        phase_fail,

  // codes, writable with the loops off
  input  logic        write_deskew,
  input  logic [2:0]  write_lane,
  input  logic        write_phase,
  input  logic [4:0]  write_code,
  output logic [39:0] deskew_codes,
  output logic [4:0]  phase_code
);

  typedef enum logic [2:0] {W_START, W_PARTIAL, W_FAIL, W_WINDOW, W_DONE} window_t;
  typedef enum logic [2:0] {C_IDLE, C_CHECK, C_LOWER, C_RAISE, C_LANE, C_WRAP, C_STORE} compute_t;

  window_t window [LANES];
  logic [7:0] rise [LANES];
  logic [7:0] fall [LANES];
  logic [7:0] second_rise;
  logic second_fail;
  logic second_seen;

  compute_t state;
  logic [2:0] lane;
  logic [8:0] candidate;
  logic signed [9:0] delta;
  logic [4:0] skew [LANES];

  for (genvar i = 0; i < LANES; i++) begin : g_codes
    assign deskew_codes[5*i +: 5] = skew[i];
  end

  // window edges along the sweep
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < LANES; i++) begin
        window[i] <= W_START;
        rise[i] <= '0;
        fall[i] <= '0;
      end
      second_rise <= '0;
      second_fail <= 1'b0;
      second_seen <= 1'b0;
    end else if (sweep_clear) begin
      for (int i = 0; i < LANES; i++) window[i] <= W_START;
      second_fail <= 1'b0;
      second_seen <= 1'b0;
    end else if (sweep_valid) begin
      for (int i = 0; i < LANES; i++) begin
        case (window[i])
          W_START: begin
            if (sweep_pass[i]) window[i] <= W_PARTIAL;
            else window[i] <= W_FAIL;
          end
          W_PARTIAL: if (!sweep_pass[i]) window[i] <= W_FAIL;
          W_FAIL: if (sweep_pass[i]) begin
            window[i] <= W_WINDOW;
            rise[i] <= sweep_code;
          end
          W_WINDOW: if (!sweep_pass[i]) begin
            window[i] <= W_DONE;
            fall[i] <= sweep_code - 8'd1;
          end
          default: ;
        endcase
      end

      // like edge of the next DQ0 window gives one UI
      if (window[0] == W_DONE && !second_seen) begin
        if (!sweep_pass[0]) second_fail <= 1'b1;
        else if (second_fail) begin
          second_rise <= sweep_code;
          second_seen <= 1'b1;
        end
      end
    end
  end

  // every lane has a whole window and DQ0 the edge of its next one
  always_comb begin
    sweep_complete = second_seen;
    for (int i = 0; i < LANES; i++) if (window[i] != W_DONE) sweep_complete = 1'b0;
  end

  // centre and deskew codes
  wire [8:0] dq0_centre = ({1'b0, rise[0]} + {1'b0, fall[0]}) >> 1;
  wire [8:0] lane_centre = ({1'b0, rise[lane]} + {1'b0, fall[lane]}) >> 1;
  wire signed [9:0] half_ui = $signed({3'b0, ui_codes[7:1]});
  wire signed [14:0] scaled = delta * $signed({1'b0, ratio}) + 15'sd8;
  wire signed [10:0] shifted = 11'(scaled >>> 4);
  wire signed [10:0] lane_code = shifted + 11'sd16;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= C_IDLE;
      lane <= '0;
      candidate <= '0;
      delta <= '0;
      compute_done <= 1'b0;
      compute_status <= ST_IDLE;
      centre <= '0;
      ui_codes <= '0;
      for (int i = 0; i < LANES; i++) skew[i] <= 5'd16;
    end else if (abort) begin
      state <= C_IDLE;
      compute_done <= 1'b0;
    end else begin
      compute_done <= 1'b0;
      case (state)
        C_IDLE: begin
          if (compute) state <= C_CHECK;
          else if (write_deskew) skew[write_lane] <= write_code;
        end

        C_CHECK: begin
          if (window[0] != W_DONE || !second_seen || second_rise <= rise[0]) begin
            compute_status <= ST_NO_WINDOW;
            compute_done <= 1'b1;
            state <= C_IDLE;
          end else begin
            ui_codes <= second_rise - rise[0];
            candidate <= dq0_centre;
            state <= C_LOWER;
          end
        end

        // lowest DQ0 centre clear of the lower guard
        C_LOWER: begin
          if (candidate >= 9'(MIN_CENTRE) + {1'b0, ui_codes}) candidate <= candidate - {1'b0, ui_codes};
          else state <= C_RAISE;
        end

        C_RAISE: begin
          if (candidate < 9'(MIN_CENTRE)) candidate <= candidate + {1'b0, ui_codes};
          else if (candidate + 9'(GUARD) >= {1'b0, top}) begin
            compute_status <= ST_NO_WINDOW;
            compute_done <= 1'b1;
            state <= C_IDLE;
          end else begin
            centre <= candidate[7:0];
            lane <= 3'd1;
            state <= C_LANE;
          end
        end

        C_LANE: begin
          if (window[lane] != W_DONE) begin
            compute_status <= ST_NO_WINDOW;
            compute_done <= 1'b1;
            state <= C_IDLE;
          end else begin
            delta <= $signed({1'b0, lane_centre}) - $signed({1'b0, dq0_centre});
            state <= C_WRAP;
          end
        end

        // nearest window of the lane to DQ0's
        C_WRAP: begin
          if (delta > half_ui) delta <= delta - $signed({2'b0, ui_codes});
          else if (delta < -half_ui) delta <= delta + $signed({2'b0, ui_codes});
          else state <= C_STORE;
        end

        C_STORE: begin
          if (lane_code < 11'sd0 || lane_code > 11'sd31) begin
            compute_status <= ST_DESKEW_RANGE;
            compute_done <= 1'b1;
            state <= C_IDLE;
          end else begin
            skew[lane] <= lane_code[4:0];
            if (lane == 3'd7) begin
              skew[0] <= 5'd16;
              compute_status <= ST_BUSY;
              compute_done <= 1'b1;
              state <= C_IDLE;
            end else begin
              lane <= lane + 3'd1;
              state <= C_LANE;
            end
          end
        end

        default: state <= C_IDLE;
      endcase
    end
  end

  // phase trim by successive approximation until late and early decisions balance
  logic phase_busy;
  logic [2:0] phase_bit;
  logic [5:0] phase_count;
  logic [5:0] phase_late;
  logic [4:0] phase_value;
  wire informative = pd_valid && !pd_drop && pd_transitions >= min_transitions;

  assign phase_code = phase_value;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase_busy <= 1'b0;
      phase_bit <= '0;
      phase_count <= '0;
      phase_late <= '0;
      phase_value <= 5'd16;
      phase_done <= 1'b0;
      phase_fail <= 1'b0;
      phase_step <= 1'b0;
    end else if (abort) begin
      phase_busy <= 1'b0;
      phase_done <= 1'b0;
      phase_step <= 1'b0;
    end else if (!phase_busy) begin
      phase_step <= 1'b0;
      phase_done <= 1'b0;
      if (phase_start) begin
        phase_busy <= 1'b1;
        phase_bit <= 3'd4;
        phase_count <= '0;
        phase_late <= '0;
        phase_value <= 5'd16;
        phase_fail <= 1'b0;
      end else if (write_phase) begin
        phase_value <= write_code;
      end
    end else if (phase_count == 6'(PHASE_DECISIONS)) begin
      logic [4:0] trial;
      phase_step <= 1'b1;
      trial = phase_value;
      if ({phase_late, 1'b0} > 7'(PHASE_DECISIONS)) trial[phase_bit] = 1'b0;
      if (phase_bit != 3'd0) trial[phase_bit - 3'd1] = 1'b1;
      phase_value <= trial;
      phase_count <= '0;
      phase_late <= '0;
      if (phase_bit == 3'd0) begin
        phase_busy <= 1'b0;
        phase_done <= 1'b1;
        phase_fail <= (trial == 5'd0) || (trial == 5'd31);
      end else begin
        phase_bit <= phase_bit - 3'd1;
      end
    end else begin
      phase_step <= 1'b0;
      if (informative) phase_count <= phase_count + 6'd1;
      if (informative) phase_late <= phase_late + 6'(pd_late);
    end
  end

endmodule
