* one DQ bit: deskew, even and odd samplers, deserialiser
.subckt rx_bit VDD VSS DQ VREF STB D0 D1 D2 D3 D4 CAL TE0 TE1 TE2 TE3 TE4 TO0 TO1 TO2 TO3 TO4
+ RSTB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 RCLK CLK
xdeskew VDD VSS STB D0 D1 D2 D3 D4 CLK CLKB dsk_delay
xeven VDD VSS DQ VREF CLK CAL VDD VDD TE0 TE1 TE2 TE3 TE4 even even_b sampler
xodd VDD VSS DQ VREF CLKB CAL VDD VDD TO0 TO1 TO2 TO3 TO4 odd odd_b sampler
xdeser VDD VSS even odd CLK CLKB RSTB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 RCLK deser

* wire loads
xw_dq DQ VSS cparasitic C=6f
xw_clk CLK VSS cparasitic C=10f
xw_clkb CLKB VSS cparasitic C=10f
.ends rx_bit
