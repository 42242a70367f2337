v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -920 0 0 {name=p3 lab=IN}
C {ipin.sym} -600 -880 0 0 {name=p4 lab=C0}
C {ipin.sym} -600 -840 0 0 {name=p5 lab=C1}
C {ipin.sym} -600 -800 0 0 {name=p6 lab=C2}
C {ipin.sym} -600 -760 0 0 {name=p7 lab=C3}
C {ipin.sym} -600 -720 0 0 {name=p8 lab=C4}
C {ipin.sym} -600 -680 0 0 {name=p9 lab=C5}
C {ipin.sym} -600 -640 0 0 {name=p10 lab=C6}
C {ipin.sym} -600 -600 0 0 {name=p11 lab=C7}
C {opin.sym} -600 -560 0 0 {name=p12 lab=OUT}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -1000 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -440 -1000 0 0 {name=l13 sig_type=std_logic lab=IN}
C {lab_pin.sym} -360 -1000 0 0 {name=l14 sig_type=std_logic lab=chain1}
T {drives like every section buffer} -440 -1060 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -400 -900 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -440 -900 0 0 {name=l15 sig_type=std_logic lab=chain9}
C {lab_pin.sym} -360 -900 0 0 {name=l16 sig_type=std_logic lab=OUT}
T {eight deskew inputs and the wire} -440 -960 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -800 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -440 -800 0 0 {name=l17 sig_type=std_logic lab=C0}
C {lab_pin.sym} -360 -800 0 0 {name=l18 sig_type=std_logic lab=C0B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -720 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -440 -720 0 0 {name=l19 sig_type=std_logic lab=C1}
C {lab_pin.sym} -360 -720 0 0 {name=l20 sig_type=std_logic lab=C1B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -640 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -440 -640 0 0 {name=l21 sig_type=std_logic lab=C2}
C {lab_pin.sym} -360 -640 0 0 {name=l22 sig_type=std_logic lab=C2B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -560 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -440 -560 0 0 {name=l23 sig_type=std_logic lab=C3}
C {lab_pin.sym} -360 -560 0 0 {name=l24 sig_type=std_logic lab=C3B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -480 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -440 -480 0 0 {name=l25 sig_type=std_logic lab=C4}
C {lab_pin.sym} -360 -480 0 0 {name=l26 sig_type=std_logic lab=C4B}
C {sg13g2_stdcells/sg13g2_or3_1.sym} -400 -350 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -460 -390 0 0 {name=l27 sig_type=std_logic lab=C5}
C {lab_pin.sym} -460 -350 0 0 {name=l28 sig_type=std_logic lab=C6}
C {lab_pin.sym} -460 -310 0 0 {name=l29 sig_type=std_logic lab=C7}
C {lab_pin.sym} -340 -350 0 0 {name=l30 sig_type=std_logic lab=therm1}
C {sg13g2_stdcells/sg13g2_or2_1.sym} -400 -220 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -460 -240 0 0 {name=l31 sig_type=std_logic lab=C6}
C {lab_pin.sym} -460 -200 0 0 {name=l32 sig_type=std_logic lab=C7}
C {lab_pin.sym} -340 -220 0 0 {name=l33 sig_type=std_logic lab=therm2}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} -400 -100 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -480 -140 0 0 {name=l34 sig_type=std_logic lab=C5}
C {lab_pin.sym} -480 -100 0 0 {name=l35 sig_type=std_logic lab=C6}
C {lab_pin.sym} -480 -60 0 0 {name=l36 sig_type=std_logic lab=C7}
C {lab_pin.sym} -320 -100 0 0 {name=l37 sig_type=std_logic lab=therm3}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} -400 40 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -480 0 0 0 {name=l38 sig_type=std_logic lab=C5}
C {lab_pin.sym} -480 40 0 0 {name=l39 sig_type=std_logic lab=C6}
C {lab_pin.sym} -480 80 0 0 {name=l40 sig_type=std_logic lab=C7}
C {lab_pin.sym} -320 40 0 0 {name=l41 sig_type=std_logic lab=therm5b}
C {sg13g2_stdcells/sg13g2_and2_1.sym} -400 180 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -460 160 0 0 {name=l42 sig_type=std_logic lab=C6}
C {lab_pin.sym} -460 200 0 0 {name=l43 sig_type=std_logic lab=C7}
C {lab_pin.sym} -340 180 0 0 {name=l44 sig_type=std_logic lab=therm6}
C {sg13g2_stdcells/sg13g2_and3_1.sym} -400 300 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -460 260 0 0 {name=l45 sig_type=std_logic lab=C5}
C {lab_pin.sym} -460 300 0 0 {name=l46 sig_type=std_logic lab=C6}
C {lab_pin.sym} -460 340 0 0 {name=l47 sig_type=std_logic lab=C7}
C {lab_pin.sym} -340 300 0 0 {name=l48 sig_type=std_logic lab=therm7}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -350 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 -350 0 0 {name=l49 sig_type=std_logic lab=therm1}
C {lab_pin.sym} -160 -350 0 0 {name=l50 sig_type=std_logic lab=therm1b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -270 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 -270 0 0 {name=l51 sig_type=std_logic lab=therm2}
C {lab_pin.sym} -160 -270 0 0 {name=l52 sig_type=std_logic lab=therm2b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -190 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 -190 0 0 {name=l53 sig_type=std_logic lab=therm3}
C {lab_pin.sym} -160 -190 0 0 {name=l54 sig_type=std_logic lab=therm3b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -110 0 0 {name=x17 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 -110 0 0 {name=l55 sig_type=std_logic lab=C7}
C {lab_pin.sym} -160 -110 0 0 {name=l56 sig_type=std_logic lab=therm4b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -30 0 0 {name=x18 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 -30 0 0 {name=l57 sig_type=std_logic lab=therm6}
C {lab_pin.sym} -160 -30 0 0 {name=l58 sig_type=std_logic lab=therm6b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 50 0 0 {name=x19 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 50 0 0 {name=l59 sig_type=std_logic lab=therm7}
C {lab_pin.sym} -160 50 0 0 {name=l60 sig_type=std_logic lab=therm7b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 150 0 0 {name=x20 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 150 0 0 {name=l61 sig_type=std_logic lab=therm5b}
C {lab_pin.sym} -160 150 0 0 {name=l62 sig_type=std_logic lab=therm5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 -700 0 0 {name=x21 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 -700 0 0 {name=l63 sig_type=std_logic lab=load1a}
C {lab_pin.sym} 1440 -700 0 0 {name=l64 sig_type=std_logic lab=relay1a}
T {light receiver, so both drivers see the same sharp edge} 1360 -760 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1550 -700 0 0 {name=x22 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1510 -700 0 0 {name=l65 sig_type=std_logic lab=relay1a}
C {lab_pin.sym} 1590 -700 0 0 {name=l66 sig_type=std_logic lab=drive1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1050 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1080 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -1050 0 0 {name=l68 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 20 -1020 0 0 {name=l69 sig_type=std_logic lab=pull1a}
C {lab_pin.sym} 20 -1050 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -950 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -980 0 0 {name=l71 sig_type=std_logic lab=pull1a}
C {lab_pin.sym} -20 -950 0 0 {name=l72 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 20 -920 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -950 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {same driver in every section} 40 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -1000 0 0 {name=R1 w=0.5e-6 l=2.15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -1030 0 0 {name=l75 sig_type=std_logic lab=pull1a}
C {lab_pin.sym} 150 -970 0 0 {name=l76 sig_type=std_logic lab=load1a}
T {shorter than the deskew one, so a unit is 0.75 of its step} 170 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -1050 0 0 {name=C1 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -1080 0 0 {name=l77 sig_type=std_logic lab=load1a}
C {lab_pin.sym} 300 -1020 0 0 {name=l78 sig_type=std_logic lab=plate1a_0}
T {smallest cmim} 320 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -960 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -990 0 0 {name=l79 sig_type=std_logic lab=plate1a_0}
C {lab_pin.sym} 260 -960 0 0 {name=l80 sig_type=std_logic lab=C0}
C {lab_pin.sym} 300 -930 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -960 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 -1050 0 0 {name=C2 model=cap_cmim w=1.14u l=1.14u m=2 spiceprefix=X}
C {lab_pin.sym} 460 -1080 0 0 {name=l83 sig_type=std_logic lab=load1a}
C {lab_pin.sym} 460 -1020 0 0 {name=l84 sig_type=std_logic lab=plate1a_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -960 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -990 0 0 {name=l85 sig_type=std_logic lab=plate1a_1}
C {lab_pin.sym} 420 -960 0 0 {name=l86 sig_type=std_logic lab=C1}
C {lab_pin.sym} 460 -930 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 -960 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 620 -1050 0 0 {name=C3 model=cap_cmim w=1.14u l=1.14u m=4 spiceprefix=X}
C {lab_pin.sym} 620 -1080 0 0 {name=l89 sig_type=std_logic lab=load1a}
C {lab_pin.sym} 620 -1020 0 0 {name=l90 sig_type=std_logic lab=plate1a_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -960 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -990 0 0 {name=l91 sig_type=std_logic lab=plate1a_2}
C {lab_pin.sym} 580 -960 0 0 {name=l92 sig_type=std_logic lab=C2}
C {lab_pin.sym} 620 -930 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -960 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 -1050 0 0 {name=C4 model=cap_cmim w=1.14u l=1.14u m=8 spiceprefix=X}
C {lab_pin.sym} 780 -1080 0 0 {name=l95 sig_type=std_logic lab=load1a}
C {lab_pin.sym} 780 -1020 0 0 {name=l96 sig_type=std_logic lab=plate1a_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -960 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -990 0 0 {name=l97 sig_type=std_logic lab=plate1a_3}
C {lab_pin.sym} 740 -960 0 0 {name=l98 sig_type=std_logic lab=C3}
C {lab_pin.sym} 780 -930 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -960 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 940 -1050 0 0 {name=C5 model=cap_cmim w=1.14u l=1.14u m=16 spiceprefix=X}
C {lab_pin.sym} 940 -1080 0 0 {name=l101 sig_type=std_logic lab=load1a}
C {lab_pin.sym} 940 -1020 0 0 {name=l102 sig_type=std_logic lab=plate1a_4}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -960 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -990 0 0 {name=l103 sig_type=std_logic lab=plate1a_4}
C {lab_pin.sym} 900 -960 0 0 {name=l104 sig_type=std_logic lab=C4}
C {lab_pin.sym} 940 -930 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -960 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 -1050 0 0 {name=C6 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -1080 0 0 {name=l107 sig_type=std_logic lab=load1a}
C {lab_pin.sym} 1100 -1020 0 0 {name=l108 sig_type=std_logic lab=plate1a_5}
T {held off, so every bank holds 32 units} 1120 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -960 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -990 0 0 {name=l109 sig_type=std_logic lab=plate1a_5}
C {lab_pin.sym} 1060 -960 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -930 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -960 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -850 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -880 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -850 0 0 {name=l114 sig_type=std_logic lab=drive1b}
C {lab_pin.sym} 20 -820 0 0 {name=l115 sig_type=std_logic lab=pull1b}
C {lab_pin.sym} 20 -850 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -750 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -780 0 0 {name=l117 sig_type=std_logic lab=pull1b}
C {lab_pin.sym} -20 -750 0 0 {name=l118 sig_type=std_logic lab=drive1b}
C {lab_pin.sym} 20 -720 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -750 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 150 -800 0 0 {name=R2 w=0.5e-6 l=2.15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -830 0 0 {name=l121 sig_type=std_logic lab=pull1b}
C {lab_pin.sym} 150 -770 0 0 {name=l122 sig_type=std_logic lab=load1b}
C {sg13g2_pr/cap_cmim.sym} 300 -850 0 0 {name=C7 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -880 0 0 {name=l123 sig_type=std_logic lab=load1b}
C {lab_pin.sym} 300 -820 0 0 {name=l124 sig_type=std_logic lab=plate1b_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -760 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -790 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -760 0 0 {name=l126 sig_type=std_logic lab=C0B}
C {lab_pin.sym} 300 -730 0 0 {name=l127 sig_type=std_logic lab=plate1b_0}
C {lab_pin.sym} 300 -760 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 460 -850 0 0 {name=C8 model=cap_cmim w=1.14u l=1.14u m=2 spiceprefix=X}
C {lab_pin.sym} 460 -880 0 0 {name=l129 sig_type=std_logic lab=load1b}
C {lab_pin.sym} 460 -820 0 0 {name=l130 sig_type=std_logic lab=plate1b_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -760 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -790 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -760 0 0 {name=l132 sig_type=std_logic lab=C1B}
C {lab_pin.sym} 460 -730 0 0 {name=l133 sig_type=std_logic lab=plate1b_1}
C {lab_pin.sym} 460 -760 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 620 -850 0 0 {name=C9 model=cap_cmim w=1.14u l=1.14u m=4 spiceprefix=X}
C {lab_pin.sym} 620 -880 0 0 {name=l135 sig_type=std_logic lab=load1b}
C {lab_pin.sym} 620 -820 0 0 {name=l136 sig_type=std_logic lab=plate1b_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -760 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -790 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -760 0 0 {name=l138 sig_type=std_logic lab=C2B}
C {lab_pin.sym} 620 -730 0 0 {name=l139 sig_type=std_logic lab=plate1b_2}
C {lab_pin.sym} 620 -760 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 780 -850 0 0 {name=C10 model=cap_cmim w=1.14u l=1.14u m=8 spiceprefix=X}
C {lab_pin.sym} 780 -880 0 0 {name=l141 sig_type=std_logic lab=load1b}
C {lab_pin.sym} 780 -820 0 0 {name=l142 sig_type=std_logic lab=plate1b_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -760 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -790 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -760 0 0 {name=l144 sig_type=std_logic lab=C3B}
C {lab_pin.sym} 780 -730 0 0 {name=l145 sig_type=std_logic lab=plate1b_3}
C {lab_pin.sym} 780 -760 0 0 {name=l146 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 940 -850 0 0 {name=C11 model=cap_cmim w=1.14u l=1.14u m=16 spiceprefix=X}
C {lab_pin.sym} 940 -880 0 0 {name=l147 sig_type=std_logic lab=load1b}
C {lab_pin.sym} 940 -820 0 0 {name=l148 sig_type=std_logic lab=plate1b_4}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -760 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -790 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -760 0 0 {name=l150 sig_type=std_logic lab=C4B}
C {lab_pin.sym} 940 -730 0 0 {name=l151 sig_type=std_logic lab=plate1b_4}
C {lab_pin.sym} 940 -760 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1100 -850 0 0 {name=C12 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -880 0 0 {name=l153 sig_type=std_logic lab=load1b}
C {lab_pin.sym} 1100 -820 0 0 {name=l154 sig_type=std_logic lab=plate1b_5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -760 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -790 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -760 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -730 0 0 {name=l157 sig_type=std_logic lab=plate1b_5}
C {lab_pin.sym} 1100 -760 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 -900 0 0 {name=x23 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 -900 0 0 {name=l159 sig_type=std_logic lab=load1b}
C {lab_pin.sym} 1440 -900 0 0 {name=l160 sig_type=std_logic lab=buffer1}
T {light buffer restores the edge for the next section} 1360 -960 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1550 -900 0 0 {name=x24 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1510 -900 0 0 {name=l161 sig_type=std_logic lab=buffer1}
C {lab_pin.sym} 1590 -900 0 0 {name=l162 sig_type=std_logic lab=chain2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 -280 0 0 {name=x25 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 -280 0 0 {name=l163 sig_type=std_logic lab=load2a}
C {lab_pin.sym} 1440 -280 0 0 {name=l164 sig_type=std_logic lab=relay2a}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1550 -280 0 0 {name=x26 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1510 -280 0 0 {name=l165 sig_type=std_logic lab=relay2a}
C {lab_pin.sym} 1590 -280 0 0 {name=l166 sig_type=std_logic lab=drive2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -630 0 0 {name=M17 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -660 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -630 0 0 {name=l168 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 20 -600 0 0 {name=l169 sig_type=std_logic lab=pull2a}
C {lab_pin.sym} 20 -630 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -530 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -560 0 0 {name=l171 sig_type=std_logic lab=pull2a}
C {lab_pin.sym} -20 -530 0 0 {name=l172 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 20 -500 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -530 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 150 -580 0 0 {name=R3 w=0.5e-6 l=2.15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -610 0 0 {name=l175 sig_type=std_logic lab=pull2a}
C {lab_pin.sym} 150 -550 0 0 {name=l176 sig_type=std_logic lab=load2a}
C {sg13g2_pr/cap_cmim.sym} 300 -630 0 0 {name=C13 model=cap_cmim w=1.14u l=1.14u m=32 spiceprefix=X}
C {lab_pin.sym} 300 -660 0 0 {name=l177 sig_type=std_logic lab=load2a}
C {lab_pin.sym} 300 -600 0 0 {name=l178 sig_type=std_logic lab=plate2a_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -540 0 0 {name=M19 l=0.13u w=0.4u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -570 0 0 {name=l179 sig_type=std_logic lab=plate2a_0}
C {lab_pin.sym} 260 -540 0 0 {name=l180 sig_type=std_logic lab=therm1}
C {lab_pin.sym} 300 -510 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -540 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -430 0 0 {name=M20 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -460 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -430 0 0 {name=l184 sig_type=std_logic lab=drive2b}
C {lab_pin.sym} 20 -400 0 0 {name=l185 sig_type=std_logic lab=pull2b}
C {lab_pin.sym} 20 -430 0 0 {name=l186 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -330 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -360 0 0 {name=l187 sig_type=std_logic lab=pull2b}
C {lab_pin.sym} -20 -330 0 0 {name=l188 sig_type=std_logic lab=drive2b}
C {lab_pin.sym} 20 -300 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -330 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 150 -380 0 0 {name=R4 w=0.5e-6 l=2.15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -410 0 0 {name=l191 sig_type=std_logic lab=pull2b}
C {lab_pin.sym} 150 -350 0 0 {name=l192 sig_type=std_logic lab=load2b}
C {sg13g2_pr/cap_cmim.sym} 300 -430 0 0 {name=C14 model=cap_cmim w=1.14u l=1.14u m=32 spiceprefix=X}
C {lab_pin.sym} 300 -460 0 0 {name=l193 sig_type=std_logic lab=load2b}
C {lab_pin.sym} 300 -400 0 0 {name=l194 sig_type=std_logic lab=plate2b_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -340 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -370 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -340 0 0 {name=l196 sig_type=std_logic lab=therm1b}
C {lab_pin.sym} 300 -310 0 0 {name=l197 sig_type=std_logic lab=plate2b_0}
C {lab_pin.sym} 300 -340 0 0 {name=l198 sig_type=std_logic lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 -480 0 0 {name=x27 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 -480 0 0 {name=l199 sig_type=std_logic lab=load2b}
C {lab_pin.sym} 1440 -480 0 0 {name=l200 sig_type=std_logic lab=buffer2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1550 -480 0 0 {name=x28 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1510 -480 0 0 {name=l201 sig_type=std_logic lab=buffer2}
C {lab_pin.sym} 1590 -480 0 0 {name=l202 sig_type=std_logic lab=chain3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 140 0 0 {name=x29 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 140 0 0 {name=l203 sig_type=std_logic lab=load3a}
C {lab_pin.sym} 1440 140 0 0 {name=l204 sig_type=std_logic lab=relay3a}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1550 140 0 0 {name=x30 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1510 140 0 0 {name=l205 sig_type=std_logic lab=relay3a}
C {lab_pin.sym} 1590 140 0 0 {name=l206 sig_type=std_logic lab=drive3b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -210 0 0 {name=M23 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -240 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -210 0 0 {name=l208 sig_type=std_logic lab=chain3}
C {lab_pin.sym} 20 -180 0 0 {name=l209 sig_type=std_logic lab=pull3a}
C {lab_pin.sym} 20 -210 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -110 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -140 0 0 {name=l211 sig_type=std_logic lab=pull3a}
C {lab_pin.sym} -20 -110 0 0 {name=l212 sig_type=std_logic lab=chain3}
C {lab_pin.sym} 20 -80 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -110 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 150 -160 0 0 {name=R5 w=0.5e-6 l=2.15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -190 0 0 {name=l215 sig_type=std_logic lab=pull3a}
C {lab_pin.sym} 150 -130 0 0 {name=l216 sig_type=std_logic lab=load3a}
C {sg13g2_pr/cap_cmim.sym} 300 -210 0 0 {name=C15 model=cap_cmim w=1.14u l=1.14u m=32 spiceprefix=X}
C {lab_pin.sym} 300 -240 0 0 {name=l217 sig_type=std_logic lab=load3a}
C {lab_pin.sym} 300 -180 0 0 {name=l218 sig_type=std_logic lab=plate3a_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -120 0 0 {name=M25 l=0.13u w=0.4u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -150 0 0 {name=l219 sig_type=std_logic lab=plate3a_0}
C {lab_pin.sym} 260 -120 0 0 {name=l220 sig_type=std_logic lab=therm2}
C {lab_pin.sym} 300 -90 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -120 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -10 0 0 {name=M26 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -40 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -10 0 0 {name=l224 sig_type=std_logic lab=drive3b}
C {lab_pin.sym} 20 20 0 0 {name=l225 sig_type=std_logic lab=pull3b}
C {lab_pin.sym} 20 -10 0 0 {name=l226 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 0 {name=l227 sig_type=std_logic lab=pull3b}
C {lab_pin.sym} -20 90 0 0 {name=l228 sig_type=std_logic lab=drive3b}
C {lab_pin.sym} 20 120 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 150 40 0 0 {name=R6 w=0.5e-6 l=2.15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 10 0 0 {name=l231 sig_type=std_logic lab=pull3b}
C {lab_pin.sym} 150 70 0 0 {name=l232 sig_type=std_logic lab=load3b}
C {sg13g2_pr/cap_cmim.sym} 300 -10 0 0 {name=C16 model=cap_cmim w=1.14u l=1.14u m=32 spiceprefix=X}
C {lab_pin.sym} 300 -40 0 0 {name=l233 sig_type=std_logic lab=load3b}
C {lab_pin.sym} 300 20 0 0 {name=l234 sig_type=std_logic lab=plate3b_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 80 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 50 0 0 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 80 0 0 {name=l236 sig_type=std_logic lab=therm2b}
C {lab_pin.sym} 300 110 0 0 {name=l237 sig_type=std_logic lab=plate3b_0}
C {lab_pin.sym} 300 80 0 0 {name=l238 sig_type=std_logic lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 -60 0 0 {name=x31 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 -60 0 0 {name=l239 sig_type=std_logic lab=load3b}
C {lab_pin.sym} 1440 -60 0 0 {name=l240 sig_type=std_logic lab=buffer3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1550 -60 0 0 {name=x32 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1510 -60 0 0 {name=l241 sig_type=std_logic lab=buffer3}
C {lab_pin.sym} 1590 -60 0 0 {name=l242 sig_type=std_logic lab=chain4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 560 0 0 {name=x33 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 560 0 0 {name=l243 sig_type=std_logic lab=load4a}
C {lab_pin.sym} 1440 560 0 0 {name=l244 sig_type=std_logic lab=relay4a}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1550 560 0 0 {name=x34 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1510 560 0 0 {name=l245 sig_type=std_logic lab=relay4a}
C {lab_pin.sym} 1590 560 0 0 {name=l246 sig_type=std_logic lab=drive4b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 210 0 0 {name=M29 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 0 {name=l247 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 210 0 0 {name=l248 sig_type=std_logic lab=chain4}
C {lab_pin.sym} 20 240 0 0 {name=l249 sig_type=std_logic lab=pull4a}
C {lab_pin.sym} 20 210 0 0 {name=l250 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 310 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=l251 sig_type=std_logic lab=pull4a}
C {lab_pin.sym} -20 310 0 0 {name=l252 sig_type=std_logic lab=chain4}
C {lab_pin.sym} 20 340 0 0 {name=l253 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 310 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 150 260 0 0 {name=R7 w=0.5e-6 l=2.15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 230 0 0 {name=l255 sig_type=std_logic lab=pull4a}
C {lab_pin.sym} 150 290 0 0 {name=l256 sig_type=std_logic lab=load4a}
C {sg13g2_pr/cap_cmim.sym} 300 210 0 0 {name=C17 model=cap_cmim w=1.14u l=1.14u m=32 spiceprefix=X}
C {lab_pin.sym} 300 180 0 0 {name=l257 sig_type=std_logic lab=load4a}
C {lab_pin.sym} 300 240 0 0 {name=l258 sig_type=std_logic lab=plate4a_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 300 0 0 {name=M31 l=0.13u w=0.4u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l259 sig_type=std_logic lab=plate4a_0}
C {lab_pin.sym} 260 300 0 0 {name=l260 sig_type=std_logic lab=therm3}
C {lab_pin.sym} 300 330 0 0 {name=l261 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 300 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 410 0 0 {name=M32 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 380 0 0 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 410 0 0 {name=l264 sig_type=std_logic lab=drive4b}
C {lab_pin.sym} 20 440 0 0 {name=l265 sig_type=std_logic lab=pull4b}
C {lab_pin.sym} 20 410 0 0 {name=l266 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 0 {name=l267 sig_type=std_logic lab=pull4b}
C {lab_pin.sym} -20 510 0 0 {name=l268 sig_type=std_logic lab=drive4b}
C {lab_pin.sym} 20 540 0 0 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 510 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 150 460 0 0 {name=R8 w=0.5e-6 l=2.15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 430 0 0 {name=l271 sig_type=std_logic lab=pull4b}
C {lab_pin.sym} 150 490 0 0 {name=l272 sig_type=std_logic lab=load4b}
C {sg13g2_pr/cap_cmim.sym} 300 410 0 0 {name=C18 model=cap_cmim w=1.14u l=1.14u m=32 spiceprefix=X}
C {lab_pin.sym} 300 380 0 0 {name=l273 sig_type=std_logic lab=load4b}
C {lab_pin.sym} 300 440 0 0 {name=l274 sig_type=std_logic lab=plate4b_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 500 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l275 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 500 0 0 {name=l276 sig_type=std_logic lab=therm3b}
C {lab_pin.sym} 300 530 0 0 {name=l277 sig_type=std_logic lab=plate4b_0}
C {lab_pin.sym} 300 500 0 0 {name=l278 sig_type=std_logic lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 360 0 0 {name=x35 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 360 0 0 {name=l279 sig_type=std_logic lab=load4b}
C {lab_pin.sym} 1440 360 0 0 {name=l280 sig_type=std_logic lab=buffer4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1550 360 0 0 {name=x36 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1510 360 0 0 {name=l281 sig_type=std_logic lab=buffer4}
C {lab_pin.sym} 1590 360 0 0 {name=l282 sig_type=std_logic lab=chain5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 980 0 0 {name=x37 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 980 0 0 {name=l283 sig_type=std_logic lab=load5a}
C {lab_pin.sym} 1440 980 0 0 {name=l284 sig_type=std_logic lab=relay5a}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1550 980 0 0 {name=x38 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1510 980 0 0 {name=l285 sig_type=std_logic lab=relay5a}
C {lab_pin.sym} 1590 980 0 0 {name=l286 sig_type=std_logic lab=drive5b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 630 0 0 {name=M35 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 600 0 0 {name=l287 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 630 0 0 {name=l288 sig_type=std_logic lab=chain5}
C {lab_pin.sym} 20 660 0 0 {name=l289 sig_type=std_logic lab=pull5a}
C {lab_pin.sym} 20 630 0 0 {name=l290 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 730 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 700 0 0 {name=l291 sig_type=std_logic lab=pull5a}
C {lab_pin.sym} -20 730 0 0 {name=l292 sig_type=std_logic lab=chain5}
C {lab_pin.sym} 20 760 0 0 {name=l293 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 730 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 150 680 0 0 {name=R9 w=0.5e-6 l=2.15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 650 0 0 {name=l295 sig_type=std_logic lab=pull5a}
C {lab_pin.sym} 150 710 0 0 {name=l296 sig_type=std_logic lab=load5a}
C {sg13g2_pr/cap_cmim.sym} 300 630 0 0 {name=C19 model=cap_cmim w=1.14u l=1.14u m=32 spiceprefix=X}
C {lab_pin.sym} 300 600 0 0 {name=l297 sig_type=std_logic lab=load5a}
C {lab_pin.sym} 300 660 0 0 {name=l298 sig_type=std_logic lab=plate5a_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 720 0 0 {name=M37 l=0.13u w=0.4u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 690 0 0 {name=l299 sig_type=std_logic lab=plate5a_0}
C {lab_pin.sym} 260 720 0 0 {name=l300 sig_type=std_logic lab=C7}
C {lab_pin.sym} 300 750 0 0 {name=l301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 720 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 830 0 0 {name=M38 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 800 0 0 {name=l303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 830 0 0 {name=l304 sig_type=std_logic lab=drive5b}
C {lab_pin.sym} 20 860 0 0 {name=l305 sig_type=std_logic lab=pull5b}
C {lab_pin.sym} 20 830 0 0 {name=l306 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 930 0 0 {name=M39 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 900 0 0 {name=l307 sig_type=std_logic lab=pull5b}
C {lab_pin.sym} -20 930 0 0 {name=l308 sig_type=std_logic lab=drive5b}
C {lab_pin.sym} 20 960 0 0 {name=l309 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 930 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 150 880 0 0 {name=R10 w=0.5e-6 l=2.15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 850 0 0 {name=l311 sig_type=std_logic lab=pull5b}
C {lab_pin.sym} 150 910 0 0 {name=l312 sig_type=std_logic lab=load5b}
C {sg13g2_pr/cap_cmim.sym} 300 830 0 0 {name=C20 model=cap_cmim w=1.14u l=1.14u m=32 spiceprefix=X}
C {lab_pin.sym} 300 800 0 0 {name=l313 sig_type=std_logic lab=load5b}
C {lab_pin.sym} 300 860 0 0 {name=l314 sig_type=std_logic lab=plate5b_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 920 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 890 0 0 {name=l315 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 920 0 0 {name=l316 sig_type=std_logic lab=therm4b}
C {lab_pin.sym} 300 950 0 0 {name=l317 sig_type=std_logic lab=plate5b_0}
C {lab_pin.sym} 300 920 0 0 {name=l318 sig_type=std_logic lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 780 0 0 {name=x39 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 780 0 0 {name=l319 sig_type=std_logic lab=load5b}
C {lab_pin.sym} 1440 780 0 0 {name=l320 sig_type=std_logic lab=buffer5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1550 780 0 0 {name=x40 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1510 780 0 0 {name=l321 sig_type=std_logic lab=buffer5}
C {lab_pin.sym} 1590 780 0 0 {name=l322 sig_type=std_logic lab=chain6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 1400 0 0 {name=x41 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 1400 0 0 {name=l323 sig_type=std_logic lab=load6a}
C {lab_pin.sym} 1440 1400 0 0 {name=l324 sig_type=std_logic lab=relay6a}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1550 1400 0 0 {name=x42 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1510 1400 0 0 {name=l325 sig_type=std_logic lab=relay6a}
C {lab_pin.sym} 1590 1400 0 0 {name=l326 sig_type=std_logic lab=drive6b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=M41 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=l327 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1050 0 0 {name=l328 sig_type=std_logic lab=chain6}
C {lab_pin.sym} 20 1080 0 0 {name=l329 sig_type=std_logic lab=pull6a}
C {lab_pin.sym} 20 1050 0 0 {name=l330 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1150 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 0 {name=l331 sig_type=std_logic lab=pull6a}
C {lab_pin.sym} -20 1150 0 0 {name=l332 sig_type=std_logic lab=chain6}
C {lab_pin.sym} 20 1180 0 0 {name=l333 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1150 0 0 {name=l334 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 150 1100 0 0 {name=R11 w=0.5e-6 l=2.15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 1070 0 0 {name=l335 sig_type=std_logic lab=pull6a}
C {lab_pin.sym} 150 1130 0 0 {name=l336 sig_type=std_logic lab=load6a}
C {sg13g2_pr/cap_cmim.sym} 300 1050 0 0 {name=C21 model=cap_cmim w=1.14u l=1.14u m=32 spiceprefix=X}
C {lab_pin.sym} 300 1020 0 0 {name=l337 sig_type=std_logic lab=load6a}
C {lab_pin.sym} 300 1080 0 0 {name=l338 sig_type=std_logic lab=plate6a_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1140 0 0 {name=M43 l=0.13u w=0.4u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1110 0 0 {name=l339 sig_type=std_logic lab=plate6a_0}
C {lab_pin.sym} 260 1140 0 0 {name=l340 sig_type=std_logic lab=therm5}
C {lab_pin.sym} 300 1170 0 0 {name=l341 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 1140 0 0 {name=l342 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=M44 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l343 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1250 0 0 {name=l344 sig_type=std_logic lab=drive6b}
C {lab_pin.sym} 20 1280 0 0 {name=l345 sig_type=std_logic lab=pull6b}
C {lab_pin.sym} 20 1250 0 0 {name=l346 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1320 0 0 {name=l347 sig_type=std_logic lab=pull6b}
C {lab_pin.sym} -20 1350 0 0 {name=l348 sig_type=std_logic lab=drive6b}
C {lab_pin.sym} 20 1380 0 0 {name=l349 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1350 0 0 {name=l350 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 150 1300 0 0 {name=R12 w=0.5e-6 l=2.15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 1270 0 0 {name=l351 sig_type=std_logic lab=pull6b}
C {lab_pin.sym} 150 1330 0 0 {name=l352 sig_type=std_logic lab=load6b}
C {sg13g2_pr/cap_cmim.sym} 300 1250 0 0 {name=C22 model=cap_cmim w=1.14u l=1.14u m=32 spiceprefix=X}
C {lab_pin.sym} 300 1220 0 0 {name=l353 sig_type=std_logic lab=load6b}
C {lab_pin.sym} 300 1280 0 0 {name=l354 sig_type=std_logic lab=plate6b_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1340 0 0 {name=M46 l=0.13u w=0.6u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1310 0 0 {name=l355 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 1340 0 0 {name=l356 sig_type=std_logic lab=therm5b}
C {lab_pin.sym} 300 1370 0 0 {name=l357 sig_type=std_logic lab=plate6b_0}
C {lab_pin.sym} 300 1340 0 0 {name=l358 sig_type=std_logic lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 1200 0 0 {name=x43 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 1200 0 0 {name=l359 sig_type=std_logic lab=load6b}
C {lab_pin.sym} 1440 1200 0 0 {name=l360 sig_type=std_logic lab=buffer6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1550 1200 0 0 {name=x44 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1510 1200 0 0 {name=l361 sig_type=std_logic lab=buffer6}
C {lab_pin.sym} 1590 1200 0 0 {name=l362 sig_type=std_logic lab=chain7}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 1820 0 0 {name=x45 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 1820 0 0 {name=l363 sig_type=std_logic lab=load7a}
C {lab_pin.sym} 1440 1820 0 0 {name=l364 sig_type=std_logic lab=relay7a}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1550 1820 0 0 {name=x46 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1510 1820 0 0 {name=l365 sig_type=std_logic lab=relay7a}
C {lab_pin.sym} 1590 1820 0 0 {name=l366 sig_type=std_logic lab=drive7b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1470 0 0 {name=M47 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1440 0 0 {name=l367 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1470 0 0 {name=l368 sig_type=std_logic lab=chain7}
C {lab_pin.sym} 20 1500 0 0 {name=l369 sig_type=std_logic lab=pull7a}
C {lab_pin.sym} 20 1470 0 0 {name=l370 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1570 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1540 0 0 {name=l371 sig_type=std_logic lab=pull7a}
C {lab_pin.sym} -20 1570 0 0 {name=l372 sig_type=std_logic lab=chain7}
C {lab_pin.sym} 20 1600 0 0 {name=l373 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1570 0 0 {name=l374 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 150 1520 0 0 {name=R13 w=0.5e-6 l=2.15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 1490 0 0 {name=l375 sig_type=std_logic lab=pull7a}
C {lab_pin.sym} 150 1550 0 0 {name=l376 sig_type=std_logic lab=load7a}
C {sg13g2_pr/cap_cmim.sym} 300 1470 0 0 {name=C23 model=cap_cmim w=1.14u l=1.14u m=32 spiceprefix=X}
C {lab_pin.sym} 300 1440 0 0 {name=l377 sig_type=std_logic lab=load7a}
C {lab_pin.sym} 300 1500 0 0 {name=l378 sig_type=std_logic lab=plate7a_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1560 0 0 {name=M49 l=0.13u w=0.4u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1530 0 0 {name=l379 sig_type=std_logic lab=plate7a_0}
C {lab_pin.sym} 260 1560 0 0 {name=l380 sig_type=std_logic lab=therm6}
C {lab_pin.sym} 300 1590 0 0 {name=l381 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 1560 0 0 {name=l382 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1670 0 0 {name=M50 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1640 0 0 {name=l383 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1670 0 0 {name=l384 sig_type=std_logic lab=drive7b}
C {lab_pin.sym} 20 1700 0 0 {name=l385 sig_type=std_logic lab=pull7b}
C {lab_pin.sym} 20 1670 0 0 {name=l386 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1770 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1740 0 0 {name=l387 sig_type=std_logic lab=pull7b}
C {lab_pin.sym} -20 1770 0 0 {name=l388 sig_type=std_logic lab=drive7b}
C {lab_pin.sym} 20 1800 0 0 {name=l389 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1770 0 0 {name=l390 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 150 1720 0 0 {name=R14 w=0.5e-6 l=2.15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 1690 0 0 {name=l391 sig_type=std_logic lab=pull7b}
C {lab_pin.sym} 150 1750 0 0 {name=l392 sig_type=std_logic lab=load7b}
C {sg13g2_pr/cap_cmim.sym} 300 1670 0 0 {name=C24 model=cap_cmim w=1.14u l=1.14u m=32 spiceprefix=X}
C {lab_pin.sym} 300 1640 0 0 {name=l393 sig_type=std_logic lab=load7b}
C {lab_pin.sym} 300 1700 0 0 {name=l394 sig_type=std_logic lab=plate7b_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1760 0 0 {name=M52 l=0.13u w=0.6u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1730 0 0 {name=l395 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 1760 0 0 {name=l396 sig_type=std_logic lab=therm6b}
C {lab_pin.sym} 300 1790 0 0 {name=l397 sig_type=std_logic lab=plate7b_0}
C {lab_pin.sym} 300 1760 0 0 {name=l398 sig_type=std_logic lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 1620 0 0 {name=x47 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 1620 0 0 {name=l399 sig_type=std_logic lab=load7b}
C {lab_pin.sym} 1440 1620 0 0 {name=l400 sig_type=std_logic lab=buffer7}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1550 1620 0 0 {name=x48 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1510 1620 0 0 {name=l401 sig_type=std_logic lab=buffer7}
C {lab_pin.sym} 1590 1620 0 0 {name=l402 sig_type=std_logic lab=chain8}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 2240 0 0 {name=x49 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 2240 0 0 {name=l403 sig_type=std_logic lab=load8a}
C {lab_pin.sym} 1440 2240 0 0 {name=l404 sig_type=std_logic lab=relay8a}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1550 2240 0 0 {name=x50 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1510 2240 0 0 {name=l405 sig_type=std_logic lab=relay8a}
C {lab_pin.sym} 1590 2240 0 0 {name=l406 sig_type=std_logic lab=drive8b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1890 0 0 {name=M53 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1860 0 0 {name=l407 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1890 0 0 {name=l408 sig_type=std_logic lab=chain8}
C {lab_pin.sym} 20 1920 0 0 {name=l409 sig_type=std_logic lab=pull8a}
C {lab_pin.sym} 20 1890 0 0 {name=l410 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1990 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1960 0 0 {name=l411 sig_type=std_logic lab=pull8a}
C {lab_pin.sym} -20 1990 0 0 {name=l412 sig_type=std_logic lab=chain8}
C {lab_pin.sym} 20 2020 0 0 {name=l413 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1990 0 0 {name=l414 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 150 1940 0 0 {name=R15 w=0.5e-6 l=2.15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 1910 0 0 {name=l415 sig_type=std_logic lab=pull8a}
C {lab_pin.sym} 150 1970 0 0 {name=l416 sig_type=std_logic lab=load8a}
C {sg13g2_pr/cap_cmim.sym} 300 1890 0 0 {name=C25 model=cap_cmim w=1.14u l=1.14u m=32 spiceprefix=X}
C {lab_pin.sym} 300 1860 0 0 {name=l417 sig_type=std_logic lab=load8a}
C {lab_pin.sym} 300 1920 0 0 {name=l418 sig_type=std_logic lab=plate8a_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1980 0 0 {name=M55 l=0.13u w=0.4u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1950 0 0 {name=l419 sig_type=std_logic lab=plate8a_0}
C {lab_pin.sym} 260 1980 0 0 {name=l420 sig_type=std_logic lab=therm7}
C {lab_pin.sym} 300 2010 0 0 {name=l421 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 1980 0 0 {name=l422 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2090 0 0 {name=M56 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2060 0 0 {name=l423 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2090 0 0 {name=l424 sig_type=std_logic lab=drive8b}
C {lab_pin.sym} 20 2120 0 0 {name=l425 sig_type=std_logic lab=pull8b}
C {lab_pin.sym} 20 2090 0 0 {name=l426 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2190 0 0 {name=M57 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2160 0 0 {name=l427 sig_type=std_logic lab=pull8b}
C {lab_pin.sym} -20 2190 0 0 {name=l428 sig_type=std_logic lab=drive8b}
C {lab_pin.sym} 20 2220 0 0 {name=l429 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2190 0 0 {name=l430 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 150 2140 0 0 {name=R16 w=0.5e-6 l=2.15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 2110 0 0 {name=l431 sig_type=std_logic lab=pull8b}
C {lab_pin.sym} 150 2170 0 0 {name=l432 sig_type=std_logic lab=load8b}
C {sg13g2_pr/cap_cmim.sym} 300 2090 0 0 {name=C26 model=cap_cmim w=1.14u l=1.14u m=32 spiceprefix=X}
C {lab_pin.sym} 300 2060 0 0 {name=l433 sig_type=std_logic lab=load8b}
C {lab_pin.sym} 300 2120 0 0 {name=l434 sig_type=std_logic lab=plate8b_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 2180 0 0 {name=M58 l=0.13u w=0.6u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 2150 0 0 {name=l435 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 2180 0 0 {name=l436 sig_type=std_logic lab=therm7b}
C {lab_pin.sym} 300 2210 0 0 {name=l437 sig_type=std_logic lab=plate8b_0}
C {lab_pin.sym} 300 2180 0 0 {name=l438 sig_type=std_logic lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 2040 0 0 {name=x51 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 2040 0 0 {name=l439 sig_type=std_logic lab=load8b}
C {lab_pin.sym} 1440 2040 0 0 {name=l440 sig_type=std_logic lab=buffer8}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1550 2040 0 0 {name=x52 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1510 2040 0 0 {name=l441 sig_type=std_logic lab=buffer8}
C {lab_pin.sym} 1590 2040 0 0 {name=l442 sig_type=std_logic lab=chain9}
