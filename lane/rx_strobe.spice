* strobe path: pulls, receiver, gate and centring delay
.subckt rx_strobe VDD VSS DQST DQSC GATE_EN C0 C1 C2 C3 C4 C5 C6 C7 STB
xpark VDD VSS DQST DQSC dqs_park
xamp VDD VSS DQST DQSC amp_out rx_amp
xgate VDD VSS amp_out GATE_EN gate_out dqs_gate
xdelay VDD VSS gate_out C0 C1 C2 C3 C4 C5 C6 C7 STB ctr_delay

* wire loads
* pads to receiver, about 50 um each
xw_dqst DQST VSS cparasitic C=8f
xw_dqsc DQSC VSS cparasitic C=8f
* strobe spine across the byte, about 400 um
xw_stb STB VSS cparasitic C=60f
.ends rx_strobe
