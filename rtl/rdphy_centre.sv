module rdphy_centre
  import rdphy_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,

  // detector words
  input  logic       track,
  input  logic       pd_valid,
  input  logic       pd_late,
  input  logic       pd_drop,
  input  logic [3:0] pd_transitions,
  input  logic [3:0] thresh,
  input  logic [3:0] min_transitions,

  // a gate opening since the last code copy
  input  logic       opening_start,
  input  logic       copied,

  // range guard
  input  logic [7:0] top,
  input  logic [7:0] ui_codes,
  input  logic       ui_valid,

  // code and word offset from training or the bus
  input  logic       load,
  input  logic [7:0] load_code,
  input  logic [3:0] load_offset,
  input  logic       write_code,
  input  logic       write_offset,
  input  logic [7:0] write_value,

  output logic [7:0] code,
  output logic [3:0] offset,
  output logic       pending,
  output logic [7:0] steps,
  output logic [7:0] moves
);

  logic signed [4:0] count;
  logic applied;

  wire informative = track && pd_valid && !pd_drop && pd_transitions >= min_transitions;
  wire signed [4:0] limit = $signed({1'b0, thresh});
  wire signed [4:0] next_count = pd_late ? count + 5'sd1 : count - 5'sd1;

  // code after one step, then the one-UI move with a bit slip near either end
  logic [7:0] stepped;
  logic [7:0] target;
  logic [3:0] target_offset;
  logic move;
  always_comb begin
    stepped = code;
    if (next_count >= limit && code != 8'd0) stepped = code - 8'd1;
    if (next_count <= -limit && code < top) stepped = code + 8'd1;

    target = stepped;
    target_offset = offset;
    move = 1'b0;
    if (ui_valid && stepped <= 8'(GUARD) && offset != 4'd0
        && {1'b0, stepped} + {1'b0, ui_codes} < {1'b0, top} - 9'(GUARD)) begin
      target = stepped + ui_codes;
      target_offset = offset - 4'd1;
      move = 1'b1;
    end
    if (ui_valid && {1'b0, stepped} + 9'(GUARD) >= {1'b0, top} && offset != 4'd8
        && stepped >= ui_codes && stepped - ui_codes > 8'(GUARD)) begin
      target = stepped - ui_codes;
      target_offset = offset + 4'd1;
      move = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= '0;
      offset <= 4'd8;
      count <= '0;
      pending <= 1'b0;
      applied <= 1'b0;
      steps <= '0;
      moves <= '0;
    end else if (load) begin
      code <= load_code;
      offset <= load_offset;
      count <= '0;
      pending <= 1'b0;
      applied <= 1'b0;
    end else begin
      if (write_code) code <= write_value;
      if (write_offset) offset <= write_value[3:0];

      // held clear until words sampled at the new code arrive
      if (pending) begin
        if (copied) applied <= 1'b1;
        if (opening_start && applied) begin
          pending <= 1'b0;
          applied <= 1'b0;
        end
      end else if (informative) begin
        if (next_count >= limit || next_count <= -limit) begin
          count <= '0;
          if (target != code) begin
            code <= target;
            offset <= target_offset;
            pending <= 1'b1;
            steps <= steps + 8'd1;
            if (move) moves <= moves + 8'd1;
          end
        end else begin
          count <= next_count;
        end
      end
    end
  end

endmodule
