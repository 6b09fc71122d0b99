v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm: clocked comparator with NAND SR latch} -200 -300 0 0 0.3 0.3 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=CK}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=INP}
C {ipin.sym} -200 -160 0 0 {name=p5 lab=INN}
C {opin.sym} -200 -140 0 0 {name=p6 lab=OUTP}
C {opin.sym} -200 -120 0 0 {name=p7 lab=OUTN}
C {asap7/nfet.sym} 100 100 0 0 {name=N1 model=nmos_lvt nfin=12}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VSS}
T {12 fins: tail, sets the integration current} 140 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 100 0 0 {name=N2 model=nmos_lvt nfin=10}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=DIFFP}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=VSS}
T {10 fins: pair sigma 6.7 mV, about 8 mV with the latch} 500 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 820 100 0 0 {name=N3 model=nmos_lvt nfin=10}
C {lab_pin.sym} 840 70 0 0 {name=l9 lab=DIFFN}
C {lab_pin.sym} 800 100 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 840 130 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 840 100 0 0 {name=l12 lab=VSS}
T {10 fins: pair sigma 6.7 mV, about 8 mV with the latch} 860 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1180 100 0 0 {name=N4 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1200 70 0 0 {name=l13 lab=LATCHP}
C {lab_pin.sym} 1160 100 0 0 {name=l14 lab=LATCHN}
C {lab_pin.sym} 1200 130 0 0 {name=l15 lab=DIFFP}
C {lab_pin.sym} 1200 100 0 0 {name=l16 lab=VSS}
T {8 fins: NMOS regeneration, sized so its mismatch adds little offset} 1220 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1540 100 0 0 {name=N5 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1560 70 0 0 {name=l17 lab=LATCHN}
C {lab_pin.sym} 1520 100 0 0 {name=l18 lab=LATCHP}
C {lab_pin.sym} 1560 130 0 0 {name=l19 lab=DIFFN}
C {lab_pin.sym} 1560 100 0 0 {name=l20 lab=VSS}
T {8 fins: NMOS regeneration, sized so its mismatch adds little offset} 1580 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1900 100 0 0 {name=N6 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1920 70 0 0 {name=l21 lab=LATCHP}
C {lab_pin.sym} 1880 100 0 0 {name=l22 lab=LATCHN}
C {lab_pin.sym} 1920 130 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1920 100 0 0 {name=l24 lab=VDD}
T {6 fins: PMOS regeneration, sized so its mismatch adds little offset} 1940 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 300 0 0 {name=N7 model=pmos_lvt nfin=6}
C {lab_pin.sym} 120 270 0 0 {name=l25 lab=LATCHN}
C {lab_pin.sym} 80 300 0 0 {name=l26 lab=LATCHP}
C {lab_pin.sym} 120 330 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 120 300 0 0 {name=l28 lab=VDD}
T {6 fins: PMOS regeneration, sized so its mismatch adds little offset} 140 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 460 300 0 0 {name=N8 model=pmos_lvt nfin=2}
C {lab_pin.sym} 480 270 0 0 {name=l29 lab=LATCHP}
C {lab_pin.sym} 440 300 0 0 {name=l30 lab=CK}
C {lab_pin.sym} 480 330 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 480 300 0 0 {name=l32 lab=VDD}
T {2 fins: reset within the low half cycle} 500 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 820 300 0 0 {name=N9 model=pmos_lvt nfin=2}
C {lab_pin.sym} 840 270 0 0 {name=l33 lab=LATCHN}
C {lab_pin.sym} 800 300 0 0 {name=l34 lab=CK}
C {lab_pin.sym} 840 330 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 840 300 0 0 {name=l36 lab=VDD}
T {2 fins: reset within the low half cycle} 860 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1180 300 0 0 {name=N10 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1200 270 0 0 {name=l37 lab=DIFFP}
C {lab_pin.sym} 1160 300 0 0 {name=l38 lab=CK}
C {lab_pin.sym} 1200 330 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1200 300 0 0 {name=l40 lab=VDD}
T {2 fins: resets DIFFP, clears memory} 1220 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1540 300 0 0 {name=N11 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1560 270 0 0 {name=l41 lab=DIFFN}
C {lab_pin.sym} 1520 300 0 0 {name=l42 lab=CK}
C {lab_pin.sym} 1560 330 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1560 300 0 0 {name=l44 lab=VDD}
T {2 fins: resets DIFFN, clears memory} 1580 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1900 300 0 0 {name=N12 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1920 270 0 0 {name=l45 lab=OUTP}
C {lab_pin.sym} 1880 300 0 0 {name=l46 lab=LATCHP}
C {lab_pin.sym} 1920 330 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1920 300 0 0 {name=l48 lab=VDD}
T {2 fins: NAND latch pull-up} 1940 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 500 0 0 {name=N13 model=pmos_rvt nfin=2}
C {lab_pin.sym} 120 470 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} 80 500 0 0 {name=l50 lab=OUTN}
C {lab_pin.sym} 120 530 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 120 500 0 0 {name=l52 lab=VDD}
T {2 fins: NAND latch pull-up} 140 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 500 0 0 {name=N14 model=nmos_rvt nfin=2}
C {lab_pin.sym} 480 470 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} 440 500 0 0 {name=l54 lab=OUTN}
C {lab_pin.sym} 480 530 0 0 {name=l55 lab=STACKP}
C {lab_pin.sym} 480 500 0 0 {name=l56 lab=VSS}
T {2 fins: NAND latch pull-down} 500 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 820 500 0 0 {name=N15 model=nmos_rvt nfin=2}
C {lab_pin.sym} 840 470 0 0 {name=l57 lab=STACKP}
C {lab_pin.sym} 800 500 0 0 {name=l58 lab=LATCHP}
C {lab_pin.sym} 840 530 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 840 500 0 0 {name=l60 lab=VSS}
T {2 fins: input at the grounded end, so its load does not depend on the held state} 860 480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1180 500 0 0 {name=N16 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1200 470 0 0 {name=l61 lab=OUTN}
C {lab_pin.sym} 1160 500 0 0 {name=l62 lab=LATCHN}
C {lab_pin.sym} 1200 530 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1200 500 0 0 {name=l64 lab=VDD}
T {2 fins: NAND latch pull-up} 1220 480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1540 500 0 0 {name=N17 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1560 470 0 0 {name=l65 lab=OUTN}
C {lab_pin.sym} 1520 500 0 0 {name=l66 lab=OUTP}
C {lab_pin.sym} 1560 530 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1560 500 0 0 {name=l68 lab=VDD}
T {2 fins: NAND latch pull-up} 1580 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 500 0 0 {name=N18 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1920 470 0 0 {name=l69 lab=OUTN}
C {lab_pin.sym} 1880 500 0 0 {name=l70 lab=OUTP}
C {lab_pin.sym} 1920 530 0 0 {name=l71 lab=STACKN}
C {lab_pin.sym} 1920 500 0 0 {name=l72 lab=VSS}
T {2 fins: NAND latch pull-down} 1940 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 700 0 0 {name=N19 model=nmos_rvt nfin=2}
C {lab_pin.sym} 120 670 0 0 {name=l73 lab=STACKN}
C {lab_pin.sym} 80 700 0 0 {name=l74 lab=LATCHN}
C {lab_pin.sym} 120 730 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 120 700 0 0 {name=l76 lab=VSS}
T {2 fins: input at the grounded end, so its load does not depend on the held state} 140 680 0 0 0.15 0.15 {}
