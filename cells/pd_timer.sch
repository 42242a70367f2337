v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -720 0 0 {name=p3 lab=CLK}
C {ipin.sym} -600 -680 0 0 {name=p4 lab=CLKB}
C {ipin.sym} -600 -640 0 0 {name=p5 lab=RSTB}
C {ipin.sym} -600 -600 0 0 {name=p6 lab=HOLD}
C {opin.sym} -600 -560 0 0 {name=p7 lab=EN}
C {opin.sym} -600 -520 0 0 {name=p8 lab=CMP}
C {opin.sym} -600 -480 0 0 {name=p9 lab=RST}
T {even edges, johnson count on clk} 0 -860 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -800 0 0 {name=xj0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 -820 0 0 {name=l9 lab=CLK}
C {lab_pin.sym} -90 -800 0 0 {name=l10 lab=j3_n}
C {lab_pin.sym} -90 -780 0 0 {name=l11 lab=RSTB}
C {lab_pin.sym} 90 -820 0 0 {name=l12 lab=j0}
C {lab_pin.sym} 90 -800 0 0 {name=l13 lab=j0_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -700 0 0 {name=xj1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 -720 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} -90 -700 0 0 {name=l15 lab=j0}
C {lab_pin.sym} -90 -680 0 0 {name=l16 lab=RSTB}
C {lab_pin.sym} 90 -720 0 0 {name=l17 lab=j1}
C {lab_pin.sym} 90 -700 0 0 {name=l18 lab=j1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -600 0 0 {name=xj2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 -620 0 0 {name=l19 lab=CLK}
C {lab_pin.sym} -90 -600 0 0 {name=l20 lab=j1}
C {lab_pin.sym} -90 -580 0 0 {name=l21 lab=RSTB}
C {lab_pin.sym} 90 -620 0 0 {name=l22 lab=j2}
C {lab_pin.sym} 90 -600 0 0 {name=l23 lab=j2_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -500 0 0 {name=xj3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 -520 0 0 {name=l24 lab=CLK}
C {lab_pin.sym} -90 -500 0 0 {name=l25 lab=j2}
C {lab_pin.sym} -90 -480 0 0 {name=l26 lab=RSTB}
C {lab_pin.sym} 90 -520 0 0 {name=l27 lab=j3}
C {lab_pin.sym} 90 -500 0 0 {name=l28 lab=j3_n}
T {odd edges, johnson count on clkb} 400 -860 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 -800 0 0 {name=xk0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 -820 0 0 {name=l29 lab=CLKB}
C {lab_pin.sym} 310 -800 0 0 {name=l30 lab=k3_n}
C {lab_pin.sym} 310 -780 0 0 {name=l31 lab=RSTB}
C {lab_pin.sym} 490 -820 0 0 {name=l32 lab=k0}
C {lab_pin.sym} 490 -800 0 0 {name=l33 lab=k0_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 -700 0 0 {name=xk1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 -720 0 0 {name=l34 lab=CLKB}
C {lab_pin.sym} 310 -700 0 0 {name=l35 lab=k0}
C {lab_pin.sym} 310 -680 0 0 {name=l36 lab=RSTB}
C {lab_pin.sym} 490 -720 0 0 {name=l37 lab=k1}
C {lab_pin.sym} 490 -700 0 0 {name=l38 lab=k1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 -600 0 0 {name=xk2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 -620 0 0 {name=l39 lab=CLKB}
C {lab_pin.sym} 310 -600 0 0 {name=l40 lab=k1}
C {lab_pin.sym} 310 -580 0 0 {name=l41 lab=RSTB}
C {lab_pin.sym} 490 -620 0 0 {name=l42 lab=k2}
C {lab_pin.sym} 490 -600 0 0 {name=l43 lab=k2_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 -500 0 0 {name=xk3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 -520 0 0 {name=l44 lab=CLKB}
C {lab_pin.sym} 310 -500 0 0 {name=l45 lab=k2}
C {lab_pin.sym} 310 -480 0 0 {name=l46 lab=RSTB}
C {lab_pin.sym} 490 -520 0 0 {name=l47 lab=k3}
C {lab_pin.sym} 490 -500 0 0 {name=l48 lab=k3_n}
T {first word done} 400 -420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 400 -340 0 0 {name=xword VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 320 -380 0 0 {name=l49 lab=k3}
C {lab_pin.sym} 320 -340 0 0 {name=l50 lab=k2_n}
C {lab_pin.sym} 320 -300 0 0 {name=l51 lab=word}
C {lab_pin.sym} 480 -340 0 0 {name=l52 lab=word_d}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 -220 0 0 {name=xwordf VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 -240 0 0 {name=l53 lab=CLKB}
C {lab_pin.sym} 310 -220 0 0 {name=l54 lab=word_d}
C {lab_pin.sym} 310 -200 0 0 {name=l55 lab=RSTB}
C {lab_pin.sym} 490 -240 0 0 {name=l56 lab=word}
C {lab_pin.sym} 490 -220 0 0 {name=l57 lab=word_n}
T {set at edge 15 of word 0 and kept until reset} 340 -170 0 0 0.2 0.2 {}
T {compare, clk high phase of edge 14} 800 -860 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 -800 0 0 {name=xsel14 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 -820 0 0 {name=l58 lab=j3}
C {lab_pin.sym} 740 -780 0 0 {name=l59 lab=j2_n}
C {lab_pin.sym} 860 -800 0 0 {name=l60 lab=sel14}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 800 -700 0 0 {name=xgate14 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 710 -720 0 0 {name=l61 lab=CLK}
C {lab_pin.sym} 710 -700 0 0 {name=l62 lab=sel14}
C {lab_pin.sym} 710 -680 0 0 {name=l63 lab=RSTB}
C {lab_pin.sym} 890 -720 0 0 {name=l64 lab=gate14}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 800 -600 0 0 {name=xcmp VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 -620 0 0 {name=l65 lab=CLK}
C {lab_pin.sym} 740 -580 0 0 {name=l66 lab=gate14}
C {lab_pin.sym} 860 -600 0 0 {name=l67 lab=cmp_n}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1100 -600 0 0 {name=xocmp VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 -600 0 0 {name=l68 lab=cmp_n}
C {lab_pin.sym} 1140 -600 0 0 {name=l69 lab=CMP}
T {inv_4 for the comparator clock, 20 to 40 fF} 1040 -560 0 0 0.2 0.2 {}
T {gated from the clock itself, so the edges trail the strobe by two gates} 740 -540 0 0 0.2 0.2 {}
T {reset, delayed compare to edge 15} 800 -460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 -400 0 0 {name=xcmpi VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 -400 0 0 {name=l70 lab=cmp_n}
C {lab_pin.sym} 840 -400 0 0 {name=l71 lab=cmp_i}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 800 -320 0 0 {name=xdly VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 -320 0 0 {name=l72 lab=cmp_i}
C {lab_pin.sym} 840 -320 0 0 {name=l73 lab=cmp_d}
T {holds off the reset at least 100 ps at fast} 740 -280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 -220 0 0 {name=xrstn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 -240 0 0 {name=l74 lab=cmp_i}
C {lab_pin.sym} 740 -200 0 0 {name=l75 lab=cmp_d}
C {lab_pin.sym} 860 -220 0 0 {name=l76 lab=rst_n}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 1100 -320 0 0 {name=xdone VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1040 -360 0 0 {name=l123 lab=cmp_d}
C {lab_pin.sym} 1040 -320 0 0 {name=l77 lab=word_n}
C {lab_pin.sym} 1040 -280 0 0 {name=l78 lab=en15_n}
C {lab_pin.sym} 1160 -320 0 0 {name=l79 lab=done}
T {in word 0 cmp_d raises done while rst_n holds rst, so rst falls on rst_n alone as in later words} 1040 -420 0 0 0.2 0.2 {}
T {en15 holds done from the fall of cmp_d until the word flop is set} 1040 -400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1100 -220 0 0 {name=xorst VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1040 -240 0 0 {name=l80 lab=rst_n}
C {lab_pin.sym} 1040 -200 0 0 {name=l81 lab=done}
C {lab_pin.sym} 1160 -220 0 0 {name=l82 lab=RST}
T {nand2_2 for the integrator reset switch} 1040 -180 0 0 0.2 0.2 {}
T {admit, edge 15 to edge 9 of the next word} 800 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 -40 0 0 {name=xsel15 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 -60 0 0 {name=l83 lab=k3}
C {lab_pin.sym} 740 -20 0 0 {name=l84 lab=k2_n}
C {lab_pin.sym} 860 -40 0 0 {name=l85 lab=sel15}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 800 60 0 0 {name=xgate15 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 710 40 0 0 {name=l86 lab=CLKB}
C {lab_pin.sym} 710 60 0 0 {name=l87 lab=sel15}
C {lab_pin.sym} 710 80 0 0 {name=l88 lab=RSTB}
C {lab_pin.sym} 890 40 0 0 {name=l89 lab=gate15}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 160 0 0 {name=xen15 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 140 0 0 {name=l90 lab=CLKB}
C {lab_pin.sym} 740 180 0 0 {name=l91 lab=gate15}
C {lab_pin.sym} 860 160 0 0 {name=l92 lab=en15_n}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 260 0 0 {name=xsel9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 240 0 0 {name=l93 lab=k0}
C {lab_pin.sym} 740 280 0 0 {name=l94 lab=k3}
C {lab_pin.sym} 860 260 0 0 {name=l95 lab=sel9}
T {k0 and k3 are both high only from edge 7 to edge 9} 740 210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 800 360 0 0 {name=xgate9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 710 340 0 0 {name=l96 lab=CLKB}
C {lab_pin.sym} 710 360 0 0 {name=l97 lab=sel9}
C {lab_pin.sym} 710 380 0 0 {name=l98 lab=RSTB}
C {lab_pin.sym} 890 340 0 0 {name=l99 lab=gate9}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 460 0 0 {name=xen9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 440 0 0 {name=l100 lab=CLKB}
C {lab_pin.sym} 740 480 0 0 {name=l101 lab=gate9}
C {lab_pin.sym} 860 460 0 0 {name=l102 lab=en9_n}
T {clock phases of edges 15 and 9 set the edges of en, the counter window holds it between} 740 500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 800 580 0 0 {name=xen VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 720 540 0 0 {name=l103 lab=k3_n}
C {lab_pin.sym} 720 580 0 0 {name=l104 lab=k0}
C {lab_pin.sym} 720 620 0 0 {name=l105 lab=word}
C {lab_pin.sym} 880 580 0 0 {name=l106 lab=en_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 680 0 0 {name=xwin VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 680 0 0 {name=l107 lab=en_n}
C {lab_pin.sym} 840 680 0 0 {name=l108 lab=window}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1100 460 0 0 {name=xadmit VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1040 440 0 0 {name=l109 lab=window}
C {lab_pin.sym} 1040 480 0 0 {name=l110 lab=en9_n}
C {lab_pin.sym} 1160 460 0 0 {name=l111 lab=admit_n}
C {sg13g2_stdcells/sg13g2_a21oi_2.sym} 1100 160 0 0 {name=xoen VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1020 120 0 0 {name=l112 lab=en15_n}
C {lab_pin.sym} 1020 160 0 0 {name=l113 lab=admit_n}
C {lab_pin.sym} 1020 200 0 0 {name=l115 lab=HOLD}
C {lab_pin.sym} 1180 160 0 0 {name=l114 lab=EN}
T {a21oi_2 drives the detector gating, 20 to 40 fF} 1040 220 0 0 0.2 0.2 {}
T {HOLD pulls EN low in the output gate alone, so CMP, RST and the counters run as in use} 1040 250 0 0 0.2 0.2 {}
T {clk balance} 1440 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 1500 -40 0 0 {name=xbalance_gate VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1410 -60 0 0 {name=l116 lab=CLK}
C {lab_pin.sym} 1410 -40 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1410 -20 0 0 {name=l118 lab=RSTB}
C {lab_pin.sym} 1590 -60 0 0 {name=l119 lab=balance_gate}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 60 0 0 {name=xbalance_en VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1440 40 0 0 {name=l120 lab=CLK}
C {lab_pin.sym} 1440 80 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 1560 60 0 0 {name=l122 lab=balance_en}
T {dummies of gate9 and en9, which moved to clkb, keep the clk load} 1440 100 0 0 0.2 0.2 {}
