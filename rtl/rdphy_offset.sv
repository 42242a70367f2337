module rdphy_offset #(
  parameter int N = 2,
  parameter int PASSES = 8,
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
  input  logic [$clog2(N*PASSES+1)-1:0] write_index,
  input  logic [4:0]     write_code,
  output logic [5*N*PASSES-1:0] codes,
  output logic [((PASSES > 1) ? $clog2(PASSES) : 1)-1:0] pass,
  output logic           step,
  output logic           evaluating,
  output logic           done,
  output logic           range_fail
);

  localparam int CW = $clog2(DECISIONS + K + 1);
  localparam int TOTAL = N * PASSES;
  localparam int WI = $clog2(TOTAL + 1);
  localparam int PW = (PASSES > 1) ? $clog2(PASSES) : 1;

  typedef enum logic [1:0] {SEARCH, CENTRE, NEIGHBOUR} phase_t;

  logic busy;
  phase_t phase;
  logic [2:0] bit_index;
  logic [CW-1:0] count;
  logic [CW-1:0] ones [N];
  logic [CW-1:0] spread [N];
  logic [N-1:0] downward;
  logic [N-1:0] one_sided;
  logic [N-1:0] moved;
  logic [4:0] code [TOTAL];
  logic [4:0] next_code [N];
  logic [N-1:0] next_fail;
  logic fail;

  for (genvar n = 0; n < TOTAL; n++) begin : g_out
    assign codes[5*n +: 5] = code[n];
  end

  // decisions accepted this cycle
  logic [CW-1:0] slots;
  always_comb begin
    slots = '0;
    for (int k = 0; k < K; k++) slots = slots + CW'(decision_valid[k]);
  end

  wire measured = (count >= CW'(DECISIONS));
  assign evaluating = busy && measured;

  function automatic logic [CW-1:0] distance(input logic [CW-1:0] high, input logic [CW-1:0] total);
    logic [CW:0] twice;
    twice = {high, 1'b0};
    return (twice > {1'b0, total}) ? CW'(twice - {1'b0, total}) : CW'({1'b0, total} - twice);
  endfunction

  function automatic int slot(input logic [PW-1:0] active, input int n);
    return int'(active) * N + n;
  endfunction

  // successive approximation, then one neighbour on the side the decisions point to
  always_comb begin
    for (int n = 0; n < N; n++) begin
      logic [4:0] current;
      logic high;
      logic keep_centre;
      logic sided;
      current = code[slot(pass, n)];
      high = {ones[n], 1'b0} > {1'b0, count};
      next_code[n] = current;
      next_fail[n] = 1'b0;
      case (phase)
        SEARCH: begin
          if (high) next_code[n][bit_index] = 1'b0;
          if (bit_index != 3'd0) next_code[n][bit_index - 3'd1] = 1'b1;
        end
        CENTRE: begin
          if (high && current != 5'd0) next_code[n] = current - 5'd1;
          else if (!high && current != 5'd31) next_code[n] = current + 5'd1;
        end
        default: begin
          keep_centre = moved[n] && distance(ones[n], count) >= spread[n];
          if (keep_centre) next_code[n] = downward[n] ? current + 5'd1 : current - 5'd1;
          sided = (keep_centre || !moved[n]) ? one_sided[n] : (ones[n] == '0 || ones[n] == count);
          next_fail[n] = sided && (next_code[n] == 5'd0 || next_code[n] == 5'd31);
        end
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      phase <= SEARCH;
      pass <= '0;
      bit_index <= '0;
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
      end
      for (int n = 0; n < TOTAL; n++) code[n] <= 5'd16;
    end else if (abort) begin
      busy <= 1'b0;
      step <= 1'b0;
    end else begin
      step <= 1'b0;
      if (!busy) begin
        if (start) begin
          busy <= 1'b1;
          phase <= SEARCH;
          pass <= '0;
          bit_index <= 3'd4;
          count <= '0;
          done <= 1'b0;
          fail <= 1'b0;
          range_fail <= 1'b0;
          for (int n = 0; n < N; n++) ones[n] <= '0;
          for (int n = 0; n < TOTAL; n++) code[n] <= 5'd16;
        end else if (write) begin
          for (int n = 0; n < TOTAL; n++)
            if (write_index == WI'(n)) code[n] <= write_code;
        end
      end else if (!measured) begin
        count <= count + slots;
        for (int n = 0; n < N; n++) begin
          logic [CW-1:0] add;
          add = '0;
          for (int k = 0; k < K; k++) add = add + CW'(decision_valid[k] && (decision[n*K + k] != invert));
          ones[n] <= ones[n] + add;
        end
      end else begin
        step <= 1'b1;
        count <= '0;
        for (int n = 0; n < N; n++) begin
          ones[n] <= '0;
          code[slot(pass, n)] <= next_code[n];
          if (phase == CENTRE) begin
            spread[n] <= distance(ones[n], count);
            downward[n] <= {ones[n], 1'b0} > {1'b0, count};
            one_sided[n] <= ones[n] == '0 || ones[n] == count;
            moved[n] <= next_code[n] != code[slot(pass, n)];
          end
        end
        case (phase)
          SEARCH: begin
            if (bit_index == 3'd0) phase <= CENTRE;
            else bit_index <= bit_index - 3'd1;
          end
          CENTRE: phase <= NEIGHBOUR;
          default: begin
            if (|next_fail) fail <= 1'b1;
            if (pass == PW'(PASSES - 1)) begin
              busy <= 1'b0;
              done <= 1'b1;
              range_fail <= fail || |next_fail;
            end else begin
              pass <= pass + PW'(1);
              phase <= SEARCH;
              bit_index <= 3'd4;
            end
          end
        endcase
      end
    end
  end

endmodule
