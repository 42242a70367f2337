`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [7:0] addr = '0;
  logic [15:0] wdata = '0;
  logic write = 1'b0;
  logic read = 1'b0;
  logic rd_cmd = 1'b0;
  logic rd_bl32 = 1'b0;
  logic rd_phase = 1'b0;
  logic rclk = 1'b0;
  logic [63:0] group_q = '0;
  logic dec = 1'b0;

  logic [15:0] rdata;
  logic cmd_read, cmd_bl32, cmd_phase;
  logic gate_en, cal, pd_hold;
  logic [7:0] centre_code;
  logic [39:0] deskew_code, trim_even, trim_odd;
  logic [4:0] phase_code;
  logic [6:0] trim_pd;
  logic word_valid;
  logic [127:0] word_data;
  logic [3:0] status;
  logic busy;

  rdphy_ctrl dut (.*);

  wire [289:0] outputs = {rdata, cmd_read, cmd_bl32, cmd_phase, gate_en, cal, pd_hold, centre_code,
                          deskew_code, phase_code, trim_even, trim_odd, trim_pd, word_valid, word_data,
                          status, busy};

  always #5 clk = ~clk;

  function automatic int unknown(input logic [289:0] bits);
    int count;
    count = 0;
    for (int i = 0; i < 290; i++) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) count++;
    return count;
  endfunction

  int during, after;

  // reset with no clock edge yet, then with the clock running
  initial begin
    #1 rst_n = 1'b0;
    #2 during = unknown(outputs);
    #40 rst_n = 1'b1;
    repeat (8) @(posedge clk);
    #1 after = unknown(outputs);
    $display("unknown in reset %0d, after release %0d", during, after);
    $display("total unknown %0d", during + after);
    $finish;
  end

endmodule
