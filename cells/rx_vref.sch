v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p90 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p91 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p92 lab=VREF}
C {iopin.sym} -400 -280 0 0 {name=p93 lab=VREFPD}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VREF}
T {12k each side, 50 uA} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R2 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l3 lab=VREF}
C {lab_pin.sym} 0 130 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 150 50 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=17 spiceprefix=X}
C {lab_pin.sym} 150 20 0 0 {name=l5 lab=VREF}
C {lab_pin.sym} 150 80 0 0 {name=l6 lab=VSS}
T {23 pF, 21 pF at bcs} 190 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3 w=0.5e-6 l=46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=VREFPD}
T {own divider, so reset charge stays off vref} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=R4 w=0.5e-6 l=46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 0 {name=l9 lab=VREFPD}
C {lab_pin.sym} 400 130 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 550 50 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 550 20 0 0 {name=l11 lab=VREFPD}
C {lab_pin.sym} 550 80 0 0 {name=l12 lab=VSS}
T {16 pF, so the first reset after the gate opens steps vrefpd by about 1.3 mV and its 190 ns recovery moves it under 0.15 mV a word} 590 0 0 0 0.2 0.2 {}
