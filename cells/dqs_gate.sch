v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p90 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p91 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p92 lab=IN}
C {ipin.sym} -400 -280 0 0 {name=p93 lab=EN}
C {opin.sym} -400 -240 0 0 {name=p94 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=INDELAY1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {the three stages outlast the latch settling} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MA2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=INDELAY1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MA3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=INDELAY1}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=INDELAY2}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MA4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=INDELAY2}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=INDELAY1}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MA5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=INDELAY2}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=INB}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MA6 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=INB}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=INDELAY2}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MD1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=ENLB}
C {lab_pin.sym} 20 280 0 0 {name=l27 lab=DRIVE}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=VDD}
T {static while gated, so wide} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MD2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l29 lab=DRIVE}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=INB}
C {lab_pin.sym} 320 280 0 0 {name=l31 lab=OUT}
C {lab_pin.sym} 320 250 0 0 {name=l32 lab=VDD}
T {series pair sized with md3 for equal edges} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MD3 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=INB}
C {lab_pin.sym} 620 280 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 250 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 880 250 0 0 {name=l38 lab=ENLB}
C {lab_pin.sym} 920 280 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 920 250 0 0 {name=l40 lab=VSS}
T {only holds out low while gated} 940 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MF1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1180 250 0 0 {name=l42 lab=IN}
C {lab_pin.sym} 1220 280 0 0 {name=l43 lab=INFAST}
C {lab_pin.sym} 1220 250 0 0 {name=l44 lab=VDD}
T {shuts the pull-down early} 1240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MF2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l45 lab=INFAST}
C {lab_pin.sym} 1480 250 0 0 {name=l46 lab=IN}
C {lab_pin.sym} 1520 280 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 250 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MC1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=INB}
C {lab_pin.sym} 20 530 0 0 {name=l51 lab=LATE}
C {lab_pin.sym} 20 500 0 0 {name=l52 lab=VDD}
T {store floats from the falling edge until late falls} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MC2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l53 lab=LATE}
C {lab_pin.sym} 280 500 0 0 {name=l54 lab=INB}
C {lab_pin.sym} 320 530 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 320 500 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=ME1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 580 500 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 620 530 0 0 {name=l59 lab=ENB}
C {lab_pin.sym} 620 500 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=ME2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l61 lab=ENB}
C {lab_pin.sym} 880 500 0 0 {name=l62 lab=EN}
C {lab_pin.sym} 920 530 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 920 500 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=ME3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1180 500 0 0 {name=l66 lab=ENB}
C {lab_pin.sym} 1220 530 0 0 {name=l67 lab=ENBUF}
C {lab_pin.sym} 1220 500 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=ME4 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l69 lab=ENBUF}
C {lab_pin.sym} 1480 500 0 0 {name=l70 lab=ENB}
C {lab_pin.sym} 1520 530 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 500 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MQ1 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -20 750 0 0 {name=l74 lab=LATE}
C {lab_pin.sym} 20 780 0 0 {name=l75 lab=LOADP1}
C {lab_pin.sym} 20 750 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=MQ2 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l77 lab=LOADP1}
C {lab_pin.sym} 280 750 0 0 {name=l78 lab=IN}
C {lab_pin.sym} 320 780 0 0 {name=l79 lab=LOADP2}
C {lab_pin.sym} 320 750 0 0 {name=l80 lab=VDD}
T {shut by in directly, with no gate delay} 340 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=MQ3 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l81 lab=LOADP2}
C {lab_pin.sym} 580 750 0 0 {name=l82 lab=ENBUF}
C {lab_pin.sym} 620 780 0 0 {name=l83 lab=STORE}
C {lab_pin.sym} 620 750 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=MQ4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l85 lab=STORE}
C {lab_pin.sym} 880 750 0 0 {name=l86 lab=ENBUF}
C {lab_pin.sym} 920 780 0 0 {name=l87 lab=LOADN1}
C {lab_pin.sym} 920 750 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MQ5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l89 lab=LOADN1}
C {lab_pin.sym} 1180 750 0 0 {name=l90 lab=INB}
C {lab_pin.sym} 1220 780 0 0 {name=l91 lab=LOADN2}
C {lab_pin.sym} 1220 750 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=MQ6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 0 {name=l93 lab=LOADN2}
C {lab_pin.sym} 1480 750 0 0 {name=l94 lab=INFAST}
C {lab_pin.sym} 1520 780 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 750 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MS1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=STORE}
C {lab_pin.sym} 20 1030 0 0 {name=l99 lab=STOREB}
C {lab_pin.sym} 20 1000 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MS2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l101 lab=STOREB}
C {lab_pin.sym} 280 1000 0 0 {name=l102 lab=STORE}
C {lab_pin.sym} 320 1030 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 320 1000 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MK1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 580 1000 0 0 {name=l106 lab=STOREB}
C {lab_pin.sym} 620 1030 0 0 {name=l107 lab=KEEPP}
C {lab_pin.sym} 620 1000 0 0 {name=l108 lab=VDD}
T {keeper clocked by in, so it holds from the rising edge on} 640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MK2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l109 lab=KEEPP}
C {lab_pin.sym} 880 1000 0 0 {name=l110 lab=INFAST}
C {lab_pin.sym} 920 1030 0 0 {name=l111 lab=STORE}
C {lab_pin.sym} 920 1000 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MK3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l113 lab=STORE}
C {lab_pin.sym} 1180 1000 0 0 {name=l114 lab=IN}
C {lab_pin.sym} 1220 1030 0 0 {name=l115 lab=KEEPN}
C {lab_pin.sym} 1220 1000 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MK4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l117 lab=KEEPN}
C {lab_pin.sym} 1480 1000 0 0 {name=l118 lab=STOREB}
C {lab_pin.sym} 1520 1030 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1520 1000 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=ML3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} -20 1250 0 0 {name=l122 lab=STOREB}
C {lab_pin.sym} 20 1280 0 0 {name=l123 lab=ENLB}
C {lab_pin.sym} 20 1250 0 0 {name=l124 lab=VDD}
T {drives the wide md1} 40 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1250 0 0 {name=ML4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l125 lab=ENLB}
C {lab_pin.sym} 280 1250 0 0 {name=l126 lab=STOREB}
C {lab_pin.sym} 320 1280 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 320 1250 0 0 {name=l128 lab=VSS}
