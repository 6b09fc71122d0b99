v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_bias: current-stage bias, VBN and VBP from IREF} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=IREF}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=EN}
C {opin.sym} -200 -120 0 0 {name=p5 lab=VBN}
C {opin.sym} -200 -100 0 0 {name=p6 lab=VBP}
C {asap7/nfet.sym} 200 0 0 0 {name=N1 model=nmos_lvt nfin=20}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {20 fins: IREF diode, 5 uA a fin} 260 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 0 0 0 {name=N2 model=nmos_lvt nfin=80}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VSS}
T {80 fins: x4 copy, charges 5 pF well inside 20 ns} 660 -20 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 0 0 0 {name=N3 model=pmos_slvt nfin=80}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDD}
T {80 fins: VBP diode, density of the 16-fin push unit} 1060 -20 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 0 0 0 {name=N4 model=pmos_slvt nfin=80}
C {lab_pin.sym} 1420 -30 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 1420 30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=VDD}
T {80 fins: copies the VBP diode current into VBN} 1460 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 0 0 0 {name=N5 model=nmos_slvt nfin=160}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 1820 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=VSS}
T {160 fins: VBN diode, 400 uA in 160 fins puts 80 uA in the 32-fin sink unit and keeps full scale at ss_cold} 1860 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 0 0 0 {name=N6 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2220 -30 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 2180 0 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 2220 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2220 0 0 0 {name=l24 lab=VSS}
T {2 fins: discharges VBN when off} 2260 -20 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 200 0 0 {name=N7 model=pmos_rvt nfin=4}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=VBP}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=VDD}
T {4 fins: holds VBP at VDD against leakage when off} 260 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 200 0 0 {name=N8 model=nmos_rvt nfin=16}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=IREF}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=ENB}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VSS}
T {16 fins: takes IREF below 0.1 V when off} 660 180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 200 0 0 {name=N9 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1020 170 0 0 {name=l33 lab=ENB}
C {lab_pin.sym} 980 200 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 1020 230 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l36 lab=VDD}
T {1 fin: static enable inverter} 1060 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 200 0 0 {name=N10 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1420 170 0 0 {name=l37 lab=ENB}
C {lab_pin.sym} 1380 200 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 1420 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l40 lab=VSS}
T {1 fin: static enable inverter} 1460 180 0 0 0.15 0.15 {}
C {capa.sym} 1800 200 0 0 {name=C1 value='5p*cscale' m=1}
C {lab_pin.sym} 1800 170 0 0 {name=l41 lab=VBN}
C {lab_pin.sym} 1800 230 0 0 {name=l42 lab=VSS}
T {5 pF: holds VBN against switch kick} 1860 180 0 0 0.15 0.15 {}
C {capa.sym} 2200 200 0 0 {name=C2 value='5p*cscale' m=1}
C {lab_pin.sym} 2200 170 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 2200 230 0 0 {name=l44 lab=VBP}
T {5 pF: holds VBP to its own rail} 2260 180 0 0 0.15 0.15 {}
