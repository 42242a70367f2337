v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p90 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p91 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p92 lab=DQST}
C {iopin.sym} -400 -280 0 0 {name=p93 lab=DQSC}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=DQST}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
T {11k, under 3 mV on a 40 ohm driver} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=0.5e-6 l=21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=DQSC}
T {11k, 6 ns time constant on 0.5 pF} 240 -50 0 0 0.2 0.2 {}
