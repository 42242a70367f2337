* transistor lane: DQ0 with the whole strobe path and the other bits' load on the strobe
* supplies are split by share for the energy figure: BIT (DQ0's own), STB, CTR and REF (shared by
* the byte), LOAD (the other seven bits' deskew cells)
.subckt rx_lane VDD_BIT VDD_STB VDD_CTR VDD_REF VDD_LOAD VSS DQ DQST DQSC GATE_EN
+ C0 C1 C2 C3 C4 C5 C6 C7 D0 D1 D2 D3 D4 P0 P1 P2 P3 P4 CAL
+ TE0 TE1 TE2 TE3 TE4 TO0 TO1 TO2 TO3 TO4 TP0 TP1 TP2 TP3 TP4
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 RCLK DEC DECB
xref VDD_REF VSS VREF VREFPD rx_vref
xstrobe VDD_STB VSS DQST DQSC GATE_EN C0 C1 C2 C3 C4 C5 C6 C7 STB rx_strobe
xbit VDD_BIT VSS DQ VREF STB D0 D1 D2 D3 D4 CAL TE0 TE1 TE2 TE3 TE4 TO0 TO1 TO2 TO3 TO4
+ GATE_EN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 RCLK CLK0 rx_bit
xcentre VDD_CTR VSS DQ VREF VREFPD CLK0 P0 P1 P2 P3 P4 GATE_EN CAL TP0 TP1 TP2 TP3 TP4 DEC DECB
+ rx_centre

* other bits on the strobe, deskew codes at mid-range
xload1 VDD_LOAD VSS STB VSS VSS VSS VSS VDD_LOAD load_clk1 load_clkb1 dsk_delay
xload2 VDD_LOAD VSS STB VSS VSS VSS VSS VDD_LOAD load_clk2 load_clkb2 dsk_delay
xload3 VDD_LOAD VSS STB VSS VSS VSS VSS VDD_LOAD load_clk3 load_clkb3 dsk_delay
xload4 VDD_LOAD VSS STB VSS VSS VSS VSS VDD_LOAD load_clk4 load_clkb4 dsk_delay
xload5 VDD_LOAD VSS STB VSS VSS VSS VSS VDD_LOAD load_clk5 load_clkb5 dsk_delay
xload6 VDD_LOAD VSS STB VSS VSS VSS VSS VDD_LOAD load_clk6 load_clkb6 dsk_delay
xload7 VDD_LOAD VSS STB VSS VSS VSS VSS VDD_LOAD load_clk7 load_clkb7 dsk_delay

* their clock loads: one sampler clock pin, a deserialiser clock buffer and wire, about 40 fF a side
xw_load1 load_clk1 VSS cparasitic C=40f
xw_load1b load_clkb1 VSS cparasitic C=40f
xw_load2 load_clk2 VSS cparasitic C=40f
xw_load2b load_clkb2 VSS cparasitic C=40f
xw_load3 load_clk3 VSS cparasitic C=40f
xw_load3b load_clkb3 VSS cparasitic C=40f
xw_load4 load_clk4 VSS cparasitic C=40f
xw_load4b load_clkb4 VSS cparasitic C=40f
xw_load5 load_clk5 VSS cparasitic C=40f
xw_load5b load_clkb5 VSS cparasitic C=40f
xw_load6 load_clk6 VSS cparasitic C=40f
xw_load6b load_clkb6 VSS cparasitic C=40f
xw_load7 load_clk7 VSS cparasitic C=40f
xw_load7b load_clkb7 VSS cparasitic C=40f

* vref runs to all sixteen data samplers and the detector's receiver, about 600 um
xw_vref VREF VSS cparasitic C=80f
.ends rx_lane
