module rdphy_offset #(
  parameter int N = 16,
  parameter int K = 4,
  parameter int DECISIONS = 64
) (
  input  logic           clk,
  input  logic           rst_n,
  input  logic           start,
  input  logic           abort,
  input  logic           invert,
  input  logic [K-1:0]   decision_valid,
  input  logic [N*K-1:0] decision,
  input  logic           write,
  input  logic [$clog2(N+1)-1:0] write_index,
  input  logic [4:0]     write_code,
  output logic [5*N-1:0] codes,
  output logic           step,
  output logic           evaluating,
  output logic           done,
  output logic           range_fail
);

  localparam int CW = $clog2(DECISIONS + K + 1);
  localparam int IW = $clog2(N + 1);
  localparam int XW = (N > 1) ? $clog2(N) : 1;

  typedef enum logic [1:0] {SEARCH, CENTRE, NEIGHBOUR} phase_t;

  logic busy;
  phase_t phase;
  logic [2:0] bit_index;
  logic [XW-1:0] index;
  logic [CW-1:0] count;
  logic [CW-1:0] ones [N];
  logic [CW-1:0] spread [N];
  logic [4:0] code [N];
  logic [N-1:0] downward;
  logic [N-1:0] one_sided;
  logic [N-1:0] moved;
  logic fail;

  for (genvar n = 0; n < N; n++) begin : g_out
    assign codes[5*n +: 5] = code[n];
  end

  // decisions accepted this cycle
  logic [CW-1:0] slots;
  always_comb begin
    slots = '0;
    for (int k = 0; k < K; k++) slots = slots + CW'(decision_valid[k]);
  end

  wire measured = (count >= CW'(DECISIONS));

  function automatic logic [CW-1:0] distance(input logic [CW-1:0] high, input logic [CW-1:0] total);
    logic [CW:0] twice;
    twice = {high, 1'b0};
    return (twice > {1'b0, total}) ? CW'(twice - {1'b0, total}) : CW'({1'b0, total} - twice);
  endfunction

  // one comparator a cycle once a measurement is complete
  wire [CW-1:0] high_count = ones[index];
  wire [4:0] current = code[index];
  wire high = {high_count, 1'b0} > {1'b0, count};
  wire [CW-1:0] spread_now = distance(high_count, count);
  wire sided_now = (high_count == '0) || (high_count == count);

  logic [4:0] next_code;
  logic next_fail;
  always_comb begin
    next_code = current;
    next_fail = 1'b0;
    case (phase)
      SEARCH: begin
        if (high) next_code[bit_index] = 1'b0;
        if (bit_index != 3'd0) next_code[bit_index - 3'd1] = 1'b1;
      end
      CENTRE: begin
        if (high && current != 5'd0) next_code = current - 5'd1;
        else if (!high && current != 5'd31) next_code = current + 5'd1;
      end
      default: begin
        // keep the neighbour only if it balances better, then check the ends of the range
        logic keep_centre;
        logic sided;
        keep_centre = moved[index] && spread_now >= spread[index];
        if (keep_centre) next_code = downward[index] ? current + 5'd1 : current - 5'd1;
        sided = (keep_centre || !moved[index]) ? one_sided[index] : sided_now;
        next_fail = sided && (next_code == 5'd0 || next_code == 5'd31);
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      evaluating <= 1'b0;
      phase <= SEARCH;
      bit_index <= '0;
      index <= '0;
      count <= '0;
      done <= 1'b0;
      step <= 1'b0;
      fail <= 1'b0;
      range_fail <= 1'b0;
      downward <= '0;
      one_sided <= '0;
      moved <= '0;
      for (int n = 0; n < N; n++) begin
        ones[n] <= '0;
        spread[n] <= '0;
        code[n] <= 5'd16;
      end
    end else if (abort) begin
      busy <= 1'b0;
      evaluating <= 1'b0;
      step <= 1'b0;
    end else begin
      step <= 1'b0;
      if (!busy) begin
        if (start) begin
          busy <= 1'b1;
          phase <= SEARCH;
          bit_index <= 3'd4;
          count <= '0;
          done <= 1'b0;
          fail <= 1'b0;
          range_fail <= 1'b0;
          for (int n = 0; n < N; n++) begin
            ones[n] <= '0;
            code[n] <= 5'd16;
          end
        end else if (write) begin
          for (int n = 0; n < N; n++)
            if (write_index == IW'(n)) code[n] <= write_code;
        end
      end else if (!evaluating) begin
        if (measured) begin
          evaluating <= 1'b1;
          index <= '0;
          step <= 1'b1;
        end else begin
          count <= count + slots;
          for (int n = 0; n < N; n++) begin
            logic [CW-1:0] add;
            add = '0;
            for (int k = 0; k < K; k++) add = add + CW'(decision_valid[k] && (decision[n*K + k] != invert));
            ones[n] <= ones[n] + add;
          end
        end
      end else begin
        code[index] <= next_code;
        if (phase == CENTRE) begin
          spread[index] <= spread_now;
          downward[index] <= high;
          one_sided[index] <= sided_now;
          moved[index] <= next_code != current;
        end
        if (phase == NEIGHBOUR && next_fail) fail <= 1'b1;

        if (index != XW'(N - 1)) begin
          index <= index + XW'(1);
        end else begin
          evaluating <= 1'b0;
          count <= '0;
          for (int n = 0; n < N; n++) ones[n] <= '0;
          case (phase)
            SEARCH: begin
              if (bit_index == 3'd0) phase <= CENTRE;
              else bit_index <= bit_index - 3'd1;
            end
            CENTRE: phase <= NEIGHBOUR;
            default: begin
              busy <= 1'b0;
              done <= 1'b1;
              range_fail <= fail || next_fail;
            end
          endcase
        end
      end
    end
  end

endmodule
