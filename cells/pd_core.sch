v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p90 lab=VDD}
C {iopin.sym} -600 -760 0 0 {name=p91 lab=VSS}
C {ipin.sym} -600 -720 0 0 {name=p92 lab=D}
C {ipin.sym} -600 -680 0 0 {name=p93 lab=CLK}
C {ipin.sym} -600 -640 0 0 {name=p94 lab=CLKB}
C {ipin.sym} -600 -600 0 0 {name=p95 lab=EN}
C {ipin.sym} -600 -560 0 0 {name=p96 lab=RST}
C {iopin.sym} -600 -520 0 0 {name=p97 lab=VREFPD}
C {iopin.sym} -600 -480 0 0 {name=p98 lab=VINT}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=latch_gate_a}
T {a latches open while clk is low} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 0 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 0 0 0 {name=l3 lab=CLKB}
C {lab_pin.sym} 440 0 0 0 {name=l4 lab=latch_gate_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 800 0 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 0 0 0 {name=l5 lab=CLKB}
C {lab_pin.sym} 840 0 0 0 {name=l6 lab=select}
T {merge select sets the end of every pulse} 740 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 0 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 0 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 1240 0 0 0 {name=l8 lab=clk_balance}
T {dummy, equal load on clk and clkb} 1140 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 0 300 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 320 0 0 {name=l19 lab=D}
C {lab_pin.sym} -90 280 0 0 {name=l20 lab=latch_gate_a}
C {lab_pin.sym} 90 280 0 0 {name=l21 lab=q1_a}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 400 300 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 320 0 0 {name=l22 lab=D}
C {lab_pin.sym} 310 280 0 0 {name=l23 lab=latch_gate_b}
C {lab_pin.sym} 490 280 0 0 {name=l24 lab=q1_b}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 800 300 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 320 0 0 {name=l25 lab=q1_a}
C {lab_pin.sym} 760 280 0 0 {name=l26 lab=q1_b}
C {lab_pin.sym} 760 360 0 0 {name=l27 lab=select}
C {lab_pin.sym} 840 300 0 0 {name=l28 lab=q1}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 0 500 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 520 0 0 {name=l29 lab=q1}
C {lab_pin.sym} -90 480 0 0 {name=l30 lab=latch_gate_a}
C {lab_pin.sym} 90 480 0 0 {name=l31 lab=q2_a}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 400 500 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 520 0 0 {name=l32 lab=q1}
C {lab_pin.sym} 310 480 0 0 {name=l33 lab=latch_gate_b}
C {lab_pin.sym} 490 480 0 0 {name=l34 lab=q2_b}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 800 500 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 520 0 0 {name=l35 lab=q2_a}
C {lab_pin.sym} 760 480 0 0 {name=l36 lab=q2_b}
C {lab_pin.sym} 760 560 0 0 {name=l37 lab=select}
C {lab_pin.sym} 840 500 0 0 {name=l38 lab=q2}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 0 700 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 720 0 0 {name=l39 lab=q2}
C {lab_pin.sym} -90 680 0 0 {name=l40 lab=latch_gate_a}
C {lab_pin.sym} 90 680 0 0 {name=l41 lab=q3_a}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 400 700 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 720 0 0 {name=l42 lab=q2}
C {lab_pin.sym} 310 680 0 0 {name=l43 lab=latch_gate_b}
C {lab_pin.sym} 490 680 0 0 {name=l44 lab=q3_b}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 800 700 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 720 0 0 {name=l45 lab=q3_a}
C {lab_pin.sym} 760 680 0 0 {name=l46 lab=q3_b}
C {lab_pin.sym} 760 760 0 0 {name=l47 lab=select}
C {lab_pin.sym} 840 700 0 0 {name=l48 lab=q3}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 0 900 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 920 0 0 {name=l49 lab=q3}
C {lab_pin.sym} -90 880 0 0 {name=l50 lab=latch_gate_a}
C {lab_pin.sym} 90 880 0 0 {name=l51 lab=q4_a}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 400 900 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 920 0 0 {name=l52 lab=q3}
C {lab_pin.sym} 310 880 0 0 {name=l53 lab=latch_gate_b}
C {lab_pin.sym} 490 880 0 0 {name=l54 lab=q4_b}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 800 900 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 920 0 0 {name=l55 lab=q4_a}
C {lab_pin.sym} 760 880 0 0 {name=l56 lab=q4_b}
C {lab_pin.sym} 760 960 0 0 {name=l57 lab=select}
C {lab_pin.sym} 840 900 0 0 {name=l58 lab=q4}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 0 1100 0 0 {name=x17 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 1120 0 0 {name=l59 lab=enable_fast}
C {lab_pin.sym} -90 1080 0 0 {name=l60 lab=latch_gate_a}
C {lab_pin.sym} 90 1080 0 0 {name=l61 lab=admit1_a}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 400 1100 0 0 {name=x18 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 1120 0 0 {name=l62 lab=enable_fast}
C {lab_pin.sym} 310 1080 0 0 {name=l63 lab=latch_gate_b}
C {lab_pin.sym} 490 1080 0 0 {name=l64 lab=admit1_b}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 800 1100 0 0 {name=x19 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 1120 0 0 {name=l65 lab=admit1_a}
C {lab_pin.sym} 760 1080 0 0 {name=l66 lab=admit1_b}
C {lab_pin.sym} 760 1160 0 0 {name=l67 lab=select}
C {lab_pin.sym} 840 1100 0 0 {name=l68 lab=admit1}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 0 1300 0 0 {name=x20 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 1320 0 0 {name=l69 lab=admit1}
C {lab_pin.sym} -90 1280 0 0 {name=l70 lab=latch_gate_a}
C {lab_pin.sym} 90 1280 0 0 {name=l71 lab=admit2_a}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 400 1300 0 0 {name=x21 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 1320 0 0 {name=l72 lab=admit1}
C {lab_pin.sym} 310 1280 0 0 {name=l73 lab=latch_gate_b}
C {lab_pin.sym} 490 1280 0 0 {name=l74 lab=admit2_b}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 800 1300 0 0 {name=x22 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 1320 0 0 {name=l75 lab=admit2_a}
C {lab_pin.sym} 760 1280 0 0 {name=l76 lab=admit2_b}
C {lab_pin.sym} 760 1360 0 0 {name=l77 lab=select}
C {lab_pin.sym} 840 1300 0 0 {name=l78 lab=admit2}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 0 1500 0 0 {name=x23 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 1520 0 0 {name=l79 lab=admit2}
C {lab_pin.sym} -90 1480 0 0 {name=l80 lab=latch_gate_a}
C {lab_pin.sym} 90 1480 0 0 {name=l81 lab=admit3_a}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 400 1500 0 0 {name=x24 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 1520 0 0 {name=l82 lab=admit2}
C {lab_pin.sym} 310 1480 0 0 {name=l83 lab=latch_gate_b}
C {lab_pin.sym} 490 1480 0 0 {name=l84 lab=admit3_b}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 800 1500 0 0 {name=x25 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 1520 0 0 {name=l85 lab=admit3_a}
C {lab_pin.sym} 760 1480 0 0 {name=l86 lab=admit3_b}
C {lab_pin.sym} 760 1560 0 0 {name=l87 lab=select}
C {lab_pin.sym} 840 1500 0 0 {name=l88 lab=admit3}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 1700 0 0 {name=x26 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 1700 0 0 {name=l89 lab=D}
C {lab_pin.sym} 40 1700 0 0 {name=l90 lab=data_n}
T {x1 clock-to-output is the merge select path, so d takes it too} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 1700 0 0 {name=x27 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 1700 0 0 {name=l91 lab=data_n}
C {lab_pin.sym} 440 1700 0 0 {name=l92 lab=data_p}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 800 1700 0 0 {name=x28 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 1720 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 760 1680 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 760 1760 0 0 {name=l95 lab=data_p}
C {lab_pin.sym} 840 1700 0 0 {name=l96 lab=replica_a}
T {two replicas, one per select direction, so either data edge meets both} 740 1610 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 1200 1700 0 0 {name=x29 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 1720 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1160 1680 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 1160 1760 0 0 {name=l99 lab=data_n}
C {lab_pin.sym} 1240 1700 0 0 {name=l100 lab=replica_b}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 0 1900 0 0 {name=x30 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 1920 0 0 {name=l105 lab=q4}
C {lab_pin.sym} -90 1880 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 90 1880 0 0 {name=l107 lab=dummy1}
T {dummies give q2, q3, q4 and the replicas the load of q1} -60 1810 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 400 1900 0 0 {name=x31 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 1920 0 0 {name=l108 lab=q4}
C {lab_pin.sym} 310 1880 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 490 1880 0 0 {name=l110 lab=dummy2}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 800 1900 0 0 {name=x32 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 710 1920 0 0 {name=l111 lab=replica_a}
C {lab_pin.sym} 710 1880 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 890 1880 0 0 {name=l113 lab=dummy3}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1200 1900 0 0 {name=x33 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1110 1920 0 0 {name=l114 lab=replica_a}
C {lab_pin.sym} 1110 1880 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1290 1880 0 0 {name=l116 lab=dummy4}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1600 1900 0 0 {name=x34 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1510 1920 0 0 {name=l117 lab=replica_b}
C {lab_pin.sym} 1510 1880 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1690 1880 0 0 {name=l119 lab=dummy5}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 2000 1900 0 0 {name=x35 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1910 1920 0 0 {name=l120 lab=replica_b}
C {lab_pin.sym} 1910 1880 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 2090 1880 0 0 {name=l122 lab=dummy6}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 2400 1900 0 0 {name=x36 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2340 1880 0 0 {name=l123 lab=replica_a}
C {lab_pin.sym} 2340 1920 0 0 {name=l124 lab=replica_b}
C {lab_pin.sym} 2460 1900 0 0 {name=l125 lab=dummy7}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 2800 1900 0 0 {name=x37 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2740 1880 0 0 {name=l126 lab=replica_b}
C {lab_pin.sym} 2740 1920 0 0 {name=l127 lab=replica_a}
C {lab_pin.sym} 2860 1900 0 0 {name=l128 lab=dummy8}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 3200 1900 0 0 {name=x38 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3140 1880 0 0 {name=l129 lab=q2}
C {lab_pin.sym} 3140 1920 0 0 {name=l130 lab=q3}
C {lab_pin.sym} 3260 1900 0 0 {name=l131 lab=dummy9}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 3600 1900 0 0 {name=x39 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3540 1880 0 0 {name=l132 lab=q4}
C {lab_pin.sym} 3540 1920 0 0 {name=l133 lab=q4}
C {lab_pin.sym} 3660 1900 0 0 {name=l134 lab=dummy10}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 2100 0 0 {name=x40 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 2080 0 0 {name=l135 lab=EN}
C {lab_pin.sym} -60 2120 0 0 {name=l136 lab=VDD}
C {lab_pin.sym} 60 2100 0 0 {name=l137 lab=enable_n}
T {replica of the p1 path; pd_timer keeps en low while rst is high} -60 2010 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 2400 0 0 {name=x65 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 2400 0 0 {name=l334 lab=enable_n}
C {lab_pin.sym} 40 2400 0 0 {name=l335 lab=enable_fast}
T {admit chain takes en as x1 takes d, so boundary 0 is admitted on the edge that samples it} -60 2310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 400 2100 0 0 {name=x41 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 2120 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 360 2080 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 360 2160 0 0 {name=l140 lab=enable_n}
C {lab_pin.sym} 440 2100 0 0 {name=l141 lab=enable_mux}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 800 2100 0 0 {name=x42 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 2080 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 740 2120 0 0 {name=l143 lab=enable_mux}
C {lab_pin.sym} 860 2100 0 0 {name=l144 lab=enable_late}
T {en edges land after the p1 of the same edge ends} 740 2010 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 2100 0 0 {name=x43 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 2100 0 0 {name=l145 lab=RST}
C {lab_pin.sym} 1240 2100 0 0 {name=l146 lab=reset_a}
T {small, so pd_timer's rst edges keep their load} 1140 2010 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1600 2100 0 0 {name=x44 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 2100 0 0 {name=l147 lab=reset_a}
C {lab_pin.sym} 1640 2100 0 0 {name=l148 lab=reset_p}
T {fanout near 4 into the nmos gate and x66} 1540 2010 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 2000 2100 0 0 {name=x66 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 2100 0 0 {name=l336 lab=reset_p}
C {lab_pin.sym} 2040 2100 0 0 {name=l337 lab=reset_n}
T {fanout near 3 into the pmos gate} 1940 2010 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 0 2300 0 0 {name=x45 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 2280 0 0 {name=l149 lab=admit1}
C {lab_pin.sym} -60 2320 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 60 2300 0 0 {name=l151 lab=admit1_late}
T {xor delay, so an admit edge meets its pulse edge} -60 2210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 400 2300 0 0 {name=x46 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 2280 0 0 {name=l152 lab=admit2}
C {lab_pin.sym} 340 2320 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 460 2300 0 0 {name=l154 lab=admit2_late}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 800 2300 0 0 {name=x47 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 2280 0 0 {name=l155 lab=admit3}
C {lab_pin.sym} 740 2320 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 860 2300 0 0 {name=l157 lab=admit3_late}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 0 2500 0 0 {name=x48 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 2480 0 0 {name=l158 lab=replica_a}
C {lab_pin.sym} -60 2520 0 0 {name=l159 lab=q1}
C {lab_pin.sym} 60 2500 0 0 {name=l160 lab=pulse1a}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 400 2500 0 0 {name=x49 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 2480 0 0 {name=l161 lab=pulse1a}
C {lab_pin.sym} 340 2520 0 0 {name=l162 lab=enable_late}
C {lab_pin.sym} 460 2500 0 0 {name=l163 lab=steer1a_n}
T {drives the vint switch, so it turns on before the dump turns off} 340 2410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 800 2500 0 0 {name=x50 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 2500 0 0 {name=l164 lab=steer1a_n}
C {lab_pin.sym} 840 2500 0 0 {name=l165 lab=steer1a}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 0 2700 0 0 {name=x51 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 2680 0 0 {name=l166 lab=replica_b}
C {lab_pin.sym} -60 2720 0 0 {name=l167 lab=q1}
C {lab_pin.sym} 60 2700 0 0 {name=l168 lab=pulse1b}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 400 2700 0 0 {name=x52 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 2680 0 0 {name=l169 lab=pulse1b}
C {lab_pin.sym} 340 2720 0 0 {name=l170 lab=enable_late}
C {lab_pin.sym} 460 2700 0 0 {name=l171 lab=steer1b_n}
T {drives the vint switch, so it turns on before the dump turns off} 340 2610 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 800 2700 0 0 {name=x53 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 2700 0 0 {name=l172 lab=steer1b_n}
C {lab_pin.sym} 840 2700 0 0 {name=l173 lab=steer1b}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 0 2900 0 0 {name=x54 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 2880 0 0 {name=l174 lab=q1}
C {lab_pin.sym} -60 2920 0 0 {name=l175 lab=q2}
C {lab_pin.sym} 60 2900 0 0 {name=l176 lab=pulse2}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 2900 0 0 {name=x55 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 2880 0 0 {name=l177 lab=pulse2}
C {lab_pin.sym} 340 2920 0 0 {name=l178 lab=admit1_late}
C {lab_pin.sym} 460 2900 0 0 {name=l179 lab=steer2_n}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 800 2900 0 0 {name=x56 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 2900 0 0 {name=l180 lab=steer2_n}
C {lab_pin.sym} 840 2900 0 0 {name=l181 lab=steer2}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 2900 0 0 {name=x57 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 2900 0 0 {name=l182 lab=steer2}
C {lab_pin.sym} 1240 2900 0 0 {name=l183 lab=steer2_b}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 0 3100 0 0 {name=x58 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 3080 0 0 {name=l184 lab=q2}
C {lab_pin.sym} -60 3120 0 0 {name=l185 lab=q3}
C {lab_pin.sym} 60 3100 0 0 {name=l186 lab=pulse3}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 3100 0 0 {name=x59 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 3080 0 0 {name=l187 lab=pulse3}
C {lab_pin.sym} 340 3120 0 0 {name=l188 lab=admit2_late}
C {lab_pin.sym} 460 3100 0 0 {name=l189 lab=steer3_n}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 800 3100 0 0 {name=x60 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 3100 0 0 {name=l190 lab=steer3_n}
C {lab_pin.sym} 840 3100 0 0 {name=l191 lab=steer3}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 3100 0 0 {name=x61 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 3100 0 0 {name=l192 lab=steer3}
C {lab_pin.sym} 1240 3100 0 0 {name=l193 lab=steer3_b}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 0 3300 0 0 {name=x62 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 3280 0 0 {name=l194 lab=q3}
C {lab_pin.sym} -60 3320 0 0 {name=l195 lab=q4}
C {lab_pin.sym} 60 3300 0 0 {name=l196 lab=pulse4}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 400 3300 0 0 {name=x63 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 3280 0 0 {name=l197 lab=pulse4}
C {lab_pin.sym} 340 3320 0 0 {name=l198 lab=admit3_late}
C {lab_pin.sym} 460 3300 0 0 {name=l199 lab=steer4_n}
T {drives the vint switch, so it turns on before the dump turns off} 340 3210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 800 3300 0 0 {name=x64 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 3300 0 0 {name=l200 lab=steer4_n}
C {lab_pin.sym} 840 3300 0 0 {name=l201 lab=steer4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=M1 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3630 0 0 {name=l202 lab=bias_core_p}
C {lab_pin.sym} -20 3600 0 0 {name=l203 lab=bias_core_p}
C {lab_pin.sym} 20 3570 0 0 {name=l204 lab=VDD}
C {lab_pin.sym} 20 3600 0 0 {name=l205 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3600 0 0 {name=M2 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3630 0 0 {name=l206 lab=bias_core_n}
C {lab_pin.sym} 180 3600 0 0 {name=l207 lab=bias_core_p}
C {lab_pin.sym} 220 3570 0 0 {name=l208 lab=VDD}
C {lab_pin.sym} 220 3600 0 0 {name=l209 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3600 0 0 {name=M3 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3570 0 0 {name=l210 lab=bias_core_n}
C {lab_pin.sym} 380 3600 0 0 {name=l211 lab=bias_core_n}
C {lab_pin.sym} 420 3630 0 0 {name=l212 lab=VSS}
C {lab_pin.sym} 420 3600 0 0 {name=l213 lab=VSS}
T {constant-gm core, I/C flat over corners} 340 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3600 0 0 {name=M4 l=2u w=10u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3570 0 0 {name=l214 lab=bias_core_p}
C {lab_pin.sym} 580 3600 0 0 {name=l215 lab=bias_core_n}
C {lab_pin.sym} 620 3630 0 0 {name=l216 lab=bias_source}
C {lab_pin.sym} 620 3600 0 0 {name=l217 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 3600 0 0 {name=R1 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 3570 0 0 {name=l218 lab=bias_source}
C {lab_pin.sym} 800 3630 0 0 {name=l219 lab=VSS}
T {about 18 uA} 740 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3600 0 0 {name=M5 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3630 0 0 {name=l220 lab=bias_start}
C {lab_pin.sym} 980 3600 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 1020 3570 0 0 {name=l222 lab=VDD}
C {lab_pin.sym} 1020 3600 0 0 {name=l223 lab=VDD}
T {start-up} 940 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3600 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 0 {name=l224 lab=bias_core_p}
C {lab_pin.sym} 1180 3600 0 0 {name=l225 lab=bias_start}
C {lab_pin.sym} 1220 3630 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 1220 3600 0 0 {name=l227 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3600 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3570 0 0 {name=l228 lab=bias_start}
C {lab_pin.sym} 1380 3600 0 0 {name=l229 lab=bias_n}
C {lab_pin.sym} 1420 3630 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 1420 3600 0 0 {name=l231 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=M8 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3930 0 0 {name=l232 lab=bias_n}
C {lab_pin.sym} -20 3900 0 0 {name=l233 lab=bias_core_p}
C {lab_pin.sym} 20 3870 0 0 {name=l234 lab=VDD}
C {lab_pin.sym} 20 3900 0 0 {name=l235 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3900 0 0 {name=M9 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3870 0 0 {name=l236 lab=bias_n}
C {lab_pin.sym} 180 3900 0 0 {name=l237 lab=bias_n}
C {lab_pin.sym} 220 3930 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 220 3900 0 0 {name=l239 lab=VSS}
T {unit} 140 3810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3900 0 0 {name=M10 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3870 0 0 {name=l240 lab=bias_p}
C {lab_pin.sym} 380 3900 0 0 {name=l241 lab=bias_n}
C {lab_pin.sym} 420 3930 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 420 3900 0 0 {name=l243 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3900 0 0 {name=M11 l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3930 0 0 {name=l244 lab=bias_p}
C {lab_pin.sym} 580 3900 0 0 {name=l245 lab=bias_p}
C {lab_pin.sym} 620 3870 0 0 {name=l246 lab=VDD}
C {lab_pin.sym} 620 3900 0 0 {name=l247 lab=VDD}
T {unit} 540 3810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 3900 0 0 {name=C8 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 3870 0 0 {name=l248 lab=bias_n}
C {lab_pin.sym} 800 3930 0 0 {name=l249 lab=VSS}
T {holds mirror gates against switch kicks} 740 3810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 3900 0 0 {name=C9 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 3870 0 0 {name=l250 lab=bias_p}
C {lab_pin.sym} 1000 3930 0 0 {name=l251 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4200 0 0 {name=M12 l=1u w=12u ng=2 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4230 0 0 {name=l252 lab=tail1a}
C {lab_pin.sym} -20 4200 0 0 {name=l253 lab=bias_p}
C {lab_pin.sym} 20 4170 0 0 {name=l254 lab=VDD}
C {lab_pin.sym} 20 4200 0 0 {name=l255 lab=VDD}
T {I for each half of p1} -60 4110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4200 0 0 {name=M13 l=0.13u w=11u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4230 0 0 {name=l256 lab=VINT}
C {lab_pin.sym} 180 4200 0 0 {name=l257 lab=steer1a_n}
C {lab_pin.sym} 220 4170 0 0 {name=l258 lab=tail1a}
C {lab_pin.sym} 220 4200 0 0 {name=l259 lab=tail1a}
T {body on tail, so the tail barely moves when steered} 140 4110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4200 0 0 {name=M14 l=0.13u w=11u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 4230 0 0 {name=l260 lab=VSS}
C {lab_pin.sym} 380 4200 0 0 {name=l261 lab=steer1a}
C {lab_pin.sym} 420 4170 0 0 {name=l262 lab=tail1a}
C {lab_pin.sym} 420 4200 0 0 {name=l263 lab=tail1a}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4200 0 0 {name=M15 l=1u w=12u ng=2 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4230 0 0 {name=l264 lab=tail1b}
C {lab_pin.sym} 580 4200 0 0 {name=l265 lab=bias_p}
C {lab_pin.sym} 620 4170 0 0 {name=l266 lab=VDD}
C {lab_pin.sym} 620 4200 0 0 {name=l267 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4200 0 0 {name=M16 l=0.13u w=11u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 4230 0 0 {name=l268 lab=VINT}
C {lab_pin.sym} 780 4200 0 0 {name=l269 lab=steer1b_n}
C {lab_pin.sym} 820 4170 0 0 {name=l270 lab=tail1b}
C {lab_pin.sym} 820 4200 0 0 {name=l271 lab=tail1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4200 0 0 {name=M17 l=0.13u w=11u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 4230 0 0 {name=l272 lab=VSS}
C {lab_pin.sym} 980 4200 0 0 {name=l273 lab=steer1b}
C {lab_pin.sym} 1020 4170 0 0 {name=l274 lab=tail1b}
C {lab_pin.sym} 1020 4200 0 0 {name=l275 lab=tail1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4200 0 0 {name=M18 l=2u w=8u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4170 0 0 {name=l276 lab=tail2}
C {lab_pin.sym} 1180 4200 0 0 {name=l277 lab=bias_n}
C {lab_pin.sym} 1220 4230 0 0 {name=l278 lab=VSS}
C {lab_pin.sym} 1220 4200 0 0 {name=l279 lab=VSS}
T {I for p2} 1140 4110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4200 0 0 {name=M19 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4170 0 0 {name=l280 lab=VINT}
C {lab_pin.sym} 1380 4200 0 0 {name=l281 lab=steer2}
C {lab_pin.sym} 1420 4230 0 0 {name=l282 lab=tail2}
C {lab_pin.sym} 1420 4200 0 0 {name=l283 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4200 0 0 {name=M20 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 4170 0 0 {name=l284 lab=VDD}
C {lab_pin.sym} 1580 4200 0 0 {name=l285 lab=steer2_b}
C {lab_pin.sym} 1620 4230 0 0 {name=l286 lab=tail2}
C {lab_pin.sym} 1620 4200 0 0 {name=l287 lab=VSS}
T {dump holds the tail near VINT} 1540 4110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4200 0 0 {name=M21 l=2u w=8u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4170 0 0 {name=l288 lab=tail3}
C {lab_pin.sym} 1780 4200 0 0 {name=l289 lab=bias_n}
C {lab_pin.sym} 1820 4230 0 0 {name=l290 lab=VSS}
C {lab_pin.sym} 1820 4200 0 0 {name=l291 lab=VSS}
T {I for p3} 1740 4110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4200 0 0 {name=M22 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4170 0 0 {name=l292 lab=VINT}
C {lab_pin.sym} 1980 4200 0 0 {name=l293 lab=steer3}
C {lab_pin.sym} 2020 4230 0 0 {name=l294 lab=tail3}
C {lab_pin.sym} 2020 4200 0 0 {name=l295 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 4200 0 0 {name=M23 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 4170 0 0 {name=l296 lab=VDD}
C {lab_pin.sym} 2180 4200 0 0 {name=l297 lab=steer3_b}
C {lab_pin.sym} 2220 4230 0 0 {name=l298 lab=tail3}
C {lab_pin.sym} 2220 4200 0 0 {name=l299 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 4200 0 0 {name=M24 l=1u w=12u ng=2 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 4230 0 0 {name=l300 lab=tail4}
C {lab_pin.sym} 2380 4200 0 0 {name=l301 lab=bias_p}
C {lab_pin.sym} 2420 4170 0 0 {name=l302 lab=VDD}
C {lab_pin.sym} 2420 4200 0 0 {name=l303 lab=VDD}
T {I for p4} 2340 4110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 4200 0 0 {name=M25 l=0.13u w=11u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 4230 0 0 {name=l304 lab=VINT}
C {lab_pin.sym} 2580 4200 0 0 {name=l305 lab=steer4_n}
C {lab_pin.sym} 2620 4170 0 0 {name=l306 lab=tail4}
C {lab_pin.sym} 2620 4200 0 0 {name=l307 lab=tail4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 4200 0 0 {name=M26 l=0.13u w=11u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 4230 0 0 {name=l308 lab=VSS}
C {lab_pin.sym} 2780 4200 0 0 {name=l309 lab=steer4}
C {lab_pin.sym} 2820 4170 0 0 {name=l310 lab=tail4}
C {lab_pin.sym} 2820 4200 0 0 {name=l311 lab=tail4}
C {sg13g2_pr/cap_cmim.sym} 0 4800 0 0 {name=C16 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4770 0 0 {name=l324 lab=VINT}
C {lab_pin.sym} 0 4830 0 0 {name=l325 lab=VSS}
T {with switch junctions, gain 2I/C near 0.53 mV/ps} -60 4710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4800 0 0 {name=M27 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4770 0 0 {name=l326 lab=VINT}
C {lab_pin.sym} 180 4800 0 0 {name=l327 lab=reset_p}
C {lab_pin.sym} 220 4830 0 0 {name=l328 lab=VREFPD}
C {lab_pin.sym} 220 4800 0 0 {name=l329 lab=VSS}
T {about 140 ohm with the pmos at slow, tau near 65 ps} 140 4710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4800 0 0 {name=M28 l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 4830 0 0 {name=l330 lab=VINT}
C {lab_pin.sym} 380 4800 0 0 {name=l331 lab=reset_n}
C {lab_pin.sym} 420 4770 0 0 {name=l332 lab=VREFPD}
C {lab_pin.sym} 420 4800 0 0 {name=l333 lab=VREFPD}
T {body on vrefpd in its own well, no body effect} 340 4890 0 0 0.2 0.2 {}
