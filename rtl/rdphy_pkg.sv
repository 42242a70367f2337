package rdphy_pkg;

  // centring filter, register reset values
  localparam int THRESH_RESET = 4;
  localparam int MIN_TRANS_RESET = 1;

  // detector word, boundaries that pd_timer admits
  localparam int WORD_UI = 16;
  localparam int ADMIT_FIRST = 0;
  localparam int ADMIT_LAST = 10;

endpackage
