`timescale 1ps / 1ps

module rdphy_bench;

  localparam int EVENTS = 16;
  localparam int EVENT_BITS = 96;

  logic clk, rst_n;
  logic [7:0] addr;
  logic [15:0] wdata;
  logic write, read;
  logic rd_cmd, rd_bl32, rd_phase;
  logic rclk;
  logic [63:0] group_q;
  logic dec;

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

  rdphy_ctrl ctrl (.*);

  // receiver outputs of one clk cycle, handed over in one write
  // event i: kind in bits 95:94 (1 load, 2 RCLK fall, 3 DEC), ps after the event before it in 93:64,
  // the group or decision in 63:0
  logic [EVENTS * EVENT_BITS - 1:0] plan;
  logic [4:0] plan_events;
  logic plan_toggle;
  logic plan_busy = 1'b0;

  // updates go in the NBA region, so logic on clk at the same time step sees the old values, as it
  // did when the bench wrote them itself
  always @(plan_toggle) begin : play
    logic [EVENT_BITS - 1:0] entry;
    plan_busy = 1'b1;
    for (int i = 0; i < plan_events; i++) begin
      entry = plan[i * EVENT_BITS +: EVENT_BITS];
      #(entry[93:64]);
      case (entry[95:94])
        2'd1: begin
          group_q <= entry[63:0];
          rclk <= 1'b1;
        end
        2'd2: rclk <= 1'b0;
        2'd3: dec <= entry[0];
        default: ;
      endcase
    end
    plan_busy = 1'b0;
  end

endmodule
