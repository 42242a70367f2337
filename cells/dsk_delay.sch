v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=IN}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=D0}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=D1}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=D2}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=D3}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=D4}
C {opin.sym} -400 -280 0 0 {name=p9 lab=CLK}
C {opin.sym} -400 -240 0 0 {name=p10 lab=CLKB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -600 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 -600 0 0 {name=l11 sig_type=std_logic lab=IN}
C {lab_pin.sym} -160 -600 0 0 {name=l12 sig_type=std_logic lab=drive1}
T {one small gate on the shared strobe} -240 -660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -450 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 -450 0 0 {name=l13 sig_type=std_logic lab=D0}
C {lab_pin.sym} -160 -450 0 0 {name=l14 sig_type=std_logic lab=D0B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -370 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 -370 0 0 {name=l15 sig_type=std_logic lab=D1}
C {lab_pin.sym} -160 -370 0 0 {name=l16 sig_type=std_logic lab=D1B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -290 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 -290 0 0 {name=l17 sig_type=std_logic lab=D2}
C {lab_pin.sym} -160 -290 0 0 {name=l18 sig_type=std_logic lab=D2B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -210 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 -210 0 0 {name=l19 sig_type=std_logic lab=D3}
C {lab_pin.sym} -160 -210 0 0 {name=l20 sig_type=std_logic lab=D3B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -130 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 -130 0 0 {name=l21 sig_type=std_logic lab=D4}
C {lab_pin.sym} -160 -130 0 0 {name=l22 sig_type=std_logic lab=D4B}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l24 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 20 -570 0 0 {name=l25 sig_type=std_logic lab=pull1}
C {lab_pin.sym} 20 -600 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l27 sig_type=std_logic lab=pull1}
C {lab_pin.sym} -20 -500 0 0 {name=l28 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 20 -470 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -500 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {strong against the rppd, so the step follows rc} 40 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -550 0 0 {name=R1 w=0.5e-6 l=2.55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -580 0 0 {name=l31 sig_type=std_logic lab=pull1}
C {lab_pin.sym} 150 -520 0 0 {name=l32 sig_type=std_logic lab=load1}
T {sets the unit delay, spreads less than the fets over corners} 170 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -600 0 0 {name=C1 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -630 0 0 {name=l33 sig_type=std_logic lab=load1}
C {lab_pin.sym} 300 -570 0 0 {name=l34 sig_type=std_logic lab=plate1_0}
T {smallest cmim, one unit} 320 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -510 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -540 0 0 {name=l35 sig_type=std_logic lab=plate1_0}
C {lab_pin.sym} 260 -510 0 0 {name=l36 sig_type=std_logic lab=D0}
C {lab_pin.sym} 300 -480 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -510 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {bottom plate switch} 320 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 -600 0 0 {name=C2 model=cap_cmim w=1.14u l=1.14u m=2 spiceprefix=X}
C {lab_pin.sym} 460 -630 0 0 {name=l39 sig_type=std_logic lab=load1}
C {lab_pin.sym} 460 -570 0 0 {name=l40 sig_type=std_logic lab=plate1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -510 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -540 0 0 {name=l41 sig_type=std_logic lab=plate1_1}
C {lab_pin.sym} 420 -510 0 0 {name=l42 sig_type=std_logic lab=D1}
C {lab_pin.sym} 460 -480 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 -510 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 620 -600 0 0 {name=C3 model=cap_cmim w=1.14u l=1.14u m=4 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l45 sig_type=std_logic lab=load1}
C {lab_pin.sym} 620 -570 0 0 {name=l46 sig_type=std_logic lab=plate1_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -510 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -540 0 0 {name=l47 sig_type=std_logic lab=plate1_2}
C {lab_pin.sym} 580 -510 0 0 {name=l48 sig_type=std_logic lab=D2}
C {lab_pin.sym} 620 -480 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -510 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 -600 0 0 {name=C4 model=cap_cmim w=1.14u l=1.14u m=8 spiceprefix=X}
C {lab_pin.sym} 780 -630 0 0 {name=l51 sig_type=std_logic lab=load1}
C {lab_pin.sym} 780 -570 0 0 {name=l52 sig_type=std_logic lab=plate1_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -510 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -540 0 0 {name=l53 sig_type=std_logic lab=plate1_3}
C {lab_pin.sym} 740 -510 0 0 {name=l54 sig_type=std_logic lab=D3}
C {lab_pin.sym} 780 -480 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -510 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 940 -600 0 0 {name=C5 model=cap_cmim w=1.14u l=1.14u m=16 spiceprefix=X}
C {lab_pin.sym} 940 -630 0 0 {name=l57 sig_type=std_logic lab=load1}
C {lab_pin.sym} 940 -570 0 0 {name=l58 sig_type=std_logic lab=plate1_4}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -510 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -540 0 0 {name=l59 sig_type=std_logic lab=plate1_4}
C {lab_pin.sym} 900 -510 0 0 {name=l60 sig_type=std_logic lab=D4}
C {lab_pin.sym} 940 -480 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -510 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 150 -400 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 110 -400 0 0 {name=l63 sig_type=std_logic lab=load1}
C {lab_pin.sym} 190 -400 0 0 {name=l64 sig_type=std_logic lab=relay1}
T {light receiver, so both drivers see the same sharp edge} 110 -460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 -400 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 -400 0 0 {name=l65 sig_type=std_logic lab=relay1}
C {lab_pin.sym} 340 -400 0 0 {name=l66 sig_type=std_logic lab=drive2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l68 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 20 -270 0 0 {name=l69 sig_type=std_logic lab=pull2}
C {lab_pin.sym} 20 -300 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l71 sig_type=std_logic lab=pull2}
C {lab_pin.sym} -20 -200 0 0 {name=l72 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 20 -170 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 150 -250 0 0 {name=R2 w=0.5e-6 l=2.55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -280 0 0 {name=l75 sig_type=std_logic lab=pull2}
C {lab_pin.sym} 150 -220 0 0 {name=l76 sig_type=std_logic lab=load2}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=C6 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l77 sig_type=std_logic lab=load2}
C {lab_pin.sym} 300 -270 0 0 {name=l78 sig_type=std_logic lab=plate2_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -210 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -240 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -210 0 0 {name=l80 sig_type=std_logic lab=D0B}
C {lab_pin.sym} 300 -180 0 0 {name=l81 sig_type=std_logic lab=plate2_0}
C {lab_pin.sym} 300 -210 0 0 {name=l82 sig_type=std_logic lab=VDD}
T {pmos, so an off plate never forward biases} 320 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 -300 0 0 {name=C7 model=cap_cmim w=1.14u l=1.14u m=2 spiceprefix=X}
C {lab_pin.sym} 460 -330 0 0 {name=l83 sig_type=std_logic lab=load2}
C {lab_pin.sym} 460 -270 0 0 {name=l84 sig_type=std_logic lab=plate2_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -210 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -240 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -210 0 0 {name=l86 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 460 -180 0 0 {name=l87 sig_type=std_logic lab=plate2_1}
C {lab_pin.sym} 460 -210 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 620 -300 0 0 {name=C8 model=cap_cmim w=1.14u l=1.14u m=4 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l89 sig_type=std_logic lab=load2}
C {lab_pin.sym} 620 -270 0 0 {name=l90 sig_type=std_logic lab=plate2_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -210 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -240 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -210 0 0 {name=l92 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 620 -180 0 0 {name=l93 sig_type=std_logic lab=plate2_2}
C {lab_pin.sym} 620 -210 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 780 -300 0 0 {name=C9 model=cap_cmim w=1.14u l=1.14u m=8 spiceprefix=X}
C {lab_pin.sym} 780 -330 0 0 {name=l95 sig_type=std_logic lab=load2}
C {lab_pin.sym} 780 -270 0 0 {name=l96 sig_type=std_logic lab=plate2_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -210 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -240 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -210 0 0 {name=l98 sig_type=std_logic lab=D3B}
C {lab_pin.sym} 780 -180 0 0 {name=l99 sig_type=std_logic lab=plate2_3}
C {lab_pin.sym} 780 -210 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 940 -300 0 0 {name=C10 model=cap_cmim w=1.14u l=1.14u m=16 spiceprefix=X}
C {lab_pin.sym} 940 -330 0 0 {name=l101 sig_type=std_logic lab=load2}
C {lab_pin.sym} 940 -270 0 0 {name=l102 sig_type=std_logic lab=plate2_4}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -210 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -240 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -210 0 0 {name=l104 sig_type=std_logic lab=D4B}
C {lab_pin.sym} 940 -180 0 0 {name=l105 sig_type=std_logic lab=plate2_4}
C {lab_pin.sym} 940 -210 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l108 sig_type=std_logic lab=load2}
C {lab_pin.sym} 20 30 0 0 {name=l109 sig_type=std_logic lab=split}
C {lab_pin.sym} 20 0 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l111 sig_type=std_logic lab=split}
C {lab_pin.sym} -20 100 0 0 {name=l112 sig_type=std_logic lab=load2}
C {lab_pin.sym} 20 130 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l116 sig_type=std_logic lab=split}
C {lab_pin.sym} 220 30 0 0 {name=l117 sig_type=std_logic lab=clk_mid}
C {lab_pin.sym} 220 0 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l119 sig_type=std_logic lab=clk_mid}
C {lab_pin.sym} 180 100 0 0 {name=l120 sig_type=std_logic lab=split}
C {lab_pin.sym} 220 130 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M19 l=0.13u w=0.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l123 sig_type=std_logic lab=clkb_mid}
C {lab_pin.sym} 380 0 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l125 sig_type=std_logic lab=split}
C {lab_pin.sym} 420 0 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {always on, matches one inverter delay} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M20 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l127 sig_type=std_logic lab=split}
C {lab_pin.sym} 380 100 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 130 0 0 {name=l129 sig_type=std_logic lab=clkb_mid}
C {lab_pin.sym} 420 100 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M21 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l132 sig_type=std_logic lab=clk_mid}
C {lab_pin.sym} 620 30 0 0 {name=l133 sig_type=std_logic lab=clkb_mid}
C {lab_pin.sym} 620 0 0 0 {name=l134 sig_type=std_logic lab=VDD}
T {weak cross pair pulls the two phases together} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l135 sig_type=std_logic lab=clkb_mid}
C {lab_pin.sym} 580 100 0 0 {name=l136 sig_type=std_logic lab=clk_mid}
C {lab_pin.sym} 620 130 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M23 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l140 sig_type=std_logic lab=clkb_mid}
C {lab_pin.sym} 820 30 0 0 {name=l141 sig_type=std_logic lab=clk_mid}
C {lab_pin.sym} 820 0 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l143 sig_type=std_logic lab=clk_mid}
C {lab_pin.sym} 780 100 0 0 {name=l144 sig_type=std_logic lab=clkb_mid}
C {lab_pin.sym} 820 130 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M25 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l148 sig_type=std_logic lab=clk_mid}
C {lab_pin.sym} 1020 30 0 0 {name=l149 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1020 0 0 0 {name=l150 sig_type=std_logic lab=VDD}
T {sampler and deser clock pins} 1040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l151 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 980 100 0 0 {name=l152 sig_type=std_logic lab=clk_mid}
C {lab_pin.sym} 1020 130 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 100 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M27 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l156 sig_type=std_logic lab=clkb_mid}
C {lab_pin.sym} 1220 30 0 0 {name=l157 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1220 0 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l159 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1180 100 0 0 {name=l160 sig_type=std_logic lab=clkb_mid}
C {lab_pin.sym} 1220 130 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l162 sig_type=std_logic lab=VSS}
