module rdphy_offset
  import rdphy_pkg::*;
#(
  parameter int DECISIONS = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic        invert,

  // four decisions of one sampler from each group of a pop, or one of the detector's comparator
  // a word
  input  logic        newer_valid,
  input  logic        older_valid,
  input  logic [63:0] newer,
  input  logic [63:0] older,
  input  logic        pd_valid,
  input  logic        pd_late,

  input  logic        write,
  input  logic [4:0]  write_index,
  input  logic [6:0]  write_code,
  output logic [79:0] codes,
  output logic [6:0]  pd_code,
  output logic        step,
  output logic        evaluating,
  output logic        done,
  output logic        range_fail,
  output logic        detector
);

  localparam int SAMPLERS = 2 * LANES;
  localparam int CW = $clog2(DECISIONS + 9);

  typedef enum logic [1:0] {SEARCH, CENTRE, NEIGHBOUR} phase_t;

  logic busy;
  phase_t phase;
  logic [4:0] pass;
  logic [2:0] bit_index;
  logic [CW-1:0] count;
  logic [CW-1:0] ones;
  logic [CW-1:0] spread;
  logic downward;
  logic one_sided;
  logic moved;
  logic fail;
  wire [4:0] code [SAMPLERS];
  logic [6:0] next_code;
  logic next_fail;

  // comparator 2l is lane l's even sampler, 2l+1 its odd one, and the last the detector's
  assign detector = pass == 5'(SAMPLERS);
  wire [2:0] lane = pass[3:1];
  wire odd = pass[0];
  // the lane's samples of both groups through the kit's four-way cells
  logic [15:0] low_lanes, high_lanes;
  rdphy_mux4 #(.WIDTH(16)) lanes_low (
    .a0({older[7:0], newer[7:0]}), .a1({older[15:8], newer[15:8]}),
    .a2({older[23:16], newer[23:16]}), .a3({older[31:24], newer[31:24]}),
    .select(lane[1:0]), .y(low_lanes)
  );
  rdphy_mux4 #(.WIDTH(16)) lanes_high (
    .a0({older[39:32], newer[39:32]}), .a1({older[47:40], newer[47:40]}),
    .a2({older[55:48], newer[55:48]}), .a3({older[63:56], newer[63:56]}),
    .select(lane[1:0]), .y(high_lanes)
  );
  wire [15:0] lane_samples = lane[2] ? high_lanes : low_lanes;
  wire [7:0] lane_newer = lane_samples[7:0];
  wire [7:0] lane_older = lane_samples[15:8];
  // a decision asks for a lower code where it is low, because a higher code raises the
  // comparators' trip point, and where it is high with invert set
  logic [7:0] valid;
  logic [7:0] decision;
  always_comb begin
    for (int k = 0; k < 4; k++) begin
      decision[k] = lane_newer[2 * k + int'(odd)] == invert;
      decision[4 + k] = lane_older[2 * k + int'(odd)] == invert;
    end
    valid = {{4{older_valid && !detector}}, {4{newer_valid && !detector}}};
    if (detector) begin
      valid = {7'b0, pd_valid};
      decision = {7'b0, pd_late == invert};
    end
  end

  wire measured = (count >= CW'(DECISIONS));
  assign evaluating = busy && measured;

  // distance of the ones from half the decisions, in half decisions
  wire [CW:0] twice = {ones, 1'b0};
  wire [CW-1:0] distance = (twice > {1'b0, count}) ? CW'(twice - {1'b0, count}) : CW'({1'b0, count} - twice);

  // successive approximation, then one neighbour on the side the decisions point to
  // code of the comparator under search through the kit's four-way cells
  logic [4:0] code_quarter [4];
  logic [4:0] sampler_code;
  for (genvar q = 0; q < 4; q++) begin : g_code_read
    rdphy_mux4 #(.WIDTH(5)) quarter (
      .a0(code[4*q]), .a1(code[4*q + 1]), .a2(code[4*q + 2]), .a3(code[4*q + 3]),
      .select(pass[1:0]), .y(code_quarter[q])
    );
  end
  rdphy_mux4 #(.WIDTH(5)) code_read (
    .a0(code_quarter[0]), .a1(code_quarter[1]), .a2(code_quarter[2]), .a3(code_quarter[3]),
    .select(pass[3:2]), .y(sampler_code)
  );
  // the detector's code is seven bits, its two LSBs the quarter and half-weight legs, so its top code is 127
  wire [6:0] current = detector ? pd_code : {2'b0, sampler_code};
  wire [6:0] last = {detector, detector, 5'd31};
  wire high = {ones, 1'b0} > {1'b0, count};
  wire keep_centre = moved && distance >= spread;
  wire sided = (keep_centre || !moved) ? one_sided : (ones == '0 || ones == count);
  // one code step, up or down, for the centre and the neighbour
  wire up = phase == CENTRE ? !high : downward;
  wire move = phase == CENTRE ? (high ? current != 7'd0 : current != last) : keep_centre;
  wire [6:0] stepped = current + {{6{!up}}, 1'b1};
  always_comb begin
    next_code = current;
    next_fail = 1'b0;
    if (phase == SEARCH) begin
      if (high) next_code[bit_index] = 1'b0;
      if (bit_index != 3'd0) next_code[bit_index - 3'd1] = 1'b1;
    end else begin
      if (move) next_code = stepped;
      next_fail = phase != CENTRE && sided && (next_code == 7'd0 || next_code == last);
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
      downward <= 1'b0;
      one_sided <= 1'b0;
      moved <= 1'b0;
      ones <= '0;
      spread <= '0;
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
          ones <= '0;
        end
      end else if (!measured) begin
        count <= count + CW'($countones(valid));
        ones <= ones + CW'($countones(valid & decision));
      end else begin
        step <= 1'b1;
        count <= '0;
        ones <= '0;
        if (phase == CENTRE) begin
          spread <= distance;
          downward <= high;
          one_sided <= ones == '0 || ones == count;
          moved <= next_code != current;
        end
        case (phase)
          SEARCH: begin
            if (bit_index == 3'd0) phase <= CENTRE;
            else bit_index <= bit_index - 3'd1;
          end
          CENTRE: phase <= NEIGHBOUR;
          default: begin
            if (next_fail) fail <= 1'b1;
            if (detector) begin
              busy <= 1'b0;
              done <= 1'b1;
              range_fail <= fail || next_fail;
            end else begin
              pass <= pass + 5'd1;
              phase <= SEARCH;
              // the detector's pass starts at bit 6
              bit_index <= {1'b1, pass[3:0] == 4'hf, 1'b0};
            end
          end
        endcase
      end
    end
  end

  // trim codes, each behind a clock gate of its own
  wire [4:0] target = busy ? pass : write_index;
  wire loading = !abort && (busy ? measured : write);
  for (genvar n = 0; n < SAMPLERS; n++) begin : g_code
    logic code_clk;
    logic [4:0] value;
    wire load = !abort && !busy && start || loading && target == 5'(n);
    rdphy_clock_gate code_gate (.clk, .enable(load), .gclk(code_clk));
    always_ff @(posedge code_clk or negedge rst_n) begin
      if (!rst_n) value <= 5'd16;
      else if (busy) value <= next_code[4:0];
      else if (start) value <= 5'd16;
      else value <= write_code[4:0];
    end
    assign code[n] = value;
    assign codes[5*n +: 5] = value;
  end

  logic pd_code_clk;
  wire pd_load = !abort && !busy && start || loading && target == 5'(SAMPLERS);
  rdphy_clock_gate pd_code_gate (.clk, .enable(pd_load), .gclk(pd_code_clk));
  always_ff @(posedge pd_code_clk or negedge rst_n) begin
    if (!rst_n) pd_code <= 7'd64;
    else if (busy) pd_code <= next_code;
    else if (start) pd_code <= 7'd64;
    else pd_code <= write_code;
  end

endmodule
