package rdphy_pkg;

  // centring filter, register reset values
  localparam int THRESH_RESET = 4;
  localparam int MIN_TRANS_RESET = 1;

  // detector word, boundaries that pd_timer admits
  localparam int WORD_UI = 16;
  localparam int ADMIT_FIRST = 0;
  localparam int ADMIT_LAST = 9;

  // byte and datapath
  localparam int LANES = 8;
  localparam int FIFO_DEPTH = 8;
  localparam int GUARD = 8;
  localparam int MIN_CENTRE = 24;
  localparam int OPENING_READS = 9;
  localparam int OFFSET_READS = 5;
  localparam int SWEEP_WORDS = 16;
  localparam int OFFSET_DECISIONS = 64;
  localparam int PHASE_DECISIONS = 32;

  // sticky training status
  localparam logic [3:0] ST_IDLE = 4'd0;
  localparam logic [3:0] ST_BUSY = 4'd1;
  localparam logic [3:0] ST_DONE = 4'd2;
  localparam logic [3:0] ST_OFFSET_RANGE = 4'd3;
  localparam logic [3:0] ST_OFFSET_TIMEOUT = 4'd4;
  localparam logic [3:0] ST_SWEEP_TIMEOUT = 4'd5;
  localparam logic [3:0] ST_NO_WINDOW = 4'd6;
  localparam logic [3:0] ST_DESKEW_RANGE = 4'd7;
  localparam logic [3:0] ST_ALIGN = 4'd8;
  localparam logic [3:0] ST_PHASE_TIMEOUT = 4'd9;
  localparam logic [3:0] ST_PHASE_RANGE = 4'd10;

  // training pattern, PRBS7 x^7 + x^6 + 1 with the oldest bit in state[6]
  localparam logic [6:0] DQ0_SEED = 7'h7f;

  function automatic logic [23:0] prbs7_head(input logic [6:0] seed);
    logic [6:0] state;
    logic [23:0] bits;
    state = seed;
    bits = '0;
    for (int k = 0; k < 24; k++) begin
      bits[k] = state[6] ^ state[5];
      state = {state[5:0], bits[k]};
    end
    return bits;
  endfunction

endpackage
