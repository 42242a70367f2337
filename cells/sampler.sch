v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p90 lab=VDD}
C {iopin.sym} -600 -760 0 0 {name=p91 lab=VSS}
C {ipin.sym} -600 -720 0 0 {name=p92 lab=INP}
C {ipin.sym} -600 -680 0 0 {name=p93 lab=INN}
C {ipin.sym} -600 -640 0 0 {name=p94 lab=CLK}
C {ipin.sym} -600 -600 0 0 {name=p95 lab=CAL}
C {ipin.sym} -600 -590 0 0 {name=p104 lab=TQ}
C {ipin.sym} -600 -580 0 0 {name=p103 lab=TH}
C {ipin.sym} -600 -560 0 0 {name=p96 lab=T0}
C {ipin.sym} -600 -520 0 0 {name=p97 lab=T1}
C {ipin.sym} -600 -480 0 0 {name=p98 lab=T2}
C {ipin.sym} -600 -440 0 0 {name=p99 lab=T3}
C {ipin.sym} -600 -400 0 0 {name=p100 lab=T4}
C {opin.sym} -600 -360 0 0 {name=p101 lab=Q}
C {opin.sym} -600 -320 0 0 {name=p102 lab=QB}
T {calibration mux} 0 -860 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -800 0 0 {name=xcal VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -800 0 0 {name=l1 lab=CAL}
C {lab_pin.sym} 40 -800 0 0 {name=l2 lab=CALB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -650 0 0 {name=MPASSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -680 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 -620 0 0 {name=l4 lab=PLUS}
C {lab_pin.sym} -20 -650 0 0 {name=l5 lab=CALB}
C {lab_pin.sym} 20 -650 0 0 {name=l6 lab=VSS}
T {2u: at ss, 1.14 V, 0 C each device has only VDD/2 of drive (1.5u left 8 mV of the previous input on PLUS a period later); 3u loaded DQ with 32 fF a sampler} 50 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -650 0 0 {name=MPASSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -680 0 0 {name=l7 lab=PLUS}
C {lab_pin.sym} 270 -620 0 0 {name=l8 lab=INP}
C {lab_pin.sym} 230 -650 0 0 {name=l9 lab=CAL}
C {lab_pin.sym} 270 -650 0 0 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -650 0 0 {name=MCALN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -680 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 520 -620 0 0 {name=l12 lab=PLUS}
C {lab_pin.sym} 480 -650 0 0 {name=l13 lab=CAL}
C {lab_pin.sym} 520 -650 0 0 {name=l14 lab=VSS}
T {same size as the pass gate, so cal sees the same source impedance} 550 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -650 0 0 {name=MCALP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -680 0 0 {name=l15 lab=PLUS}
C {lab_pin.sym} 770 -620 0 0 {name=l16 lab=INN}
C {lab_pin.sym} 730 -650 0 0 {name=l17 lab=CALB}
C {lab_pin.sym} 770 -650 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MREFN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l19 lab=INN}
C {lab_pin.sym} 20 -470 0 0 {name=l20 lab=MINUS}
C {lab_pin.sym} -20 -500 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 20 -500 0 0 {name=l22 lab=VSS}
T {copy of the pass gate on the minus side} 50 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -500 0 0 {name=MREFP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -530 0 0 {name=l23 lab=MINUS}
C {lab_pin.sym} 270 -470 0 0 {name=l24 lab=INN}
C {lab_pin.sym} 230 -500 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 270 -500 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -500 0 0 {name=MDUMN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -530 0 0 {name=l27 lab=INN}
C {lab_pin.sym} 520 -470 0 0 {name=l28 lab=MINUS}
C {lab_pin.sym} 480 -500 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 520 -500 0 0 {name=l30 lab=VSS}
T {off copy of the cal gate, balances the two input nodes} 550 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -500 0 0 {name=MDUMP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -530 0 0 {name=l31 lab=MINUS}
C {lab_pin.sym} 770 -470 0 0 {name=l32 lab=INN}
C {lab_pin.sym} 730 -500 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 770 -500 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -650 0 0 {name=MNEUTP l=0.15u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -680 0 0 {name=l35 lab=CLK}
C {lab_pin.sym} 1120 -620 0 0 {name=l36 lab=CLK}
C {lab_pin.sym} 1080 -650 0 0 {name=l37 lab=PLUS}
C {lab_pin.sym} 1120 -650 0 0 {name=l38 lab=VSS}
T {3u, channel charge leaving at the clock rise cancels the input pair kick} 1150 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -650 0 0 {name=MNEUTN l=0.15u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -680 0 0 {name=l39 lab=CLK}
C {lab_pin.sym} 1370 -620 0 0 {name=l40 lab=CLK}
C {lab_pin.sym} 1330 -650 0 0 {name=l41 lab=MINUS}
C {lab_pin.sym} 1370 -650 0 0 {name=l42 lab=VSS}
T {strongarm} 0 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTAIL l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l43 lab=TAIL}
C {lab_pin.sym} 20 30 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l45 lab=CLK}
C {lab_pin.sym} 20 0 0 0 {name=l46 lab=VSS}
T {8u keeps the tail under 30 mV in evaluation} 50 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MINP l=0.15u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l47 lab=DPLUS}
C {lab_pin.sym} 20 -120 0 0 {name=l48 lab=TAIL}
C {lab_pin.sym} -20 -150 0 0 {name=l49 lab=PLUS}
C {lab_pin.sym} 20 -150 0 0 {name=l50 lab=VSS}
T {8u x 0.15u for about 5 mV pair offset sigma within the pin load} 50 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -150 0 0 {name=MINN l=0.15u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -180 0 0 {name=l51 lab=DMINUS}
C {lab_pin.sym} 270 -120 0 0 {name=l52 lab=TAIL}
C {lab_pin.sym} 230 -150 0 0 {name=l53 lab=MINUS}
C {lab_pin.sym} 270 -150 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MLATN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l55 lab=OUTN}
C {lab_pin.sym} 20 -270 0 0 {name=l56 lab=DPLUS}
C {lab_pin.sym} -20 -300 0 0 {name=l57 lab=OUTP}
C {lab_pin.sym} 20 -300 0 0 {name=l58 lab=VSS}
T {2u sets regeneration against the output load} 50 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -300 0 0 {name=MLATP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -330 0 0 {name=l59 lab=OUTP}
C {lab_pin.sym} 270 -270 0 0 {name=l60 lab=DMINUS}
C {lab_pin.sym} 230 -300 0 0 {name=l61 lab=OUTN}
C {lab_pin.sym} 270 -300 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MLOADN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 520 -270 0 0 {name=l64 lab=OUTN}
C {lab_pin.sym} 480 -300 0 0 {name=l65 lab=OUTP}
C {lab_pin.sym} 520 -300 0 0 {name=l66 lab=VDD}
T {2u restores the losing output} 550 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -300 0 0 {name=MLOADP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -330 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 770 -270 0 0 {name=l68 lab=OUTP}
C {lab_pin.sym} 730 -300 0 0 {name=l69 lab=OUTN}
C {lab_pin.sym} 770 -300 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=MPREN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 520 -120 0 0 {name=l72 lab=OUTN}
C {lab_pin.sym} 480 -150 0 0 {name=l73 lab=CLK}
C {lab_pin.sym} 520 -150 0 0 {name=l74 lab=VDD}
T {0.5u recharges the outputs well inside the low phase} 550 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -150 0 0 {name=MPREP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -180 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 770 -120 0 0 {name=l76 lab=OUTP}
C {lab_pin.sym} 730 -150 0 0 {name=l77 lab=CLK}
C {lab_pin.sym} 770 -150 0 0 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPRESN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 520 30 0 0 {name=l80 lab=DPLUS}
C {lab_pin.sym} 480 0 0 0 {name=l81 lab=CLK}
C {lab_pin.sym} 520 0 0 0 {name=l82 lab=VDD}
T {1u for full precharge, else the last decision leaks into the next} 550 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MPRESP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 770 30 0 0 {name=l84 lab=DMINUS}
C {lab_pin.sym} 730 0 0 0 {name=l85 lab=CLK}
C {lab_pin.sym} 770 0 0 0 {name=l86 lab=VDD}
T {trim} 0 140 0 0 0.3 0.3 {}
T {a set bit moves its units from plus to minus, so the threshold rises with code} 0 170 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 360 0 0 {name=xtrim0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 360 0 0 {name=l87 lab=T0}
C {lab_pin.sym} 40 360 0 0 {name=l88 lab=T0B}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 360 0 0 {name=MUNITP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 330 0 0 {name=l1001 lab=DPLUS}
C {lab_pin.sym} 270 390 0 0 {name=l1002 lab=MUNITP0_A}
C {lab_pin.sym} 230 360 0 0 {name=l1003 lab=VBT}
C {lab_pin.sym} 270 360 0 0 {name=l1004 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 360 0 0 {name=MUNITP0S1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 330 0 0 {name=l1005 lab=MUNITP0_A}
C {lab_pin.sym} 2520 390 0 0 {name=l1006 lab=MUNITP0_B}
C {lab_pin.sym} 2480 360 0 0 {name=l1007 lab=VBT}
C {lab_pin.sym} 2520 360 0 0 {name=l1008 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 360 0 0 {name=MUNITP0S2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 330 0 0 {name=l1009 lab=MUNITP0_B}
C {lab_pin.sym} 2770 390 0 0 {name=l1010 lab=SRCP0}
C {lab_pin.sym} 2730 360 0 0 {name=l1011 lab=VBT}
C {lab_pin.sym} 2770 360 0 0 {name=l1012 lab=VSS}
T {unit: three 0.15u x 0.13u in series with their gates on VBT, steered to plus or minus} 300 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 360 0 0 {name=MSWP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 330 0 0 {name=l93 lab=SRCP0}
C {lab_pin.sym} 520 390 0 0 {name=l94 lab=TAIL}
C {lab_pin.sym} 480 360 0 0 {name=l95 lab=T0B}
C {lab_pin.sym} 520 360 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 360 0 0 {name=MUNITN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 330 0 0 {name=l1013 lab=DMINUS}
C {lab_pin.sym} 770 390 0 0 {name=l1014 lab=MUNITN0_A}
C {lab_pin.sym} 730 360 0 0 {name=l1015 lab=VBT}
C {lab_pin.sym} 770 360 0 0 {name=l1016 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 360 0 0 {name=MUNITN0S1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 330 0 0 {name=l1017 lab=MUNITN0_A}
C {lab_pin.sym} 3520 390 0 0 {name=l1018 lab=MUNITN0_B}
C {lab_pin.sym} 3480 360 0 0 {name=l1019 lab=VBT}
C {lab_pin.sym} 3520 360 0 0 {name=l1020 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 360 0 0 {name=MUNITN0S2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 330 0 0 {name=l1021 lab=MUNITN0_B}
C {lab_pin.sym} 3770 390 0 0 {name=l1022 lab=SRCN0}
C {lab_pin.sym} 3730 360 0 0 {name=l1023 lab=VBT}
C {lab_pin.sym} 3770 360 0 0 {name=l1024 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=MSWN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l101 lab=SRCN0}
C {lab_pin.sym} 1020 390 0 0 {name=l102 lab=TAIL}
C {lab_pin.sym} 980 360 0 0 {name=l103 lab=T0}
C {lab_pin.sym} 1020 360 0 0 {name=l104 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 520 0 0 {name=xtrim1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 520 0 0 {name=l105 lab=T1}
C {lab_pin.sym} 40 520 0 0 {name=l106 lab=T1B}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 520 0 0 {name=MUNITP1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 490 0 0 {name=l1025 lab=DPLUS}
C {lab_pin.sym} 270 550 0 0 {name=l1026 lab=MUNITP1_A}
C {lab_pin.sym} 230 520 0 0 {name=l1027 lab=VBT}
C {lab_pin.sym} 270 520 0 0 {name=l1028 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 520 0 0 {name=MUNITP1S1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 490 0 0 {name=l1029 lab=MUNITP1_A}
C {lab_pin.sym} 2520 550 0 0 {name=l1030 lab=MUNITP1_B}
C {lab_pin.sym} 2480 520 0 0 {name=l1031 lab=VBT}
C {lab_pin.sym} 2520 520 0 0 {name=l1032 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 520 0 0 {name=MUNITP1S2 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 490 0 0 {name=l1033 lab=MUNITP1_B}
C {lab_pin.sym} 2770 550 0 0 {name=l1034 lab=SRCP1}
C {lab_pin.sym} 2730 520 0 0 {name=l1035 lab=VBT}
C {lab_pin.sym} 2770 520 0 0 {name=l1036 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 520 0 0 {name=MSWP1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 490 0 0 {name=l111 lab=SRCP1}
C {lab_pin.sym} 520 550 0 0 {name=l112 lab=TAIL}
C {lab_pin.sym} 480 520 0 0 {name=l113 lab=T1B}
C {lab_pin.sym} 520 520 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 520 0 0 {name=MUNITN1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 490 0 0 {name=l1037 lab=DMINUS}
C {lab_pin.sym} 770 550 0 0 {name=l1038 lab=MUNITN1_A}
C {lab_pin.sym} 730 520 0 0 {name=l1039 lab=VBT}
C {lab_pin.sym} 770 520 0 0 {name=l1040 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 520 0 0 {name=MUNITN1S1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 490 0 0 {name=l1041 lab=MUNITN1_A}
C {lab_pin.sym} 3520 550 0 0 {name=l1042 lab=MUNITN1_B}
C {lab_pin.sym} 3480 520 0 0 {name=l1043 lab=VBT}
C {lab_pin.sym} 3520 520 0 0 {name=l1044 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 520 0 0 {name=MUNITN1S2 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 490 0 0 {name=l1045 lab=MUNITN1_B}
C {lab_pin.sym} 3770 550 0 0 {name=l1046 lab=SRCN1}
C {lab_pin.sym} 3730 520 0 0 {name=l1047 lab=VBT}
C {lab_pin.sym} 3770 520 0 0 {name=l1048 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=MSWN1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 490 0 0 {name=l119 lab=SRCN1}
C {lab_pin.sym} 1020 550 0 0 {name=l120 lab=TAIL}
C {lab_pin.sym} 980 520 0 0 {name=l121 lab=T1}
C {lab_pin.sym} 1020 520 0 0 {name=l122 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 680 0 0 {name=xtrim2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 680 0 0 {name=l123 lab=T2}
C {lab_pin.sym} 40 680 0 0 {name=l124 lab=T2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 680 0 0 {name=MUNITP2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 650 0 0 {name=l1049 lab=DPLUS}
C {lab_pin.sym} 270 710 0 0 {name=l1050 lab=MUNITP2_A}
C {lab_pin.sym} 230 680 0 0 {name=l1051 lab=VBT}
C {lab_pin.sym} 270 680 0 0 {name=l1052 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 680 0 0 {name=MUNITP2S1 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 650 0 0 {name=l1053 lab=MUNITP2_A}
C {lab_pin.sym} 2520 710 0 0 {name=l1054 lab=MUNITP2_B}
C {lab_pin.sym} 2480 680 0 0 {name=l1055 lab=VBT}
C {lab_pin.sym} 2520 680 0 0 {name=l1056 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 680 0 0 {name=MUNITP2S2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 650 0 0 {name=l1057 lab=MUNITP2_B}
C {lab_pin.sym} 2770 710 0 0 {name=l1058 lab=SRCP2}
C {lab_pin.sym} 2730 680 0 0 {name=l1059 lab=VBT}
C {lab_pin.sym} 2770 680 0 0 {name=l1060 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 680 0 0 {name=MSWP2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 650 0 0 {name=l129 lab=SRCP2}
C {lab_pin.sym} 520 710 0 0 {name=l130 lab=TAIL}
C {lab_pin.sym} 480 680 0 0 {name=l131 lab=T2B}
C {lab_pin.sym} 520 680 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 680 0 0 {name=MUNITN2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 650 0 0 {name=l1061 lab=DMINUS}
C {lab_pin.sym} 770 710 0 0 {name=l1062 lab=MUNITN2_A}
C {lab_pin.sym} 730 680 0 0 {name=l1063 lab=VBT}
C {lab_pin.sym} 770 680 0 0 {name=l1064 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 680 0 0 {name=MUNITN2S1 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 650 0 0 {name=l1065 lab=MUNITN2_A}
C {lab_pin.sym} 3520 710 0 0 {name=l1066 lab=MUNITN2_B}
C {lab_pin.sym} 3480 680 0 0 {name=l1067 lab=VBT}
C {lab_pin.sym} 3520 680 0 0 {name=l1068 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 680 0 0 {name=MUNITN2S2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 650 0 0 {name=l1069 lab=MUNITN2_B}
C {lab_pin.sym} 3770 710 0 0 {name=l1070 lab=SRCN2}
C {lab_pin.sym} 3730 680 0 0 {name=l1071 lab=VBT}
C {lab_pin.sym} 3770 680 0 0 {name=l1072 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 680 0 0 {name=MSWN2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 650 0 0 {name=l137 lab=SRCN2}
C {lab_pin.sym} 1020 710 0 0 {name=l138 lab=TAIL}
C {lab_pin.sym} 980 680 0 0 {name=l139 lab=T2}
C {lab_pin.sym} 1020 680 0 0 {name=l140 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 840 0 0 {name=xtrim3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 840 0 0 {name=l141 lab=T3}
C {lab_pin.sym} 40 840 0 0 {name=l142 lab=T3B}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 840 0 0 {name=MUNITP3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 810 0 0 {name=l1073 lab=DPLUS}
C {lab_pin.sym} 270 870 0 0 {name=l1074 lab=MUNITP3_A}
C {lab_pin.sym} 230 840 0 0 {name=l1075 lab=VBT}
C {lab_pin.sym} 270 840 0 0 {name=l1076 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 840 0 0 {name=MUNITP3S1 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 810 0 0 {name=l1077 lab=MUNITP3_A}
C {lab_pin.sym} 2520 870 0 0 {name=l1078 lab=MUNITP3_B}
C {lab_pin.sym} 2480 840 0 0 {name=l1079 lab=VBT}
C {lab_pin.sym} 2520 840 0 0 {name=l1080 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 840 0 0 {name=MUNITP3S2 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 810 0 0 {name=l1081 lab=MUNITP3_B}
C {lab_pin.sym} 2770 870 0 0 {name=l1082 lab=SRCP3}
C {lab_pin.sym} 2730 840 0 0 {name=l1083 lab=VBT}
C {lab_pin.sym} 2770 840 0 0 {name=l1084 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 840 0 0 {name=MSWP3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 810 0 0 {name=l147 lab=SRCP3}
C {lab_pin.sym} 520 870 0 0 {name=l148 lab=TAIL}
C {lab_pin.sym} 480 840 0 0 {name=l149 lab=T3B}
C {lab_pin.sym} 520 840 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 840 0 0 {name=MUNITN3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 810 0 0 {name=l1085 lab=DMINUS}
C {lab_pin.sym} 770 870 0 0 {name=l1086 lab=MUNITN3_A}
C {lab_pin.sym} 730 840 0 0 {name=l1087 lab=VBT}
C {lab_pin.sym} 770 840 0 0 {name=l1088 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 840 0 0 {name=MUNITN3S1 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 810 0 0 {name=l1089 lab=MUNITN3_A}
C {lab_pin.sym} 3520 870 0 0 {name=l1090 lab=MUNITN3_B}
C {lab_pin.sym} 3480 840 0 0 {name=l1091 lab=VBT}
C {lab_pin.sym} 3520 840 0 0 {name=l1092 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 840 0 0 {name=MUNITN3S2 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 810 0 0 {name=l1093 lab=MUNITN3_B}
C {lab_pin.sym} 3770 870 0 0 {name=l1094 lab=SRCN3}
C {lab_pin.sym} 3730 840 0 0 {name=l1095 lab=VBT}
C {lab_pin.sym} 3770 840 0 0 {name=l1096 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 840 0 0 {name=MSWN3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 810 0 0 {name=l155 lab=SRCN3}
C {lab_pin.sym} 1020 870 0 0 {name=l156 lab=TAIL}
C {lab_pin.sym} 980 840 0 0 {name=l157 lab=T3}
C {lab_pin.sym} 1020 840 0 0 {name=l158 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1000 0 0 {name=xtrim4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 1000 0 0 {name=l159 lab=T4}
C {lab_pin.sym} 40 1000 0 0 {name=l160 lab=T4B}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1000 0 0 {name=MUNITP4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 970 0 0 {name=l1097 lab=DPLUS}
C {lab_pin.sym} 270 1030 0 0 {name=l1098 lab=MUNITP4_A}
C {lab_pin.sym} 230 1000 0 0 {name=l1099 lab=VBT}
C {lab_pin.sym} 270 1000 0 0 {name=l1100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1000 0 0 {name=MUNITP4S1 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 970 0 0 {name=l1101 lab=MUNITP4_A}
C {lab_pin.sym} 2520 1030 0 0 {name=l1102 lab=MUNITP4_B}
C {lab_pin.sym} 2480 1000 0 0 {name=l1103 lab=VBT}
C {lab_pin.sym} 2520 1000 0 0 {name=l1104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 1000 0 0 {name=MUNITP4S2 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 970 0 0 {name=l1105 lab=MUNITP4_B}
C {lab_pin.sym} 2770 1030 0 0 {name=l1106 lab=SRCP4}
C {lab_pin.sym} 2730 1000 0 0 {name=l1107 lab=VBT}
C {lab_pin.sym} 2770 1000 0 0 {name=l1108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MSWP4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l165 lab=SRCP4}
C {lab_pin.sym} 520 1030 0 0 {name=l166 lab=TAIL}
C {lab_pin.sym} 480 1000 0 0 {name=l167 lab=T4B}
C {lab_pin.sym} 520 1000 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1000 0 0 {name=MUNITN4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 970 0 0 {name=l1109 lab=DMINUS}
C {lab_pin.sym} 770 1030 0 0 {name=l1110 lab=MUNITN4_A}
C {lab_pin.sym} 730 1000 0 0 {name=l1111 lab=VBT}
C {lab_pin.sym} 770 1000 0 0 {name=l1112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1000 0 0 {name=MUNITN4S1 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 970 0 0 {name=l1113 lab=MUNITN4_A}
C {lab_pin.sym} 3520 1030 0 0 {name=l1114 lab=MUNITN4_B}
C {lab_pin.sym} 3480 1000 0 0 {name=l1115 lab=VBT}
C {lab_pin.sym} 3520 1000 0 0 {name=l1116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 1000 0 0 {name=MUNITN4S2 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 970 0 0 {name=l1117 lab=MUNITN4_B}
C {lab_pin.sym} 3770 1030 0 0 {name=l1118 lab=SRCN4}
C {lab_pin.sym} 3730 1000 0 0 {name=l1119 lab=VBT}
C {lab_pin.sym} 3770 1000 0 0 {name=l1120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MSWN4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l173 lab=SRCN4}
C {lab_pin.sym} 1020 1030 0 0 {name=l174 lab=TAIL}
C {lab_pin.sym} 980 1000 0 0 {name=l175 lab=T4}
C {lab_pin.sym} 1020 1000 0 0 {name=l176 lab=VSS}
T {half-weight leg, one unit steered between plus and a dump to vdd, so it moves the threshold by half of bit 0's step} 0 1130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1160 0 0 {name=xtrimh VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 1160 0 0 {name=l191 lab=TH}
C {lab_pin.sym} 40 1160 0 0 {name=l192 lab=THB}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1160 0 0 {name=MUNITPH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1130 0 0 {name=l1121 lab=DPLUS}
C {lab_pin.sym} 270 1190 0 0 {name=l1122 lab=MUNITPH_A}
C {lab_pin.sym} 230 1160 0 0 {name=l1123 lab=VBT}
C {lab_pin.sym} 270 1160 0 0 {name=l1124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1160 0 0 {name=MUNITPHS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1130 0 0 {name=l1125 lab=MUNITPH_A}
C {lab_pin.sym} 2520 1190 0 0 {name=l1126 lab=MUNITPH_B}
C {lab_pin.sym} 2480 1160 0 0 {name=l1127 lab=VBT}
C {lab_pin.sym} 2520 1160 0 0 {name=l1128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 1160 0 0 {name=MUNITPHS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 1130 0 0 {name=l1129 lab=MUNITPH_B}
C {lab_pin.sym} 2770 1190 0 0 {name=l1130 lab=SRCPH}
C {lab_pin.sym} 2730 1160 0 0 {name=l1131 lab=VBT}
C {lab_pin.sym} 2770 1160 0 0 {name=l1132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1160 0 0 {name=MSWPH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1130 0 0 {name=l197 lab=SRCPH}
C {lab_pin.sym} 520 1190 0 0 {name=l198 lab=TAIL}
C {lab_pin.sym} 480 1160 0 0 {name=l199 lab=THB}
C {lab_pin.sym} 520 1160 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1160 0 0 {name=MUNITDH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1130 0 0 {name=l1133 lab=VDD}
C {lab_pin.sym} 770 1190 0 0 {name=l1134 lab=MUNITDH_A}
C {lab_pin.sym} 730 1160 0 0 {name=l1135 lab=VBT}
C {lab_pin.sym} 770 1160 0 0 {name=l1136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1160 0 0 {name=MUNITDHS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1130 0 0 {name=l1137 lab=MUNITDH_A}
C {lab_pin.sym} 3520 1190 0 0 {name=l1138 lab=MUNITDH_B}
C {lab_pin.sym} 3480 1160 0 0 {name=l1139 lab=VBT}
C {lab_pin.sym} 3520 1160 0 0 {name=l1140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 1160 0 0 {name=MUNITDHS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 1130 0 0 {name=l1141 lab=MUNITDH_B}
C {lab_pin.sym} 3770 1190 0 0 {name=l1142 lab=SRCDH}
C {lab_pin.sym} 3730 1160 0 0 {name=l1143 lab=VBT}
C {lab_pin.sym} 3770 1160 0 0 {name=l1144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1160 0 0 {name=MSWDH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1130 0 0 {name=l205 lab=SRCDH}
C {lab_pin.sym} 1020 1190 0 0 {name=l206 lab=TAIL}
C {lab_pin.sym} 980 1160 0 0 {name=l207 lab=TH}
C {lab_pin.sym} 1020 1160 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1320 0 0 {name=MUNITNH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1290 0 0 {name=l1145 lab=DMINUS}
C {lab_pin.sym} 270 1350 0 0 {name=l1146 lab=MUNITNH_A}
C {lab_pin.sym} 230 1320 0 0 {name=l1147 lab=VBT}
C {lab_pin.sym} 270 1320 0 0 {name=l1148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1320 0 0 {name=MUNITNHS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1290 0 0 {name=l1149 lab=MUNITNH_A}
C {lab_pin.sym} 2520 1350 0 0 {name=l1150 lab=MUNITNH_B}
C {lab_pin.sym} 2480 1320 0 0 {name=l1151 lab=VBT}
C {lab_pin.sym} 2520 1320 0 0 {name=l1152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 1320 0 0 {name=MUNITNHS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 1290 0 0 {name=l1153 lab=MUNITNH_B}
C {lab_pin.sym} 2770 1350 0 0 {name=l1154 lab=SRCNH}
C {lab_pin.sym} 2730 1320 0 0 {name=l1155 lab=VBT}
C {lab_pin.sym} 2770 1320 0 0 {name=l1156 lab=VSS}
T {held off, so minus carries the same drain load as plus and the data samplers' offset stays put} 300 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1320 0 0 {name=MSWNH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1290 0 0 {name=l213 lab=SRCNH}
C {lab_pin.sym} 520 1350 0 0 {name=l214 lab=TAIL}
C {lab_pin.sym} 480 1320 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 520 1320 0 0 {name=l216 lab=VSS}
T {quarter-weight leg, steered the same way, each unit four 0.15u x 0.13u in series for about half the half leg's step; six gave a tenth of it, their inner nodes discharging too slowly for the evaluation} 0 1450 0 0 0.2 0.2 {}
T {a single longer device carries more current than a 0.13u one at low gate drive (reverse short-channel effect), so the length is made by stacking} 0 1420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1480 0 0 {name=xtrimq VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 1480 0 0 {name=l217 lab=TQ}
C {lab_pin.sym} 40 1480 0 0 {name=l218 lab=TQB}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1480 0 0 {name=MUNITPQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1450 0 0 {name=l1157 lab=DPLUS}
C {lab_pin.sym} 270 1510 0 0 {name=l1158 lab=MUNITPQ_A}
C {lab_pin.sym} 230 1480 0 0 {name=l1159 lab=VBT}
C {lab_pin.sym} 270 1480 0 0 {name=l1160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1480 0 0 {name=MUNITPQS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1450 0 0 {name=l1161 lab=MUNITPQ_A}
C {lab_pin.sym} 2520 1510 0 0 {name=l1162 lab=MIDPQ}
C {lab_pin.sym} 2480 1480 0 0 {name=l1163 lab=VBT}
C {lab_pin.sym} 2520 1480 0 0 {name=l1164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1480 0 0 {name=MSWPQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1450 0 0 {name=l223 lab=SRCPQ}
C {lab_pin.sym} 520 1510 0 0 {name=l224 lab=TAIL}
C {lab_pin.sym} 480 1480 0 0 {name=l225 lab=TQB}
C {lab_pin.sym} 520 1480 0 0 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1480 0 0 {name=MUNITDQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1450 0 0 {name=l1169 lab=VDD}
C {lab_pin.sym} 770 1510 0 0 {name=l1170 lab=MUNITDQ_A}
C {lab_pin.sym} 730 1480 0 0 {name=l1171 lab=VBT}
C {lab_pin.sym} 770 1480 0 0 {name=l1172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1480 0 0 {name=MUNITDQS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1450 0 0 {name=l1173 lab=MUNITDQ_A}
C {lab_pin.sym} 3520 1510 0 0 {name=l1174 lab=MIDDQ}
C {lab_pin.sym} 3480 1480 0 0 {name=l1175 lab=VBT}
C {lab_pin.sym} 3520 1480 0 0 {name=l1176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1480 0 0 {name=MSWDQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1450 0 0 {name=l231 lab=SRCDQ}
C {lab_pin.sym} 1020 1510 0 0 {name=l232 lab=TAIL}
C {lab_pin.sym} 980 1480 0 0 {name=l233 lab=TQ}
C {lab_pin.sym} 1020 1480 0 0 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1640 0 0 {name=MUNITNQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1610 0 0 {name=l1181 lab=DMINUS}
C {lab_pin.sym} 270 1670 0 0 {name=l1182 lab=MUNITNQ_A}
C {lab_pin.sym} 230 1640 0 0 {name=l1183 lab=VBT}
C {lab_pin.sym} 270 1640 0 0 {name=l1184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1640 0 0 {name=MUNITNQS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1610 0 0 {name=l1185 lab=MUNITNQ_A}
C {lab_pin.sym} 2520 1670 0 0 {name=l1186 lab=MIDNQ}
C {lab_pin.sym} 2480 1640 0 0 {name=l1187 lab=VBT}
C {lab_pin.sym} 2520 1640 0 0 {name=l1188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1640 0 0 {name=MSWNQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1610 0 0 {name=l239 lab=SRCNQ}
C {lab_pin.sym} 520 1670 0 0 {name=l240 lab=TAIL}
C {lab_pin.sym} 480 1640 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 520 1640 0 0 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1480 0 0 {name=MUNITPQ2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1450 0 0 {name=l1193 lab=MIDPQ}
C {lab_pin.sym} 1270 1510 0 0 {name=l1194 lab=MUNITPQ2_A}
C {lab_pin.sym} 1230 1480 0 0 {name=l1195 lab=VBT}
C {lab_pin.sym} 1270 1480 0 0 {name=l1196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1480 0 0 {name=MUNITPQ2S1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1450 0 0 {name=l1197 lab=MUNITPQ2_A}
C {lab_pin.sym} 4520 1510 0 0 {name=l1198 lab=SRCPQ}
C {lab_pin.sym} 4480 1480 0 0 {name=l1199 lab=VBT}
C {lab_pin.sym} 4520 1480 0 0 {name=l1200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1480 0 0 {name=MUNITDQ2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1450 0 0 {name=l1205 lab=MIDDQ}
C {lab_pin.sym} 1520 1510 0 0 {name=l1206 lab=MUNITDQ2_A}
C {lab_pin.sym} 1480 1480 0 0 {name=l1207 lab=VBT}
C {lab_pin.sym} 1520 1480 0 0 {name=l1208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 1480 0 0 {name=MUNITDQ2S1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 1450 0 0 {name=l1209 lab=MUNITDQ2_A}
C {lab_pin.sym} 5020 1510 0 0 {name=l1210 lab=SRCDQ}
C {lab_pin.sym} 4980 1480 0 0 {name=l1211 lab=VBT}
C {lab_pin.sym} 5020 1480 0 0 {name=l1212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1640 0 0 {name=MUNITNQ2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1610 0 0 {name=l1217 lab=MIDNQ}
C {lab_pin.sym} 770 1670 0 0 {name=l1218 lab=MUNITNQ2_A}
C {lab_pin.sym} 730 1640 0 0 {name=l1219 lab=VBT}
C {lab_pin.sym} 770 1640 0 0 {name=l1220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1640 0 0 {name=MUNITNQ2S1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1610 0 0 {name=l1221 lab=MUNITNQ2_A}
C {lab_pin.sym} 3520 1670 0 0 {name=l1222 lab=SRCNQ}
C {lab_pin.sym} 3480 1640 0 0 {name=l1223 lab=VBT}
C {lab_pin.sym} 3520 1640 0 0 {name=l1224 lab=VSS}
T {output latch} 1100 -360 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 -300 0 0 {name=xbufn1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 -300 0 0 {name=l177 lab=OUTN}
C {lab_pin.sym} 1140 -300 0 0 {name=l178 lab=SET}
T {inverters keep the latch state off the strongarm outputs} 1170 -340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 -150 0 0 {name=xbufp1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 -150 0 0 {name=l179 lab=OUTP}
C {lab_pin.sym} 1140 -150 0 0 {name=l180 lab=RESET}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 -300 0 0 {name=xbufn2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1260 -300 0 0 {name=l181 lab=SET}
C {lab_pin.sym} 1340 -300 0 0 {name=l182 lab=SETB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 -150 0 0 {name=xbufp2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1260 -150 0 0 {name=l183 lab=RESET}
C {lab_pin.sym} 1340 -150 0 0 {name=l184 lab=RESETB}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1550 -300 0 0 {name=xset VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1490 -320 0 0 {name=l185 lab=SETB}
C {lab_pin.sym} 1490 -280 0 0 {name=l186 lab=QB}
C {lab_pin.sym} 1610 -300 0 0 {name=l187 lab=Q}
T {nand sr latch holds q through precharge} 1620 -340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1550 -150 0 0 {name=xreset VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1490 -170 0 0 {name=l188 lab=RESETB}
C {lab_pin.sym} 1490 -130 0 0 {name=l189 lab=Q}
C {lab_pin.sym} 1610 -150 0 0 {name=l190 lab=QB}
T {trim bias} 1800 -860 0 0 0.3 0.3 {}
T {VBT at 0.66 VDD: the units' gate drive grows against the input pair's where the pair is weak (slow, low supply, cold), so the trim's reach varies about 2x over process, supply and temperature, against 4x with the units on VREF} 1800 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -750 0 0 {name=RBT1 w=0.5e-6 l=34u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -780 0 0 {name=l1901 lab=VDD}
C {lab_pin.sym} 1800 -720 0 0 {name=l1902 lab=VBT}
T {34u over 66u of rhigh, about 3.7 uA at typ} 1830 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -600 0 0 {name=RBT2 w=0.5e-6 l=66u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -630 0 0 {name=l1903 lab=VBT}
C {lab_pin.sym} 1800 -570 0 0 {name=l1904 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=MBTC l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 0 {name=l1905 lab=VSS}
C {lab_pin.sym} 2120 -570 0 0 {name=l1906 lab=VSS}
C {lab_pin.sym} 2080 -600 0 0 {name=l1907 lab=VBT}
C {lab_pin.sym} 2120 -600 0 0 {name=l1908 lab=VSS}
T {8u x 8u gate: the units' gate charge kicks VBT down at each evaluation; with 50 fF the reach fell to a tenth, with this about four fifths of a stiff VBT's} 2150 -640 0 0 0.2 0.2 {}
