v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {predrv: four-stage tapered bus driver} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=A}
C {opin.sym} -200 -140 0 0 {name=p4 lab=Y}
C {asap7/pfet.sym} 0 100 0 0 {name=N1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=STAGE1}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VDD}
T {3 fins lvt: small input load on the qmux} 60 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 100 0 0 {name=N2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=STAGE1}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=VSS}
T {2 fins lvt: P/N 3:2} 460 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 100 0 0 {name=N3 model=pmos_lvt nfin=8}
C {lab_pin.sym} 820 70 0 0 {name=l9 lab=STAGE2}
C {lab_pin.sym} 780 100 0 0 {name=l10 lab=STAGE1}
C {lab_pin.sym} 820 130 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 820 100 0 0 {name=l12 lab=VDD}
T {8 fins lvt: taper about 2.8 into 32 slice inputs} 860 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 100 0 0 {name=N4 model=nmos_lvt nfin=6}
C {lab_pin.sym} 1220 70 0 0 {name=l13 lab=STAGE2}
C {lab_pin.sym} 1180 100 0 0 {name=l14 lab=STAGE1}
C {lab_pin.sym} 1220 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l16 lab=VSS}
T {6 fins lvt: P/N 3:2} 1260 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 100 0 0 {name=N5 model=pmos_lvt nfin=22}
C {lab_pin.sym} 1620 70 0 0 {name=l17 lab=STAGE3}
C {lab_pin.sym} 1580 100 0 0 {name=l18 lab=STAGE2}
C {lab_pin.sym} 1620 130 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1620 100 0 0 {name=l20 lab=VDD}
T {22 fins lvt: taper about 2.8 into 32 slice inputs} 1660 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2000 100 0 0 {name=N6 model=nmos_lvt nfin=15}
C {lab_pin.sym} 2020 70 0 0 {name=l21 lab=STAGE3}
C {lab_pin.sym} 1980 100 0 0 {name=l22 lab=STAGE2}
C {lab_pin.sym} 2020 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 100 0 0 {name=l24 lab=VSS}
T {15 fins lvt: P/N 3:2} 2060 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 300 0 0 {name=N7 model=pmos_lvt nfin=60}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=Y}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=STAGE3}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VDD}
T {60 fins lvt: taper about 2.8 into 32 slice inputs} 60 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 300 0 0 {name=N8 model=nmos_lvt nfin=40}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=STAGE3}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=VSS}
T {40 fins lvt: P/N 3:2} 460 280 0 0 0.15 0.15 {}
