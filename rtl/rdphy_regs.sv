module rdphy_regs
  import rdphy_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  input  logic [7:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  input  logic        read,
  output logic [15:0] rdata,

  // configuration
  output logic        start,
  output logic        track,
  output logic        trim_invert,
  output logic [3:0]  gate_delay,
  output logic [3:0]  gate_len,
  output logic        gate_half,
  output logic [3:0]  thresh,
  output logic [3:0]  min_transitions,
  output logic [4:0]  ratio,
  output logic [7:0]  limit,
  output logic [15:0] timeout_offset,
  output logic [15:0] timeout_sweep,
  output logic [15:0] timeout_phase,
  output logic        clear_counts,

  // code writes with the loops off
  output logic        write_centre,
  output logic        write_offset,
  output logic        write_phase,
  output logic        write_trim_pd,
  output logic        write_deskew,
  output logic        write_trim_even,
  output logic        write_trim_odd,
  output logic [2:0]  write_lane,
  output logic [7:0]  write_value,

  // read-back
  input  logic [3:0]  status,
  input  logic        busy,
  input  logic        ui_valid,
  input  logic        pending,
  input  logic [7:0]  top,
  input  logic [7:0]  ui_codes,
  input  logic [7:0]  steps,
  input  logic [7:0]  moves,
  input  logic [15:0] errors,
  input  logic [15:0] words,
  input  logic [15:0] train_words,
  input  logic [7:0]  centre,
  input  logic [3:0]  offset,
  input  logic [4:0]  phase,
  input  logic [6:0]  trim_pd,
  input  logic [39:0] deskew,
  input  logic [39:0] trim_even,
  input  logic [39:0] trim_odd
);

  logic manual;

  wire code_write = write && manual && !busy;

  assign write_lane = addr[2:0];
  assign write_value = wdata[7:0];
  assign write_centre = code_write && addr == 8'h10;
  assign write_offset = code_write && addr == 8'h11;
  assign write_phase = code_write && addr == 8'h12;
  assign write_trim_pd = code_write && addr == 8'h13;
  assign write_deskew = code_write && addr[7:3] == 5'h03;
  assign write_trim_even = code_write && addr[7:3] == 5'h04;
  assign write_trim_odd = code_write && addr[7:3] == 5'h05;
  assign clear_counts = write && (addr == 8'h0b || addr == 8'h0c);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) start <= 1'b0;
    else start <= write && addr == 8'h00 && wdata[0];
  end

  // each configuration register behind a clock gate of its own, opened by its write
  logic [6:0] bank_clk;
  logic [6:0] bank_write;
  assign bank_write = {addr == 8'h08, addr == 8'h07, addr == 8'h06, addr == 8'h04,
                       addr == 8'h03, addr == 8'h02, addr == 8'h00};
  for (genvar b = 0; b < 7; b++) begin : g_bank
    rdphy_clock_gate bank_gate (.clk, .enable(write && bank_write[b]), .gclk(bank_clk[b]));
  end

  always_ff @(posedge bank_clk[0] or negedge rst_n) begin
    if (!rst_n) begin
      track <= 1'b1;
      manual <= 1'b0;
      trim_invert <= 1'b0;
    end else begin
      track <= wdata[1];
      manual <= wdata[2];
      trim_invert <= wdata[3];
    end
  end

  always_ff @(posedge bank_clk[1] or negedge rst_n) begin
    if (!rst_n) begin
      gate_delay <= 4'd4;
      gate_len <= 4'd3;
      gate_half <= 1'b0;
    end else begin
      gate_delay <= wdata[3:0];
      gate_len <= wdata[7:4];
      gate_half <= wdata[8];
    end
  end

  always_ff @(posedge bank_clk[2] or negedge rst_n) begin
    if (!rst_n) begin
      thresh <= 4'(THRESH_RESET);
      min_transitions <= 4'(MIN_TRANS_RESET);
      ratio <= 5'd12;
    end else begin
      thresh <= wdata[3:0];
      min_transitions <= wdata[7:4];
      ratio <= wdata[12:8];
    end
  end

  always_ff @(posedge bank_clk[3] or negedge rst_n) begin
    if (!rst_n) limit <= 8'd255;
    else limit <= wdata[7:0];
  end

  always_ff @(posedge bank_clk[4] or negedge rst_n) begin
    if (!rst_n) timeout_offset <= 16'd8192;
    else timeout_offset <= wdata;
  end

  always_ff @(posedge bank_clk[5] or negedge rst_n) begin
    if (!rst_n) timeout_sweep <= 16'd16384;
    else timeout_sweep <= wdata;
  end

  always_ff @(posedge bank_clk[6] or negedge rst_n) begin
    if (!rst_n) timeout_phase <= 16'd4096;
    else timeout_phase <= wdata;
  end

  // read multiplexer: the 16-bit registers through the kit's four-way cells by the low address
  // bits, then the page
  wire [1:0] entry = addr[1:0];
  wire [2:0] lane = addr[2:0];
  wire [1:0] lane_group = addr[4:3];
  wire [7:0] page = {addr[7:3], 3'd0};
  logic [15:0] group_low, group_timeouts, group_counts, low_page;
  always_comb begin
    case (entry)
      2'd0: group_low = {12'd0, trim_invert, manual, track, 1'b0};
      2'd1: group_low = {9'd0, pending, ui_valid, busy, status};
      2'd2: group_low = {7'd0, gate_half, gate_len, gate_delay};
      default: group_low = {3'd0, ratio, min_transitions, thresh};
    endcase
  end

  rdphy_mux4 #(.WIDTH(16)) read_timeouts (
    .a0({8'd0, limit}), .a1({8'd0, top}), .a2(timeout_offset), .a3(timeout_sweep),
    .select(addr[1:0]), .y(group_timeouts)
  );
  rdphy_mux4 #(.WIDTH(16)) read_counts (
    .a0(timeout_phase), .a1({8'd0, ui_codes}), .a2({moves, steps}), .a3(errors),
    .select(addr[1:0]), .y(group_counts)
  );
  wire [15:0] group_words = addr[1] ? 16'd0 : addr[0] ? train_words : words;
  rdphy_mux4 #(.WIDTH(16)) read_low_page (
    .a0(group_low), .a1(group_timeouts), .a2(group_counts), .a3(group_words),
    .select(addr[3:2]), .y(low_page)
  );

  logic [7:0] code_page;
  always_comb begin
    case (entry)
      2'd0: code_page = centre;
      2'd1: code_page = {4'd0, offset};
      2'd2: code_page = {3'd0, phase};
      default: code_page = {1'd0, trim_pd};
    endcase
  end

  // lane registers through the kit's four-way cells, four lanes to a cell
  logic [4:0] lane_code [6];
  wire [119:0] lane_arrays = {trim_odd, trim_even, deskew};
  for (genvar g = 0; g < 6; g++) begin : g_lane_read
    rdphy_mux4 #(.WIDTH(5)) quarter (
      .a0(lane_arrays[20*g +: 5]), .a1(lane_arrays[20*g + 5 +: 5]),
      .a2(lane_arrays[20*g + 10 +: 5]), .a3(lane_arrays[20*g + 15 +: 5]),
      .select(lane[1:0]), .y(lane_code[g])
    );
  end

  logic [4:0] lane_page;
  always_comb begin
    case (lane_group)
      2'd3: lane_page = lane[2] ? lane_code[1] : lane_code[0];
      2'd0: lane_page = lane[2] ? lane_code[3] : lane_code[2];
      default: lane_page = lane[2] ? lane_code[5] : lane_code[4];
    endcase
  end

  logic [15:0] read_value;
  always_comb begin
    read_value = '0;
    if (page == 8'h00 || page == 8'h08) read_value = low_page;
    else if (page == 8'h10 && !lane[2]) read_value = {8'd0, code_page};
    else if (page == 8'h18 || page == 8'h20 || page == 8'h28) read_value = {11'd0, lane_page};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata <= '0;
    else if (read) rdata <= read_value;
  end

endmodule
