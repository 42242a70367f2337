v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -720 0 0 {name=p3 lab=DA}
C {ipin.sym} -600 -680 0 0 {name=p4 lab=DB}
C {ipin.sym} -600 -640 0 0 {name=p5 lab=CLK}
C {ipin.sym} -600 -600 0 0 {name=p6 lab=CLKB}
C {ipin.sym} -600 -560 0 0 {name=p7 lab=RSTB}
C {opin.sym} -600 -520 0 0 {name=p8 lab=Q0}
C {opin.sym} -600 -480 0 0 {name=p9 lab=Q1}
C {opin.sym} -600 -440 0 0 {name=p10 lab=Q2}
C {opin.sym} -600 -400 0 0 {name=p11 lab=Q3}
C {opin.sym} -600 -360 0 0 {name=p12 lab=Q4}
C {opin.sym} -600 -320 0 0 {name=p13 lab=Q5}
C {opin.sym} -600 -280 0 0 {name=p14 lab=Q6}
C {opin.sym} -600 -240 0 0 {name=p15 lab=Q7}
C {opin.sym} -600 -200 0 0 {name=p16 lab=RCLK}
T {clock buffers} -200 -860 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -200 -800 0 0 {name=xbck VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 -800 0 0 {name=l17 lab=CLK}
C {lab_pin.sym} -160 -800 0 0 {name=l18 lab=ck}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -200 -700 0 0 {name=xbckb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 -700 0 0 {name=l19 lab=CLKB}
C {lab_pin.sym} -160 -700 0 0 {name=l20 lab=ckb}
T {same buffer on both phases to keep the strobe loads equal} -320 -650 0 0 0.2 0.2 {}
T {even samples on clk} 200 -900 0 0 0.2 0.2 {}
T {each sample is taken one period after its own edge because the sampler output settles late} 200 -880 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 -800 0 0 {name=xsa0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 110 -820 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 110 -800 0 0 {name=l22 lab=DA}
C {lab_pin.sym} 110 -780 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 290 -820 0 0 {name=l24 lab=sa0}
C {lab_pin.sym} 290 -800 0 0 {name=l25 lab=sa0_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 -700 0 0 {name=xsa1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 110 -720 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 110 -700 0 0 {name=l27 lab=sa0}
C {lab_pin.sym} 110 -680 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 290 -720 0 0 {name=l29 lab=sa1}
C {lab_pin.sym} 290 -700 0 0 {name=l30 lab=sa1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 -600 0 0 {name=xsa2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 110 -620 0 0 {name=l31 lab=ck}
C {lab_pin.sym} 110 -600 0 0 {name=l32 lab=sa1}
C {lab_pin.sym} 110 -580 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 290 -620 0 0 {name=l34 lab=sa2}
C {lab_pin.sym} 290 -600 0 0 {name=l35 lab=sa2_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 -500 0 0 {name=xsa3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 110 -520 0 0 {name=l36 lab=ck}
C {lab_pin.sym} 110 -500 0 0 {name=l37 lab=sa2}
C {lab_pin.sym} 110 -480 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 290 -520 0 0 {name=l39 lab=sa3}
C {lab_pin.sym} 290 -500 0 0 {name=l40 lab=sa3_n}
T {odd samples on clkb} 200 -400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 -340 0 0 {name=xsb0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 110 -360 0 0 {name=l41 lab=ckb}
C {lab_pin.sym} 110 -340 0 0 {name=l42 lab=DB}
C {lab_pin.sym} 110 -320 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 290 -360 0 0 {name=l44 lab=sb0}
C {lab_pin.sym} 290 -340 0 0 {name=l45 lab=sb0_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 -240 0 0 {name=xsb1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 110 -260 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 110 -240 0 0 {name=l47 lab=sb0}
C {lab_pin.sym} 110 -220 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 290 -260 0 0 {name=l49 lab=sb1}
C {lab_pin.sym} 290 -240 0 0 {name=l50 lab=sb1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 -140 0 0 {name=xsb2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 110 -160 0 0 {name=l51 lab=ckb}
C {lab_pin.sym} 110 -140 0 0 {name=l52 lab=sb1}
C {lab_pin.sym} 110 -120 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 290 -160 0 0 {name=l54 lab=sb2}
C {lab_pin.sym} 290 -140 0 0 {name=l55 lab=sb2_n}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 200 -40 0 0 {name=xhold VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 110 -60 0 0 {name=l56 lab=ckb}
C {lab_pin.sym} 110 -40 0 0 {name=l57 lab=DB}
C {lab_pin.sym} 110 -20 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 290 -60 0 0 {name=l59 lab=db_held}
T {lock-up latch for q7, shut from the clkb rise for half a period, so the next db cannot race gclk} 140 0 0 0 0.2 0.2 {}
T {outputs load two edges after the last sample of a group} 600 -900 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 -800 0 0 {name=xq0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 510 -820 0 0 {name=l60 lab=gclk}
C {lab_pin.sym} 510 -800 0 0 {name=l61 lab=sa3}
C {lab_pin.sym} 510 -780 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 690 -820 0 0 {name=l63 lab=q0i}
C {lab_pin.sym} 690 -800 0 0 {name=l64 lab=q0_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 -700 0 0 {name=xq1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 510 -720 0 0 {name=l65 lab=gclk}
C {lab_pin.sym} 510 -700 0 0 {name=l66 lab=sb2}
C {lab_pin.sym} 510 -680 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 690 -720 0 0 {name=l68 lab=q1i}
C {lab_pin.sym} 690 -700 0 0 {name=l69 lab=q1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 -600 0 0 {name=xq2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 510 -620 0 0 {name=l70 lab=gclk}
C {lab_pin.sym} 510 -600 0 0 {name=l71 lab=sa2}
C {lab_pin.sym} 510 -580 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 690 -620 0 0 {name=l73 lab=q2i}
C {lab_pin.sym} 690 -600 0 0 {name=l74 lab=q2_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 -500 0 0 {name=xq3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 510 -520 0 0 {name=l75 lab=gclk}
C {lab_pin.sym} 510 -500 0 0 {name=l76 lab=sb1}
C {lab_pin.sym} 510 -480 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 690 -520 0 0 {name=l78 lab=q3i}
C {lab_pin.sym} 690 -500 0 0 {name=l79 lab=q3_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 -400 0 0 {name=xq4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 510 -420 0 0 {name=l80 lab=gclk}
C {lab_pin.sym} 510 -400 0 0 {name=l81 lab=sa1}
C {lab_pin.sym} 510 -380 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 690 -420 0 0 {name=l83 lab=q4i}
C {lab_pin.sym} 690 -400 0 0 {name=l84 lab=q4_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 -300 0 0 {name=xq5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 510 -320 0 0 {name=l85 lab=gclk}
C {lab_pin.sym} 510 -300 0 0 {name=l86 lab=sb0}
C {lab_pin.sym} 510 -280 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 690 -320 0 0 {name=l88 lab=q5i}
C {lab_pin.sym} 690 -300 0 0 {name=l89 lab=q5_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 -200 0 0 {name=xq6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 510 -220 0 0 {name=l90 lab=gclk}
C {lab_pin.sym} 510 -200 0 0 {name=l91 lab=sa0}
C {lab_pin.sym} 510 -180 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 690 -220 0 0 {name=l93 lab=q6i}
C {lab_pin.sym} 690 -200 0 0 {name=l94 lab=q6_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 -100 0 0 {name=xq7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 510 -120 0 0 {name=l95 lab=gclk}
C {lab_pin.sym} 510 -100 0 0 {name=l96 lab=db_held}
C {lab_pin.sym} 510 -80 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 690 -120 0 0 {name=l98 lab=q7i}
C {lab_pin.sym} 690 -100 0 0 {name=l99 lab=q7_n}
T {divide by four, held in reset} 1000 -900 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 -800 0 0 {name=xstart VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 910 -820 0 0 {name=l100 lab=ckb}
C {lab_pin.sym} 910 -800 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 910 -780 0 0 {name=l102 lab=RSTB}
C {lab_pin.sym} 1090 -820 0 0 {name=l103 lab=start}
C {lab_pin.sym} 1090 -800 0 0 {name=l104 lab=start_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 -700 0 0 {name=xarm VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 910 -720 0 0 {name=l105 lab=ckb}
C {lab_pin.sym} 910 -700 0 0 {name=l106 lab=start}
C {lab_pin.sym} 910 -680 0 0 {name=l107 lab=RSTB}
C {lab_pin.sym} 1090 -720 0 0 {name=l108 lab=arm}
C {lab_pin.sym} 1090 -700 0 0 {name=l109 lab=arm_n}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1000 -600 0 0 {name=xna VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 -620 0 0 {name=l110 lab=cntb_n}
C {lab_pin.sym} 940 -580 0 0 {name=l111 lab=arm}
C {lab_pin.sym} 1060 -600 0 0 {name=l112 lab=cnta_d}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 -500 0 0 {name=xcnta VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 910 -520 0 0 {name=l113 lab=ckb}
C {lab_pin.sym} 910 -500 0 0 {name=l114 lab=cnta_d}
C {lab_pin.sym} 910 -480 0 0 {name=l115 lab=RSTB}
C {lab_pin.sym} 1090 -520 0 0 {name=l116 lab=cnta}
C {lab_pin.sym} 1090 -500 0 0 {name=l117 lab=cnta_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 -400 0 0 {name=xcntb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 910 -420 0 0 {name=l118 lab=ckb}
C {lab_pin.sym} 910 -400 0 0 {name=l119 lab=cnta}
C {lab_pin.sym} 910 -380 0 0 {name=l120 lab=RSTB}
C {lab_pin.sym} 1090 -420 0 0 {name=l121 lab=cntb}
C {lab_pin.sym} 1090 -400 0 0 {name=l122 lab=cntb_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 -300 0 0 {name=xcntc VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 910 -320 0 0 {name=l123 lab=ckb}
C {lab_pin.sym} 910 -300 0 0 {name=l124 lab=cntb}
C {lab_pin.sym} 910 -280 0 0 {name=l125 lab=RSTB}
C {lab_pin.sym} 1090 -320 0 0 {name=l126 lab=cntc}
C {lab_pin.sym} 1090 -300 0 0 {name=l127 lab=cntc_n}
T {two start flops hold the count for two clkb edges, so rclk first rises on the clkb edge of sample 9} 880 -240 0 0 0.2 0.2 {}
T {group clock gate} 1000 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1000 -100 0 0 {name=xload VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 -120 0 0 {name=l128 lab=cntb}
C {lab_pin.sym} 940 -80 0 0 {name=l129 lab=cntc_n}
C {lab_pin.sym} 1060 -100 0 0 {name=l130 lab=load}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 1000 0 0 0 {name=xgate VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 910 -20 0 0 {name=l131 lab=ckb}
C {lab_pin.sym} 910 0 0 0 {name=l132 lab=load}
C {lab_pin.sym} 910 20 0 0 {name=l133 lab=RSTB}
C {lab_pin.sym} 1090 -20 0 0 {name=l134 lab=gate}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1000 100 0 0 {name=xgclk VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 80 0 0 {name=l135 lab=ckb}
C {lab_pin.sym} 940 120 0 0 {name=l136 lab=gate}
C {lab_pin.sym} 1060 100 0 0 {name=l137 lab=gclk}
T {drives eight flops} 940 140 0 0 0.2 0.2 {}
T {output drivers} 1400 -900 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1400 -800 0 0 {name=xo0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 -800 0 0 {name=l138 lab=q0i}
C {lab_pin.sym} 1440 -800 0 0 {name=l139 lab=Q0}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1400 -720 0 0 {name=xo1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 -720 0 0 {name=l140 lab=q1i}
C {lab_pin.sym} 1440 -720 0 0 {name=l141 lab=Q1}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1400 -640 0 0 {name=xo2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 -640 0 0 {name=l142 lab=q2i}
C {lab_pin.sym} 1440 -640 0 0 {name=l143 lab=Q2}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1400 -560 0 0 {name=xo3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 -560 0 0 {name=l144 lab=q3i}
C {lab_pin.sym} 1440 -560 0 0 {name=l145 lab=Q3}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1400 -480 0 0 {name=xo4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 -480 0 0 {name=l146 lab=q4i}
C {lab_pin.sym} 1440 -480 0 0 {name=l147 lab=Q4}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1400 -400 0 0 {name=xo5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 -400 0 0 {name=l148 lab=q5i}
C {lab_pin.sym} 1440 -400 0 0 {name=l149 lab=Q5}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1400 -320 0 0 {name=xo6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 -320 0 0 {name=l150 lab=q6i}
C {lab_pin.sym} 1440 -320 0 0 {name=l151 lab=Q6}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1400 -240 0 0 {name=xo7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 -240 0 0 {name=l152 lab=q7i}
C {lab_pin.sym} 1440 -240 0 0 {name=l153 lab=Q7}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1400 -160 0 0 {name=xorclk VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 -160 0 0 {name=l154 lab=cntc}
C {lab_pin.sym} 1440 -160 0 0 {name=l155 lab=RCLK}
T {buf_2 for about 20 fF of route and logic input} 1340 -60 0 0 0.2 0.2 {}
