v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p90 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p91 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p92 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p93 lab=INN}
C {opin.sym} -400 -240 0 0 {name=p94 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VC}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {tails 4x the pair, so tp and tn stay near the rails} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 100 0 0 {name=M2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 0 {name=l5 lab=TP}
C {lab_pin.sym} -120 100 0 0 {name=l6 lab=INP}
C {lab_pin.sym} -80 130 0 0 {name=l7 lab=VL}
C {lab_pin.sym} -80 100 0 0 {name=l8 lab=VDD}
T {pair sets the input load, about 35 fF} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l9 lab=TP}
C {lab_pin.sym} 80 100 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 120 130 0 0 {name=l11 lab=VO}
C {lab_pin.sym} 120 100 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=M4 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 0 {name=l13 lab=VL}
C {lab_pin.sym} -120 200 0 0 {name=l14 lab=INP}
C {lab_pin.sym} -80 230 0 0 {name=l15 lab=TN}
C {lab_pin.sym} -80 200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M5 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l17 lab=VO}
C {lab_pin.sym} 80 200 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 120 230 0 0 {name=l19 lab=TN}
C {lab_pin.sym} 120 200 0 0 {name=l20 lab=VSS}
T {half the pmos width, trip point near mid rail} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=TN}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=VC}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=R1 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 0 {name=l25 lab=VL}
C {lab_pin.sym} 300 130 0 0 {name=l26 lab=VC}
T {5k each, tail bias from the output average} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R2 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l27 lab=VO}
C {lab_pin.sym} 300 230 0 0 {name=l28 lab=VC}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M7 l=0.13u w=3.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l30 lab=VL}
C {lab_pin.sym} 520 30 0 0 {name=l31 lab=OUT}
C {lab_pin.sym} 520 0 0 0 {name=l32 lab=VDD}
T {p/n ratio centres the duty cycle} 540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 480 100 0 0 {name=l34 lab=VL}
C {lab_pin.sym} 520 130 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 520 100 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M9 l=0.13u w=3.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l38 lab=VO}
C {lab_pin.sym} 720 30 0 0 {name=l39 lab=OUTB}
C {lab_pin.sym} 720 0 0 0 {name=l40 lab=VDD}
T {mirror of the output stage} 740 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l41 lab=OUTB}
C {lab_pin.sym} 680 100 0 0 {name=l42 lab=VO}
C {lab_pin.sym} 720 130 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 250 0 0 {name=M11 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 480 250 0 0 {name=l46 lab=OUTB}
C {lab_pin.sym} 520 280 0 0 {name=l47 lab=OUT}
C {lab_pin.sym} 520 250 0 0 {name=l48 lab=VDD}
T {weak cross pair, makes out and outb cross at mid rail} 540 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 350 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 320 0 0 {name=l49 lab=OUT}
C {lab_pin.sym} 480 350 0 0 {name=l50 lab=OUTB}
C {lab_pin.sym} 520 380 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 520 350 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 250 0 0 {name=M13 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 680 250 0 0 {name=l54 lab=OUT}
C {lab_pin.sym} 720 280 0 0 {name=l55 lab=OUTB}
C {lab_pin.sym} 720 250 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 350 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 320 0 0 {name=l57 lab=OUTB}
C {lab_pin.sym} 680 350 0 0 {name=l58 lab=OUT}
C {lab_pin.sym} 720 380 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 720 350 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=M15 l=0.13u w=5.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 880 250 0 0 {name=l62 lab=OUTB}
C {lab_pin.sym} 920 280 0 0 {name=l63 lab=DUMMY}
C {lab_pin.sym} 920 250 0 0 {name=l64 lab=VDD}
T {dummy load equal to the dqs_gate input} 940 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=M16 l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 320 0 0 {name=l65 lab=DUMMY}
C {lab_pin.sym} 880 350 0 0 {name=l66 lab=OUTB}
C {lab_pin.sym} 920 380 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 920 350 0 0 {name=l68 lab=VSS}
