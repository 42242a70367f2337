module rdphy_offset #(
  parameter int N = 16,
  parameter int K = 8,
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
  output logic           done,
  output logic           range_fail
);

  localparam int CW = $clog2(DECISIONS + K + 1);

  typedef enum logic [1:0] {IDLE, SEARCH, CENTRE, NEIGHBOUR} phase_t;

  phase_t phase;
  logic [2:0] bit_index;
  logic [CW-1:0] count;
  logic [CW-1:0] kept_count;
  logic [CW-1:0] ones [N];
  logic [CW-1:0] spread [N];
  logic [CW-1:0] kept_ones [N];
  logic [4:0] code [N];
  logic [4:0] centre_code [N];

  // decisions accepted this cycle
  logic [CW-1:0] slots;
  always_comb begin
    slots = '0;
    for (int k = 0; k < K; k++) slots = slots + CW'(decision_valid[k]);
  end

  for (genvar n = 0; n < N; n++) begin : g_out
    assign codes[5*n +: 5] = code[n];
  end

  wire measured = (count >= CW'(DECISIONS));

  function automatic logic [CW-1:0] distance(input logic [CW-1:0] high, input logic [CW-1:0] total);
    logic [CW:0] twice;
    twice = {high, 1'b0};
    return (twice > {1'b0, total}) ? CW'(twice - {1'b0, total}) : CW'({1'b0, total} - twice);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      bit_index <= '0;
      count <= '0;
      kept_count <= '0;
      done <= 1'b0;
      step <= 1'b0;
      range_fail <= 1'b0;
      for (int n = 0; n < N; n++) begin
        ones[n] <= '0;
        spread[n] <= '0;
        kept_ones[n] <= '0;
        code[n] <= 5'd16;
        centre_code[n] <= 5'd16;
      end
    end else if (abort) begin
      phase <= IDLE;
      step <= 1'b0;
    end else begin
      step <= measured && phase != IDLE;
      case (phase)
        IDLE: begin
          if (start) begin
            phase <= SEARCH;
            bit_index <= 3'd4;
            count <= '0;
            done <= 1'b0;
            range_fail <= 1'b0;
            for (int n = 0; n < N; n++) begin
              ones[n] <= '0;
              code[n] <= 5'd16;
            end
          end else if (write) begin
            for (int n = 0; n < N; n++)
              if (write_index == ($clog2(N+1))'(n)) code[n] <= write_code;
          end
        end

        default: begin
          if (!measured) begin
            count <= count + slots;
            for (int n = 0; n < N; n++) begin
              logic [CW-1:0] high;
              high = '0;
              for (int k = 0; k < K; k++) high = high + CW'(decision_valid[k] && (decision[n*K + k] != invert));
              ones[n] <= ones[n] + high;
            end
          end else begin
            count <= '0;
            for (int n = 0; n < N; n++) ones[n] <= '0;

            // successive approximation, then one neighbour on the side the decisions point to
            if (phase == SEARCH) begin
              for (int n = 0; n < N; n++) begin
                logic [4:0] trial;
                trial = code[n];
                if ({ones[n], 1'b0} > {1'b0, count}) trial[bit_index] = 1'b0;
                if (bit_index != 3'd0) trial[bit_index - 3'd1] = 1'b1;
                code[n] <= trial;
              end
              if (bit_index == 3'd0) phase <= CENTRE;
              else bit_index <= bit_index - 3'd1;
            end else if (phase == CENTRE) begin
              for (int n = 0; n < N; n++) begin
                logic high;
                high = {ones[n], 1'b0} > {1'b0, count};
                spread[n] <= distance(ones[n], count);
                kept_ones[n] <= ones[n];
                centre_code[n] <= code[n];
                if (high && code[n] != 5'd0) code[n] <= code[n] - 5'd1;
                else if (!high && code[n] != 5'd31) code[n] <= code[n] + 5'd1;
              end
              kept_count <= count;
              phase <= NEIGHBOUR;
            end else begin
              logic fail;
              fail = 1'b0;
              for (int n = 0; n < N; n++) begin
                logic keep_centre;
                logic [4:0] final_code;
                logic [CW-1:0] final_ones;
                logic [CW-1:0] final_count;
                keep_centre = (code[n] == centre_code[n]) || (distance(ones[n], count) >= spread[n]);
                final_code = keep_centre ? centre_code[n] : code[n];
                final_ones = keep_centre ? kept_ones[n] : ones[n];
                final_count = keep_centre ? kept_count : count;
                code[n] <= final_code;
                // one-sided at an end of the trim range
                if (final_code == 5'd0 && final_ones == final_count) fail = 1'b1;
                if (final_code == 5'd31 && final_ones == '0) fail = 1'b1;
              end
              range_fail <= fail;
              done <= 1'b1;
              phase <= IDLE;
            end
          end
        end
      endcase
    end
  end

endmodule
