* centring detector on DQ0: data amplifier, phase trim, triwave detector, word timer, comparator
.subckt rx_centre VDD VSS DQ VREF VREFPD CLKIN P0 P1 P2 P3 P4 RSTB HOLD TP0 TP1 TP2 TP3 TP4 TP5 TP6 DEC DECB
xamp VDD VSS DQ VREF pd_amp rx_amp
* a deskew cell at mid-code delays the data like the phase trim delays the clock, so the trim
* lands about one amplifier delay above mid-code at every corner
xmatch VDD VSS pd_amp VSS VSS VSS VSS VDD pd_data pd_datab dsk_delay
xtrim VDD VSS CLKIN P0 P1 P2 P3 P4 pd_clk pd_clkb dsk_delay
xcore VDD VSS pd_data pd_clk pd_clkb pd_en pd_rst VREFPD vint pd_core
xtimer VDD VSS pd_clk pd_clkb RSTB HOLD pd_en pd_cmp pd_rst pd_timer
* CAL held low: the comparator is trimmed in place on VINT under HOLD, so that one code also
* cancels the reset switch's injection, and the samplers' CAL must not short its inputs meanwhile
xcompare VDD VSS vint VREFPD pd_cmp VSS TP0 TP1 TP2 TP3 TP4 TP5 TP6 DEC DECB sampler

* wire loads
xw_data pd_data VSS cparasitic C=10f
xw_datab pd_datab VSS cparasitic C=10f
xw_clk pd_clk VSS cparasitic C=8f
xw_clkb pd_clkb VSS cparasitic C=8f
.ends rx_centre
