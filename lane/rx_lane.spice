* transistor lane: DQ0 with the whole strobe path and the other bits' load on the strobe
* supplies are split by share for the energy figure: BIT (DQ0's own), STB, CTR and REF (shared by
* the byte), LOAD (the other seven bits' deskew input stages)
.subckt rx_lane VDD_BIT VDD_STB VDD_CTR VDD_REF VDD_LOAD VSS DQ DQST DQSC GATE_EN
+ C0 C1 C2 C3 C4 C5 C6 C7 D0 D1 D2 D3 D4 P0 P1 P2 P3 P4 CAL HOLD
+ TE0 TE1 TE2 TE3 TE4 TO0 TO1 TO2 TO3 TO4 TP0 TP1 TP2 TP3 TP4 TP5 TP6
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 RCLK DEC DECB
xref VDD_REF VSS VREF VREFPD rx_vref
xstrobe VDD_STB VSS DQST DQSC GATE_EN C0 C1 C2 C3 C4 C5 C6 C7 STB rx_strobe
xbit VDD_BIT VSS DQ VREF STB D0 D1 D2 D3 D4 CAL TE0 TE1 TE2 TE3 TE4 TO0 TO1 TO2 TO3 TO4
+ GATE_EN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 RCLK CLK0 rx_bit
xcentre VDD_CTR VSS DQ VREF VREFPD CLK0 P0 P1 P2 P3 P4 GATE_EN HOLD TP0 TP1 TP2 TP3 TP4 TP5 TP6 DEC DECB
+ rx_centre

* other bits on the strobe: each deskew cell loads it only through its input inverter, whose own
* next node is its first driver's gates
xload1 VDD_LOAD VSS STB dsk_input
xload2 VDD_LOAD VSS STB dsk_input
xload3 VDD_LOAD VSS STB dsk_input
xload4 VDD_LOAD VSS STB dsk_input
xload5 VDD_LOAD VSS STB dsk_input
xload6 VDD_LOAD VSS STB dsk_input
xload7 VDD_LOAD VSS STB dsk_input

* vref runs to all sixteen data samplers and the detector's receiver, about 600 um
xw_vref VREF VSS cparasitic C=80f
.ends rx_lane

* input stage of dsk_delay, sizes as in the cell
* the first driver's drains sit on their own rails: left on a node of their own, with nothing
* else there, they stopped the operating point at the fast corner
.subckt dsk_input VDD VSS IN
x1 drive IN VDD VSS sg13g2_inv_1
XM1 VDD drive VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XM2 VSS drive VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends dsk_input
