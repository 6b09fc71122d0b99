v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf: two-inverter clock buffer for CK2 and Q phases} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=A}
C {opin.sym} -200 -140 0 0 {name=p4 lab=Y}
C {asap7/pfet.sym} 0 100 0 0 {name=N1 model=pmos_rvt nfin=3}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=MID}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VDD}
T {3 fins: a quarter of stage 2, FO4} 60 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 100 0 0 {name=N2 model=nmos_rvt nfin=2}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=MID}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=VSS}
T {2 fins: P/N 3:2 for equal edges} 460 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 100 0 0 {name=N3 model=pmos_rvt nfin=12}
C {lab_pin.sym} 820 70 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 780 100 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 820 130 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 820 100 0 0 {name=l12 lab=VDD}
T {12 fins: 8 ser2 pins (152 fins) or 2 qmux pins (56)} 860 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 100 0 0 {name=N4 model=nmos_rvt nfin=8}
C {lab_pin.sym} 1220 70 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 1180 100 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 1220 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l16 lab=VSS}
T {8 fins: P/N 3:2 for equal edges} 1260 80 0 0 0.15 0.15 {}
