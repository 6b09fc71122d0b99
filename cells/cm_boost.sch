v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_boost: push-pull level current stage at the pad} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VDDQ}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=M}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=L}
C {ipin.sym} -200 -100 0 0 {name=p6 lab=EN}
C {ipin.sym} -200 -80 0 0 {name=p7 lab=VBN}
C {ipin.sym} -200 -60 0 0 {name=p8 lab=VBP}
C {ipin.sym} -200 -40 0 0 {name=p9 lab=C0_0}
C {ipin.sym} -200 -20 0 0 {name=p10 lab=C0_1}
C {ipin.sym} -200 0 0 0 {name=p11 lab=C0_2}
C {ipin.sym} -200 20 0 0 {name=p12 lab=C0_3}
C {ipin.sym} -200 40 0 0 {name=p13 lab=C0_4}
C {ipin.sym} -200 60 0 0 {name=p14 lab=C0_5}
C {ipin.sym} -200 80 0 0 {name=p15 lab=C0_6}
C {ipin.sym} -200 100 0 0 {name=p16 lab=C1_0}
C {ipin.sym} -200 120 0 0 {name=p17 lab=C1_1}
C {ipin.sym} -200 140 0 0 {name=p18 lab=C1_2}
C {ipin.sym} -200 160 0 0 {name=p19 lab=C1_3}
C {ipin.sym} -200 180 0 0 {name=p20 lab=C1_4}
C {ipin.sym} -200 200 0 0 {name=p21 lab=C1_5}
C {ipin.sym} -200 220 0 0 {name=p22 lab=C1_6}
C {ipin.sym} -200 240 0 0 {name=p23 lab=C2_0}
C {ipin.sym} -200 260 0 0 {name=p24 lab=C2_1}
C {ipin.sym} -200 280 0 0 {name=p25 lab=C2_2}
C {ipin.sym} -200 300 0 0 {name=p26 lab=C2_3}
C {ipin.sym} -200 320 0 0 {name=p27 lab=C2_4}
C {ipin.sym} -200 340 0 0 {name=p28 lab=C2_5}
C {ipin.sym} -200 360 0 0 {name=p29 lab=C2_6}
C {ipin.sym} -200 380 0 0 {name=p30 lab=C3_0}
C {ipin.sym} -200 400 0 0 {name=p31 lab=C3_1}
C {ipin.sym} -200 420 0 0 {name=p32 lab=C3_2}
C {ipin.sym} -200 440 0 0 {name=p33 lab=C3_3}
C {ipin.sym} -200 460 0 0 {name=p34 lab=C3_4}
C {ipin.sym} -200 480 0 0 {name=p35 lab=C3_5}
C {ipin.sym} -200 500 0 0 {name=p36 lab=C3_6}
C {iopin.sym} -200 520 0 0 {name=p37 lab=PAD}
C {asap7/pfet.sym} 200 0 0 0 {name=N1 model=pmos_rvt nfin=12}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=MN}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=M}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {12 fins: drives 42 fins of upper-rank pass gates} 260 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 0 0 0 {name=N2 model=nmos_rvt nfin=8}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=MN}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=M}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VSS}
T {8 fins: P/N 3:2} 660 -20 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 0 0 0 {name=N3 model=pmos_rvt nfin=12}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=LN}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=L}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDD}
T {12 fins: drives 44 fins of lower-rank pass gates} 1060 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 0 0 0 {name=N4 model=nmos_rvt nfin=8}
C {lab_pin.sym} 1420 -30 0 0 {name=l13 lab=LN}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=L}
C {lab_pin.sym} 1420 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=VSS}
T {8 fins: P/N 3:2} 1460 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 0 0 0 {name=N5 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 lab=LOW0}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=LN}
C {lab_pin.sym} 1820 30 0 0 {name=l19 lab=C0_0}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=VSS}
T {1 fins: level 0 code bit} 1860 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 0 0 0 {name=N6 model=nmos_slvt nfin=1}
C {lab_pin.sym} 2220 -30 0 0 {name=l21 lab=LOW0}
C {lab_pin.sym} 2180 0 0 0 {name=l22 lab=L}
C {lab_pin.sym} 2220 30 0 0 {name=l23 lab=C1_0}
C {lab_pin.sym} 2220 0 0 0 {name=l24 lab=VSS}
T {1 fins: level 1 code bit} 2260 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2600 0 0 0 {name=N7 model=nmos_slvt nfin=1}
C {lab_pin.sym} 2620 -30 0 0 {name=l25 lab=HIGH0}
C {lab_pin.sym} 2580 0 0 0 {name=l26 lab=LN}
C {lab_pin.sym} 2620 30 0 0 {name=l27 lab=C2_0}
C {lab_pin.sym} 2620 0 0 0 {name=l28 lab=VSS}
T {1 fins: level 2 code bit} 2660 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3000 0 0 0 {name=N8 model=nmos_slvt nfin=1}
C {lab_pin.sym} 3020 -30 0 0 {name=l29 lab=HIGH0}
C {lab_pin.sym} 2980 0 0 0 {name=l30 lab=L}
C {lab_pin.sym} 3020 30 0 0 {name=l31 lab=C3_0}
C {lab_pin.sym} 3020 0 0 0 {name=l32 lab=VSS}
T {1 fins: level 3 code bit} 3060 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 200 0 0 {name=N9 model=nmos_slvt nfin=2}
C {lab_pin.sym} 220 170 0 0 {name=l33 lab=MAG0}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=MN}
C {lab_pin.sym} 220 230 0 0 {name=l35 lab=LOW0}
C {lab_pin.sym} 220 200 0 0 {name=l36 lab=VSS}
T {2 fins: picks levels 0 and 1 on M low} 260 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 200 0 0 {name=N10 model=nmos_slvt nfin=2}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=MAG0}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=M}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=HIGH0}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VSS}
T {2 fins: picks levels 2 and 3 on M high} 660 180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 200 0 0 {name=N11 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1020 170 0 0 {name=l41 lab=MAG0}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=MAGN0}
C {lab_pin.sym} 1020 230 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l44 lab=VDD}
T {1 fin: keeper restores the high level} 1060 180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 200 0 0 {name=N12 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1420 170 0 0 {name=l45 lab=MAGN0}
C {lab_pin.sym} 1380 200 0 0 {name=l46 lab=MAG0}
C {lab_pin.sym} 1420 230 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1420 200 0 0 {name=l48 lab=VDD}
T {1 fins: drives the gating of bit 0} 1460 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 200 0 0 {name=N13 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1820 170 0 0 {name=l49 lab=MAGN0}
C {lab_pin.sym} 1780 200 0 0 {name=l50 lab=MAG0}
C {lab_pin.sym} 1820 230 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l52 lab=VSS}
T {1 fins: low threshold for the pass level} 1860 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 200 0 0 {name=N14 model=nmos_slvt nfin=1}
C {lab_pin.sym} 2220 170 0 0 {name=l53 lab=LOW1}
C {lab_pin.sym} 2180 200 0 0 {name=l54 lab=LN}
C {lab_pin.sym} 2220 230 0 0 {name=l55 lab=C0_1}
C {lab_pin.sym} 2220 200 0 0 {name=l56 lab=VSS}
T {1 fins: level 0 code bit} 2260 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2600 200 0 0 {name=N15 model=nmos_slvt nfin=1}
C {lab_pin.sym} 2620 170 0 0 {name=l57 lab=LOW1}
C {lab_pin.sym} 2580 200 0 0 {name=l58 lab=L}
C {lab_pin.sym} 2620 230 0 0 {name=l59 lab=C1_1}
C {lab_pin.sym} 2620 200 0 0 {name=l60 lab=VSS}
T {1 fins: level 1 code bit} 2660 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3000 200 0 0 {name=N16 model=nmos_slvt nfin=1}
C {lab_pin.sym} 3020 170 0 0 {name=l61 lab=HIGH1}
C {lab_pin.sym} 2980 200 0 0 {name=l62 lab=LN}
C {lab_pin.sym} 3020 230 0 0 {name=l63 lab=C2_1}
C {lab_pin.sym} 3020 200 0 0 {name=l64 lab=VSS}
T {1 fins: level 2 code bit} 3060 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 400 0 0 {name=N17 model=nmos_slvt nfin=1}
C {lab_pin.sym} 220 370 0 0 {name=l65 lab=HIGH1}
C {lab_pin.sym} 180 400 0 0 {name=l66 lab=L}
C {lab_pin.sym} 220 430 0 0 {name=l67 lab=C3_1}
C {lab_pin.sym} 220 400 0 0 {name=l68 lab=VSS}
T {1 fins: level 3 code bit} 260 380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 400 0 0 {name=N18 model=nmos_slvt nfin=2}
C {lab_pin.sym} 620 370 0 0 {name=l69 lab=MAG1}
C {lab_pin.sym} 580 400 0 0 {name=l70 lab=MN}
C {lab_pin.sym} 620 430 0 0 {name=l71 lab=LOW1}
C {lab_pin.sym} 620 400 0 0 {name=l72 lab=VSS}
T {2 fins: picks levels 0 and 1 on M low} 660 380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 400 0 0 {name=N19 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1020 370 0 0 {name=l73 lab=MAG1}
C {lab_pin.sym} 980 400 0 0 {name=l74 lab=M}
C {lab_pin.sym} 1020 430 0 0 {name=l75 lab=HIGH1}
C {lab_pin.sym} 1020 400 0 0 {name=l76 lab=VSS}
T {2 fins: picks levels 2 and 3 on M high} 1060 380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 400 0 0 {name=N20 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1420 370 0 0 {name=l77 lab=MAG1}
C {lab_pin.sym} 1380 400 0 0 {name=l78 lab=MAGN1}
C {lab_pin.sym} 1420 430 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1420 400 0 0 {name=l80 lab=VDD}
T {1 fin: keeper restores the high level} 1460 380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 400 0 0 {name=N21 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1820 370 0 0 {name=l81 lab=MAGN1}
C {lab_pin.sym} 1780 400 0 0 {name=l82 lab=MAG1}
C {lab_pin.sym} 1820 430 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1820 400 0 0 {name=l84 lab=VDD}
T {1 fins: drives the gating of bit 1} 1860 380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 400 0 0 {name=N22 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2220 370 0 0 {name=l85 lab=MAGN1}
C {lab_pin.sym} 2180 400 0 0 {name=l86 lab=MAG1}
C {lab_pin.sym} 2220 430 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2220 400 0 0 {name=l88 lab=VSS}
T {1 fins: low threshold for the pass level} 2260 380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2600 400 0 0 {name=N23 model=nmos_slvt nfin=2}
C {lab_pin.sym} 2620 370 0 0 {name=l89 lab=LOW2}
C {lab_pin.sym} 2580 400 0 0 {name=l90 lab=LN}
C {lab_pin.sym} 2620 430 0 0 {name=l91 lab=C0_2}
C {lab_pin.sym} 2620 400 0 0 {name=l92 lab=VSS}
T {2 fins: level 0 code bit} 2660 380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3000 400 0 0 {name=N24 model=nmos_slvt nfin=2}
C {lab_pin.sym} 3020 370 0 0 {name=l93 lab=LOW2}
C {lab_pin.sym} 2980 400 0 0 {name=l94 lab=L}
C {lab_pin.sym} 3020 430 0 0 {name=l95 lab=C1_2}
C {lab_pin.sym} 3020 400 0 0 {name=l96 lab=VSS}
T {2 fins: level 1 code bit} 3060 380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 600 0 0 {name=N25 model=nmos_slvt nfin=2}
C {lab_pin.sym} 220 570 0 0 {name=l97 lab=HIGH2}
C {lab_pin.sym} 180 600 0 0 {name=l98 lab=LN}
C {lab_pin.sym} 220 630 0 0 {name=l99 lab=C2_2}
C {lab_pin.sym} 220 600 0 0 {name=l100 lab=VSS}
T {2 fins: level 2 code bit} 260 580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 600 0 0 {name=N26 model=nmos_slvt nfin=2}
C {lab_pin.sym} 620 570 0 0 {name=l101 lab=HIGH2}
C {lab_pin.sym} 580 600 0 0 {name=l102 lab=L}
C {lab_pin.sym} 620 630 0 0 {name=l103 lab=C3_2}
C {lab_pin.sym} 620 600 0 0 {name=l104 lab=VSS}
T {2 fins: level 3 code bit} 660 580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 600 0 0 {name=N27 model=nmos_slvt nfin=3}
C {lab_pin.sym} 1020 570 0 0 {name=l105 lab=MAG2}
C {lab_pin.sym} 980 600 0 0 {name=l106 lab=MN}
C {lab_pin.sym} 1020 630 0 0 {name=l107 lab=LOW2}
C {lab_pin.sym} 1020 600 0 0 {name=l108 lab=VSS}
T {3 fins: picks levels 0 and 1 on M low} 1060 580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 600 0 0 {name=N28 model=nmos_slvt nfin=3}
C {lab_pin.sym} 1420 570 0 0 {name=l109 lab=MAG2}
C {lab_pin.sym} 1380 600 0 0 {name=l110 lab=M}
C {lab_pin.sym} 1420 630 0 0 {name=l111 lab=HIGH2}
C {lab_pin.sym} 1420 600 0 0 {name=l112 lab=VSS}
T {3 fins: picks levels 2 and 3 on M high} 1460 580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 600 0 0 {name=N29 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1820 570 0 0 {name=l113 lab=MAG2}
C {lab_pin.sym} 1780 600 0 0 {name=l114 lab=MAGN2}
C {lab_pin.sym} 1820 630 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1820 600 0 0 {name=l116 lab=VDD}
T {1 fin: keeper restores the high level} 1860 580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2200 600 0 0 {name=N30 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2220 570 0 0 {name=l117 lab=MAGN2}
C {lab_pin.sym} 2180 600 0 0 {name=l118 lab=MAG2}
C {lab_pin.sym} 2220 630 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 2220 600 0 0 {name=l120 lab=VDD}
T {2 fins: drives the gating of bit 2} 2260 580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2600 600 0 0 {name=N31 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2620 570 0 0 {name=l121 lab=MAGN2}
C {lab_pin.sym} 2580 600 0 0 {name=l122 lab=MAG2}
C {lab_pin.sym} 2620 630 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 2620 600 0 0 {name=l124 lab=VSS}
T {2 fins: low threshold for the pass level} 2660 580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3000 600 0 0 {name=N32 model=nmos_slvt nfin=3}
C {lab_pin.sym} 3020 570 0 0 {name=l125 lab=LOW3}
C {lab_pin.sym} 2980 600 0 0 {name=l126 lab=LN}
C {lab_pin.sym} 3020 630 0 0 {name=l127 lab=C0_3}
C {lab_pin.sym} 3020 600 0 0 {name=l128 lab=VSS}
T {3 fins: level 0 code bit} 3060 580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 800 0 0 {name=N33 model=nmos_slvt nfin=3}
C {lab_pin.sym} 220 770 0 0 {name=l129 lab=LOW3}
C {lab_pin.sym} 180 800 0 0 {name=l130 lab=L}
C {lab_pin.sym} 220 830 0 0 {name=l131 lab=C1_3}
C {lab_pin.sym} 220 800 0 0 {name=l132 lab=VSS}
T {3 fins: level 1 code bit} 260 780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 800 0 0 {name=N34 model=nmos_slvt nfin=3}
C {lab_pin.sym} 620 770 0 0 {name=l133 lab=HIGH3}
C {lab_pin.sym} 580 800 0 0 {name=l134 lab=LN}
C {lab_pin.sym} 620 830 0 0 {name=l135 lab=C2_3}
C {lab_pin.sym} 620 800 0 0 {name=l136 lab=VSS}
T {3 fins: level 2 code bit} 660 780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 800 0 0 {name=N35 model=nmos_slvt nfin=3}
C {lab_pin.sym} 1020 770 0 0 {name=l137 lab=HIGH3}
C {lab_pin.sym} 980 800 0 0 {name=l138 lab=L}
C {lab_pin.sym} 1020 830 0 0 {name=l139 lab=C3_3}
C {lab_pin.sym} 1020 800 0 0 {name=l140 lab=VSS}
T {3 fins: level 3 code bit} 1060 780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 800 0 0 {name=N36 model=nmos_slvt nfin=5}
C {lab_pin.sym} 1420 770 0 0 {name=l141 lab=MAG3}
C {lab_pin.sym} 1380 800 0 0 {name=l142 lab=MN}
C {lab_pin.sym} 1420 830 0 0 {name=l143 lab=LOW3}
C {lab_pin.sym} 1420 800 0 0 {name=l144 lab=VSS}
T {5 fins: picks levels 0 and 1 on M low} 1460 780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 800 0 0 {name=N37 model=nmos_slvt nfin=5}
C {lab_pin.sym} 1820 770 0 0 {name=l145 lab=MAG3}
C {lab_pin.sym} 1780 800 0 0 {name=l146 lab=M}
C {lab_pin.sym} 1820 830 0 0 {name=l147 lab=HIGH3}
C {lab_pin.sym} 1820 800 0 0 {name=l148 lab=VSS}
T {5 fins: picks levels 2 and 3 on M high} 1860 780 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2200 800 0 0 {name=N38 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2220 770 0 0 {name=l149 lab=MAG3}
C {lab_pin.sym} 2180 800 0 0 {name=l150 lab=MAGN3}
C {lab_pin.sym} 2220 830 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 2220 800 0 0 {name=l152 lab=VDD}
T {1 fin: keeper restores the high level} 2260 780 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2600 800 0 0 {name=N39 model=pmos_rvt nfin=4}
C {lab_pin.sym} 2620 770 0 0 {name=l153 lab=MAGN3}
C {lab_pin.sym} 2580 800 0 0 {name=l154 lab=MAG3}
C {lab_pin.sym} 2620 830 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 2620 800 0 0 {name=l156 lab=VDD}
T {4 fins: drives the gating of bit 3} 2660 780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3000 800 0 0 {name=N40 model=nmos_rvt nfin=5}
C {lab_pin.sym} 3020 770 0 0 {name=l157 lab=MAGN3}
C {lab_pin.sym} 2980 800 0 0 {name=l158 lab=MAG3}
C {lab_pin.sym} 3020 830 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 3020 800 0 0 {name=l160 lab=VSS}
T {5 fins: low threshold for the pass level} 3060 780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 1000 0 0 {name=N41 model=nmos_slvt nfin=4}
C {lab_pin.sym} 220 970 0 0 {name=l161 lab=LOW4}
C {lab_pin.sym} 180 1000 0 0 {name=l162 lab=LN}
C {lab_pin.sym} 220 1030 0 0 {name=l163 lab=C0_4}
C {lab_pin.sym} 220 1000 0 0 {name=l164 lab=VSS}
T {4 fins: level 0 code bit} 260 980 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 1000 0 0 {name=N42 model=nmos_slvt nfin=4}
C {lab_pin.sym} 620 970 0 0 {name=l165 lab=LOW4}
C {lab_pin.sym} 580 1000 0 0 {name=l166 lab=L}
C {lab_pin.sym} 620 1030 0 0 {name=l167 lab=C1_4}
C {lab_pin.sym} 620 1000 0 0 {name=l168 lab=VSS}
T {4 fins: level 1 code bit} 660 980 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 1000 0 0 {name=N43 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1020 970 0 0 {name=l169 lab=HIGH4}
C {lab_pin.sym} 980 1000 0 0 {name=l170 lab=LN}
C {lab_pin.sym} 1020 1030 0 0 {name=l171 lab=C2_4}
C {lab_pin.sym} 1020 1000 0 0 {name=l172 lab=VSS}
T {4 fins: level 2 code bit} 1060 980 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 1000 0 0 {name=N44 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1420 970 0 0 {name=l173 lab=HIGH4}
C {lab_pin.sym} 1380 1000 0 0 {name=l174 lab=L}
C {lab_pin.sym} 1420 1030 0 0 {name=l175 lab=C3_4}
C {lab_pin.sym} 1420 1000 0 0 {name=l176 lab=VSS}
T {4 fins: level 3 code bit} 1460 980 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 1000 0 0 {name=N45 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1820 970 0 0 {name=l177 lab=MAG4}
C {lab_pin.sym} 1780 1000 0 0 {name=l178 lab=MN}
C {lab_pin.sym} 1820 1030 0 0 {name=l179 lab=LOW4}
C {lab_pin.sym} 1820 1000 0 0 {name=l180 lab=VSS}
T {8 fins: picks levels 0 and 1 on M low} 1860 980 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 1000 0 0 {name=N46 model=nmos_slvt nfin=8}
C {lab_pin.sym} 2220 970 0 0 {name=l181 lab=MAG4}
C {lab_pin.sym} 2180 1000 0 0 {name=l182 lab=M}
C {lab_pin.sym} 2220 1030 0 0 {name=l183 lab=HIGH4}
C {lab_pin.sym} 2220 1000 0 0 {name=l184 lab=VSS}
T {8 fins: picks levels 2 and 3 on M high} 2260 980 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2600 1000 0 0 {name=N47 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2620 970 0 0 {name=l185 lab=MAG4}
C {lab_pin.sym} 2580 1000 0 0 {name=l186 lab=MAGN4}
C {lab_pin.sym} 2620 1030 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 2620 1000 0 0 {name=l188 lab=VDD}
T {1 fin: keeper restores the high level} 2660 980 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3000 1000 0 0 {name=N48 model=pmos_rvt nfin=8}
C {lab_pin.sym} 3020 970 0 0 {name=l189 lab=MAGN4}
C {lab_pin.sym} 2980 1000 0 0 {name=l190 lab=MAG4}
C {lab_pin.sym} 3020 1030 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 3020 1000 0 0 {name=l192 lab=VDD}
T {8 fins: drives the gating of bit 4} 3060 980 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 1200 0 0 {name=N49 model=nmos_rvt nfin=10}
C {lab_pin.sym} 220 1170 0 0 {name=l193 lab=MAGN4}
C {lab_pin.sym} 180 1200 0 0 {name=l194 lab=MAG4}
C {lab_pin.sym} 220 1230 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 220 1200 0 0 {name=l196 lab=VSS}
T {10 fins: low threshold for the pass level} 260 1180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 1200 0 0 {name=N50 model=nmos_slvt nfin=8}
C {lab_pin.sym} 620 1170 0 0 {name=l197 lab=LOW5}
C {lab_pin.sym} 580 1200 0 0 {name=l198 lab=LN}
C {lab_pin.sym} 620 1230 0 0 {name=l199 lab=C0_5}
C {lab_pin.sym} 620 1200 0 0 {name=l200 lab=VSS}
T {8 fins: level 0 code bit} 660 1180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 1200 0 0 {name=N51 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1020 1170 0 0 {name=l201 lab=LOW5}
C {lab_pin.sym} 980 1200 0 0 {name=l202 lab=L}
C {lab_pin.sym} 1020 1230 0 0 {name=l203 lab=C1_5}
C {lab_pin.sym} 1020 1200 0 0 {name=l204 lab=VSS}
T {8 fins: level 1 code bit} 1060 1180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 1200 0 0 {name=N52 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1420 1170 0 0 {name=l205 lab=HIGH5}
C {lab_pin.sym} 1380 1200 0 0 {name=l206 lab=LN}
C {lab_pin.sym} 1420 1230 0 0 {name=l207 lab=C2_5}
C {lab_pin.sym} 1420 1200 0 0 {name=l208 lab=VSS}
T {8 fins: level 2 code bit} 1460 1180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 1200 0 0 {name=N53 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1820 1170 0 0 {name=l209 lab=HIGH5}
C {lab_pin.sym} 1780 1200 0 0 {name=l210 lab=L}
C {lab_pin.sym} 1820 1230 0 0 {name=l211 lab=C3_5}
C {lab_pin.sym} 1820 1200 0 0 {name=l212 lab=VSS}
T {8 fins: level 3 code bit} 1860 1180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 1200 0 0 {name=N54 model=nmos_slvt nfin=16}
C {lab_pin.sym} 2220 1170 0 0 {name=l213 lab=MAG5}
C {lab_pin.sym} 2180 1200 0 0 {name=l214 lab=MN}
C {lab_pin.sym} 2220 1230 0 0 {name=l215 lab=LOW5}
C {lab_pin.sym} 2220 1200 0 0 {name=l216 lab=VSS}
T {16 fins: picks levels 0 and 1 on M low} 2260 1180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2600 1200 0 0 {name=N55 model=nmos_slvt nfin=16}
C {lab_pin.sym} 2620 1170 0 0 {name=l217 lab=MAG5}
C {lab_pin.sym} 2580 1200 0 0 {name=l218 lab=M}
C {lab_pin.sym} 2620 1230 0 0 {name=l219 lab=HIGH5}
C {lab_pin.sym} 2620 1200 0 0 {name=l220 lab=VSS}
T {16 fins: picks levels 2 and 3 on M high} 2660 1180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3000 1200 0 0 {name=N56 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3020 1170 0 0 {name=l221 lab=MAG5}
C {lab_pin.sym} 2980 1200 0 0 {name=l222 lab=MAGN5}
C {lab_pin.sym} 3020 1230 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 3020 1200 0 0 {name=l224 lab=VDD}
T {1 fin: keeper restores the high level} 3060 1180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 1400 0 0 {name=N57 model=pmos_rvt nfin=16}
C {lab_pin.sym} 220 1370 0 0 {name=l225 lab=MAGN5}
C {lab_pin.sym} 180 1400 0 0 {name=l226 lab=MAG5}
C {lab_pin.sym} 220 1430 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 220 1400 0 0 {name=l228 lab=VDD}
T {16 fins: drives the gating of bit 5} 260 1380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 1400 0 0 {name=N58 model=nmos_rvt nfin=20}
C {lab_pin.sym} 620 1370 0 0 {name=l229 lab=MAGN5}
C {lab_pin.sym} 580 1400 0 0 {name=l230 lab=MAG5}
C {lab_pin.sym} 620 1430 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 620 1400 0 0 {name=l232 lab=VSS}
T {20 fins: low threshold for the pass level} 660 1380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 1400 0 0 {name=N59 model=nmos_slvt nfin=3}
C {lab_pin.sym} 1020 1370 0 0 {name=l233 lab=LOW6}
C {lab_pin.sym} 980 1400 0 0 {name=l234 lab=LN}
C {lab_pin.sym} 1020 1430 0 0 {name=l235 lab=C0_6}
C {lab_pin.sym} 1020 1400 0 0 {name=l236 lab=VSS}
T {3 fins: level 0 code bit} 1060 1380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 1400 0 0 {name=N60 model=nmos_slvt nfin=3}
C {lab_pin.sym} 1420 1370 0 0 {name=l237 lab=LOW6}
C {lab_pin.sym} 1380 1400 0 0 {name=l238 lab=L}
C {lab_pin.sym} 1420 1430 0 0 {name=l239 lab=C1_6}
C {lab_pin.sym} 1420 1400 0 0 {name=l240 lab=VSS}
T {3 fins: level 1 code bit} 1460 1380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 1400 0 0 {name=N61 model=nmos_slvt nfin=3}
C {lab_pin.sym} 1820 1370 0 0 {name=l241 lab=HIGH6}
C {lab_pin.sym} 1780 1400 0 0 {name=l242 lab=LN}
C {lab_pin.sym} 1820 1430 0 0 {name=l243 lab=C2_6}
C {lab_pin.sym} 1820 1400 0 0 {name=l244 lab=VSS}
T {3 fins: level 2 code bit} 1860 1380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 1400 0 0 {name=N62 model=nmos_slvt nfin=3}
C {lab_pin.sym} 2220 1370 0 0 {name=l245 lab=HIGH6}
C {lab_pin.sym} 2180 1400 0 0 {name=l246 lab=L}
C {lab_pin.sym} 2220 1430 0 0 {name=l247 lab=C3_6}
C {lab_pin.sym} 2220 1400 0 0 {name=l248 lab=VSS}
T {3 fins: level 3 code bit} 2260 1380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2600 1400 0 0 {name=N63 model=nmos_slvt nfin=6}
C {lab_pin.sym} 2620 1370 0 0 {name=l249 lab=SIGN}
C {lab_pin.sym} 2580 1400 0 0 {name=l250 lab=MN}
C {lab_pin.sym} 2620 1430 0 0 {name=l251 lab=LOW6}
C {lab_pin.sym} 2620 1400 0 0 {name=l252 lab=VSS}
T {6 fins: picks levels 0 and 1 on M low} 2660 1380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3000 1400 0 0 {name=N64 model=nmos_slvt nfin=6}
C {lab_pin.sym} 3020 1370 0 0 {name=l253 lab=SIGN}
C {lab_pin.sym} 2980 1400 0 0 {name=l254 lab=M}
C {lab_pin.sym} 3020 1430 0 0 {name=l255 lab=HIGH6}
C {lab_pin.sym} 3020 1400 0 0 {name=l256 lab=VSS}
T {6 fins: picks levels 2 and 3 on M high} 3060 1380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 1600 0 0 {name=N65 model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 1570 0 0 {name=l257 lab=SIGN}
C {lab_pin.sym} 180 1600 0 0 {name=l258 lab=SIGNN}
C {lab_pin.sym} 220 1630 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 220 1600 0 0 {name=l260 lab=VDD}
T {1 fin: keeper restores the high level} 260 1580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 1600 0 0 {name=N66 model=pmos_rvt nfin=6}
C {lab_pin.sym} 620 1570 0 0 {name=l261 lab=SIGNN}
C {lab_pin.sym} 580 1600 0 0 {name=l262 lab=SIGN}
C {lab_pin.sym} 620 1630 0 0 {name=l263 lab=VDD}
C {lab_pin.sym} 620 1600 0 0 {name=l264 lab=VDD}
T {6 fins: drives the gating of bit 6} 660 1580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 1600 0 0 {name=N67 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1020 1570 0 0 {name=l265 lab=SIGNN}
C {lab_pin.sym} 980 1600 0 0 {name=l266 lab=SIGN}
C {lab_pin.sym} 1020 1630 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 1020 1600 0 0 {name=l268 lab=VSS}
T {4 fins: low threshold for the pass level} 1060 1580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 1600 0 0 {name=N68 model=pmos_rvt nfin=12}
C {lab_pin.sym} 1420 1570 0 0 {name=l269 lab=SINKOFF}
C {lab_pin.sym} 1380 1600 0 0 {name=l270 lab=SIGNN}
C {lab_pin.sym} 1420 1630 0 0 {name=l271 lab=VDD}
C {lab_pin.sym} 1420 1600 0 0 {name=l272 lab=VDD}
T {12 fins: drives 144 fins of sink NOR inputs} 1460 1580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 1600 0 0 {name=N69 model=pmos_rvt nfin=12}
C {lab_pin.sym} 1820 1570 0 0 {name=l273 lab=SINKOFF}
C {lab_pin.sym} 1780 1600 0 0 {name=l274 lab=EN}
C {lab_pin.sym} 1820 1630 0 0 {name=l275 lab=VDD}
C {lab_pin.sym} 1820 1600 0 0 {name=l276 lab=VDD}
T {12 fins: same} 1860 1580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 1600 0 0 {name=N70 model=nmos_rvt nfin=12}
C {lab_pin.sym} 2220 1570 0 0 {name=l277 lab=SINKOFF}
C {lab_pin.sym} 2180 1600 0 0 {name=l278 lab=SIGNN}
C {lab_pin.sym} 2220 1630 0 0 {name=l279 lab=SINKOFFX}
C {lab_pin.sym} 2220 1600 0 0 {name=l280 lab=VSS}
T {12 fins: stacked pull-down} 2260 1580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2600 1600 0 0 {name=N71 model=nmos_rvt nfin=12}
C {lab_pin.sym} 2620 1570 0 0 {name=l281 lab=SINKOFFX}
C {lab_pin.sym} 2580 1600 0 0 {name=l282 lab=EN}
C {lab_pin.sym} 2620 1630 0 0 {name=l283 lab=VSS}
C {lab_pin.sym} 2620 1600 0 0 {name=l284 lab=VSS}
T {12 fins: stacked pull-down} 2660 1580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3000 1600 0 0 {name=N72 model=pmos_rvt nfin=8}
C {lab_pin.sym} 3020 1570 0 0 {name=l285 lab=PUSHN}
C {lab_pin.sym} 2980 1600 0 0 {name=l286 lab=SIGN}
C {lab_pin.sym} 3020 1630 0 0 {name=l287 lab=VDD}
C {lab_pin.sym} 3020 1600 0 0 {name=l288 lab=VDD}
T {8 fins: drives 48 TG fins and the PUSH inverter} 3060 1580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 1800 0 0 {name=N73 model=pmos_rvt nfin=8}
C {lab_pin.sym} 220 1770 0 0 {name=l289 lab=PUSHN}
C {lab_pin.sym} 180 1800 0 0 {name=l290 lab=EN}
C {lab_pin.sym} 220 1830 0 0 {name=l291 lab=VDD}
C {lab_pin.sym} 220 1800 0 0 {name=l292 lab=VDD}
T {8 fins: same} 260 1780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 1800 0 0 {name=N74 model=nmos_rvt nfin=8}
C {lab_pin.sym} 620 1770 0 0 {name=l293 lab=PUSHN}
C {lab_pin.sym} 580 1800 0 0 {name=l294 lab=SIGN}
C {lab_pin.sym} 620 1830 0 0 {name=l295 lab=PUSHNX}
C {lab_pin.sym} 620 1800 0 0 {name=l296 lab=VSS}
T {8 fins: stacked pull-down} 660 1780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 1800 0 0 {name=N75 model=nmos_rvt nfin=8}
C {lab_pin.sym} 1020 1770 0 0 {name=l297 lab=PUSHNX}
C {lab_pin.sym} 980 1800 0 0 {name=l298 lab=EN}
C {lab_pin.sym} 1020 1830 0 0 {name=l299 lab=VSS}
C {lab_pin.sym} 1020 1800 0 0 {name=l300 lab=VSS}
T {8 fins: stacked pull-down} 1060 1780 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 1800 0 0 {name=N76 model=pmos_rvt nfin=12}
C {lab_pin.sym} 1420 1770 0 0 {name=l301 lab=PUSH}
C {lab_pin.sym} 1380 1800 0 0 {name=l302 lab=PUSHN}
C {lab_pin.sym} 1420 1830 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} 1420 1800 0 0 {name=l304 lab=VDD}
T {12 fins: drives 48 TG fins and the pull-ups} 1460 1780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 1800 0 0 {name=N77 model=nmos_rvt nfin=8}
C {lab_pin.sym} 1820 1770 0 0 {name=l305 lab=PUSH}
C {lab_pin.sym} 1780 1800 0 0 {name=l306 lab=PUSHN}
C {lab_pin.sym} 1820 1830 0 0 {name=l307 lab=VSS}
C {lab_pin.sym} 1820 1800 0 0 {name=l308 lab=VSS}
T {8 fins: P/N 3:2} 1860 1780 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2200 1800 0 0 {name=N78 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2220 1770 0 0 {name=l309 lab=GNX0}
C {lab_pin.sym} 2180 1800 0 0 {name=l310 lab=SINKOFF}
C {lab_pin.sym} 2220 1830 0 0 {name=l311 lab=VDD}
C {lab_pin.sym} 2220 1800 0 0 {name=l312 lab=VDD}
T {2 fins: stacked, about FO5 into the sink switch} 2260 1780 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2600 1800 0 0 {name=N79 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2620 1770 0 0 {name=l313 lab=GN0}
C {lab_pin.sym} 2580 1800 0 0 {name=l314 lab=MAGN0}
C {lab_pin.sym} 2620 1830 0 0 {name=l315 lab=GNX0}
C {lab_pin.sym} 2620 1800 0 0 {name=l316 lab=VDD}
T {2 fins: data input next to the output} 2660 1780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3000 1800 0 0 {name=N80 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3020 1770 0 0 {name=l317 lab=GN0}
C {lab_pin.sym} 2980 1800 0 0 {name=l318 lab=MAGN0}
C {lab_pin.sym} 3020 1830 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 3020 1800 0 0 {name=l320 lab=VSS}
T {1 fins: turns 12 switch fins off} 3060 1780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 2000 0 0 {name=N81 model=nmos_rvt nfin=1}
C {lab_pin.sym} 220 1970 0 0 {name=l321 lab=GN0}
C {lab_pin.sym} 180 2000 0 0 {name=l322 lab=SINKOFF}
C {lab_pin.sym} 220 2030 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 220 2000 0 0 {name=l324 lab=VSS}
T {1 fins: holds the sink off} 260 1980 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 2000 0 0 {name=N82 model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 1970 0 0 {name=l325 lab=GP0}
C {lab_pin.sym} 580 2000 0 0 {name=l326 lab=PUSH}
C {lab_pin.sym} 620 2030 0 0 {name=l327 lab=MAGN0}
C {lab_pin.sym} 620 2000 0 0 {name=l328 lab=VSS}
T {1 fins: passes the push gate, 6 fins} 660 1980 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 2000 0 0 {name=N83 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1020 1970 0 0 {name=l329 lab=GP0}
C {lab_pin.sym} 980 2000 0 0 {name=l330 lab=PUSHN}
C {lab_pin.sym} 1020 2030 0 0 {name=l331 lab=MAGN0}
C {lab_pin.sym} 1020 2000 0 0 {name=l332 lab=VDD}
T {1 fins: same} 1060 1980 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 2000 0 0 {name=N84 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1420 1970 0 0 {name=l333 lab=GP0}
C {lab_pin.sym} 1380 2000 0 0 {name=l334 lab=PUSH}
C {lab_pin.sym} 1420 2030 0 0 {name=l335 lab=VDD}
C {lab_pin.sym} 1420 2000 0 0 {name=l336 lab=VDD}
T {1 fins: holds the push off} 1460 1980 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 2000 0 0 {name=N85 model=pmos_rvt nfin=4}
C {lab_pin.sym} 1820 1970 0 0 {name=l337 lab=GNX1}
C {lab_pin.sym} 1780 2000 0 0 {name=l338 lab=SINKOFF}
C {lab_pin.sym} 1820 2030 0 0 {name=l339 lab=VDD}
C {lab_pin.sym} 1820 2000 0 0 {name=l340 lab=VDD}
T {4 fins: stacked, about FO5 into the sink switch} 1860 1980 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2200 2000 0 0 {name=N86 model=pmos_rvt nfin=4}
C {lab_pin.sym} 2220 1970 0 0 {name=l341 lab=GN1}
C {lab_pin.sym} 2180 2000 0 0 {name=l342 lab=MAGN1}
C {lab_pin.sym} 2220 2030 0 0 {name=l343 lab=GNX1}
C {lab_pin.sym} 2220 2000 0 0 {name=l344 lab=VDD}
T {4 fins: data input next to the output} 2260 1980 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2600 2000 0 0 {name=N87 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2620 1970 0 0 {name=l345 lab=GN1}
C {lab_pin.sym} 2580 2000 0 0 {name=l346 lab=MAGN1}
C {lab_pin.sym} 2620 2030 0 0 {name=l347 lab=VSS}
C {lab_pin.sym} 2620 2000 0 0 {name=l348 lab=VSS}
T {2 fins: turns 24 switch fins off} 2660 1980 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3000 2000 0 0 {name=N88 model=nmos_rvt nfin=2}
C {lab_pin.sym} 3020 1970 0 0 {name=l349 lab=GN1}
C {lab_pin.sym} 2980 2000 0 0 {name=l350 lab=SINKOFF}
C {lab_pin.sym} 3020 2030 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 3020 2000 0 0 {name=l352 lab=VSS}
T {2 fins: holds the sink off} 3060 1980 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 2200 0 0 {name=N89 model=nmos_rvt nfin=2}
C {lab_pin.sym} 220 2170 0 0 {name=l353 lab=GP1}
C {lab_pin.sym} 180 2200 0 0 {name=l354 lab=PUSH}
C {lab_pin.sym} 220 2230 0 0 {name=l355 lab=MAGN1}
C {lab_pin.sym} 220 2200 0 0 {name=l356 lab=VSS}
T {2 fins: passes the push gate, 12 fins} 260 2180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 2200 0 0 {name=N90 model=pmos_rvt nfin=2}
C {lab_pin.sym} 620 2170 0 0 {name=l357 lab=GP1}
C {lab_pin.sym} 580 2200 0 0 {name=l358 lab=PUSHN}
C {lab_pin.sym} 620 2230 0 0 {name=l359 lab=MAGN1}
C {lab_pin.sym} 620 2200 0 0 {name=l360 lab=VDD}
T {2 fins: same} 660 2180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 2200 0 0 {name=N91 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1020 2170 0 0 {name=l361 lab=GP1}
C {lab_pin.sym} 980 2200 0 0 {name=l362 lab=PUSH}
C {lab_pin.sym} 1020 2230 0 0 {name=l363 lab=VDD}
C {lab_pin.sym} 1020 2200 0 0 {name=l364 lab=VDD}
T {1 fins: holds the push off} 1060 2180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 2200 0 0 {name=N92 model=pmos_rvt nfin=6}
C {lab_pin.sym} 1420 2170 0 0 {name=l365 lab=GNX2}
C {lab_pin.sym} 1380 2200 0 0 {name=l366 lab=SINKOFF}
C {lab_pin.sym} 1420 2230 0 0 {name=l367 lab=VDD}
C {lab_pin.sym} 1420 2200 0 0 {name=l368 lab=VDD}
T {6 fins: stacked, about FO5 into the sink switch} 1460 2180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 2200 0 0 {name=N93 model=pmos_rvt nfin=6}
C {lab_pin.sym} 1820 2170 0 0 {name=l369 lab=GN2}
C {lab_pin.sym} 1780 2200 0 0 {name=l370 lab=MAGN2}
C {lab_pin.sym} 1820 2230 0 0 {name=l371 lab=GNX2}
C {lab_pin.sym} 1820 2200 0 0 {name=l372 lab=VDD}
T {6 fins: data input next to the output} 1860 2180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 2200 0 0 {name=N94 model=nmos_rvt nfin=3}
C {lab_pin.sym} 2220 2170 0 0 {name=l373 lab=GN2}
C {lab_pin.sym} 2180 2200 0 0 {name=l374 lab=MAGN2}
C {lab_pin.sym} 2220 2230 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 2220 2200 0 0 {name=l376 lab=VSS}
T {3 fins: turns 48 switch fins off} 2260 2180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2600 2200 0 0 {name=N95 model=nmos_rvt nfin=3}
C {lab_pin.sym} 2620 2170 0 0 {name=l377 lab=GN2}
C {lab_pin.sym} 2580 2200 0 0 {name=l378 lab=SINKOFF}
C {lab_pin.sym} 2620 2230 0 0 {name=l379 lab=VSS}
C {lab_pin.sym} 2620 2200 0 0 {name=l380 lab=VSS}
T {3 fins: holds the sink off} 2660 2180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3000 2200 0 0 {name=N96 model=nmos_rvt nfin=3}
C {lab_pin.sym} 3020 2170 0 0 {name=l381 lab=GP2}
C {lab_pin.sym} 2980 2200 0 0 {name=l382 lab=PUSH}
C {lab_pin.sym} 3020 2230 0 0 {name=l383 lab=MAGN2}
C {lab_pin.sym} 3020 2200 0 0 {name=l384 lab=VSS}
T {3 fins: passes the push gate, 24 fins} 3060 2180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 2400 0 0 {name=N97 model=pmos_rvt nfin=3}
C {lab_pin.sym} 220 2370 0 0 {name=l385 lab=GP2}
C {lab_pin.sym} 180 2400 0 0 {name=l386 lab=PUSHN}
C {lab_pin.sym} 220 2430 0 0 {name=l387 lab=MAGN2}
C {lab_pin.sym} 220 2400 0 0 {name=l388 lab=VDD}
T {3 fins: same} 260 2380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 2400 0 0 {name=N98 model=pmos_rvt nfin=1}
C {lab_pin.sym} 620 2370 0 0 {name=l389 lab=GP2}
C {lab_pin.sym} 580 2400 0 0 {name=l390 lab=PUSH}
C {lab_pin.sym} 620 2430 0 0 {name=l391 lab=VDD}
C {lab_pin.sym} 620 2400 0 0 {name=l392 lab=VDD}
T {1 fins: holds the push off} 660 2380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 2400 0 0 {name=N99 model=pmos_rvt nfin=12}
C {lab_pin.sym} 1020 2370 0 0 {name=l393 lab=GNX3}
C {lab_pin.sym} 980 2400 0 0 {name=l394 lab=SINKOFF}
C {lab_pin.sym} 1020 2430 0 0 {name=l395 lab=VDD}
C {lab_pin.sym} 1020 2400 0 0 {name=l396 lab=VDD}
T {12 fins: stacked, about FO5 into the sink switch} 1060 2380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 2400 0 0 {name=N100 model=pmos_rvt nfin=12}
C {lab_pin.sym} 1420 2370 0 0 {name=l397 lab=GN3}
C {lab_pin.sym} 1380 2400 0 0 {name=l398 lab=MAGN3}
C {lab_pin.sym} 1420 2430 0 0 {name=l399 lab=GNX3}
C {lab_pin.sym} 1420 2400 0 0 {name=l400 lab=VDD}
T {12 fins: data input next to the output} 1460 2380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 2400 0 0 {name=N101 model=nmos_rvt nfin=6}
C {lab_pin.sym} 1820 2370 0 0 {name=l401 lab=GN3}
C {lab_pin.sym} 1780 2400 0 0 {name=l402 lab=MAGN3}
C {lab_pin.sym} 1820 2430 0 0 {name=l403 lab=VSS}
C {lab_pin.sym} 1820 2400 0 0 {name=l404 lab=VSS}
T {6 fins: turns 96 switch fins off} 1860 2380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 2400 0 0 {name=N102 model=nmos_rvt nfin=6}
C {lab_pin.sym} 2220 2370 0 0 {name=l405 lab=GN3}
C {lab_pin.sym} 2180 2400 0 0 {name=l406 lab=SINKOFF}
C {lab_pin.sym} 2220 2430 0 0 {name=l407 lab=VSS}
C {lab_pin.sym} 2220 2400 0 0 {name=l408 lab=VSS}
T {6 fins: holds the sink off} 2260 2380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2600 2400 0 0 {name=N103 model=nmos_rvt nfin=6}
C {lab_pin.sym} 2620 2370 0 0 {name=l409 lab=GP3}
C {lab_pin.sym} 2580 2400 0 0 {name=l410 lab=PUSH}
C {lab_pin.sym} 2620 2430 0 0 {name=l411 lab=MAGN3}
C {lab_pin.sym} 2620 2400 0 0 {name=l412 lab=VSS}
T {6 fins: passes the push gate, 48 fins} 2660 2380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3000 2400 0 0 {name=N104 model=pmos_rvt nfin=6}
C {lab_pin.sym} 3020 2370 0 0 {name=l413 lab=GP3}
C {lab_pin.sym} 2980 2400 0 0 {name=l414 lab=PUSHN}
C {lab_pin.sym} 3020 2430 0 0 {name=l415 lab=MAGN3}
C {lab_pin.sym} 3020 2400 0 0 {name=l416 lab=VDD}
T {6 fins: same} 3060 2380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 2600 0 0 {name=N105 model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 2570 0 0 {name=l417 lab=GP3}
C {lab_pin.sym} 180 2600 0 0 {name=l418 lab=PUSH}
C {lab_pin.sym} 220 2630 0 0 {name=l419 lab=VDD}
C {lab_pin.sym} 220 2600 0 0 {name=l420 lab=VDD}
T {1 fins: holds the push off} 260 2580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 2600 0 0 {name=N106 model=pmos_rvt nfin=24}
C {lab_pin.sym} 620 2570 0 0 {name=l421 lab=GNX4}
C {lab_pin.sym} 580 2600 0 0 {name=l422 lab=SINKOFF}
C {lab_pin.sym} 620 2630 0 0 {name=l423 lab=VDD}
C {lab_pin.sym} 620 2600 0 0 {name=l424 lab=VDD}
T {24 fins: stacked, about FO5 into the sink switch} 660 2580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 2600 0 0 {name=N107 model=pmos_rvt nfin=24}
C {lab_pin.sym} 1020 2570 0 0 {name=l425 lab=GN4}
C {lab_pin.sym} 980 2600 0 0 {name=l426 lab=MAGN4}
C {lab_pin.sym} 1020 2630 0 0 {name=l427 lab=GNX4}
C {lab_pin.sym} 1020 2600 0 0 {name=l428 lab=VDD}
T {24 fins: data input next to the output} 1060 2580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 2600 0 0 {name=N108 model=nmos_rvt nfin=12}
C {lab_pin.sym} 1420 2570 0 0 {name=l429 lab=GN4}
C {lab_pin.sym} 1380 2600 0 0 {name=l430 lab=MAGN4}
C {lab_pin.sym} 1420 2630 0 0 {name=l431 lab=VSS}
C {lab_pin.sym} 1420 2600 0 0 {name=l432 lab=VSS}
T {12 fins: turns 192 switch fins off} 1460 2580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 2600 0 0 {name=N109 model=nmos_rvt nfin=12}
C {lab_pin.sym} 1820 2570 0 0 {name=l433 lab=GN4}
C {lab_pin.sym} 1780 2600 0 0 {name=l434 lab=SINKOFF}
C {lab_pin.sym} 1820 2630 0 0 {name=l435 lab=VSS}
C {lab_pin.sym} 1820 2600 0 0 {name=l436 lab=VSS}
T {12 fins: holds the sink off} 1860 2580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 2600 0 0 {name=N110 model=nmos_rvt nfin=12}
C {lab_pin.sym} 2220 2570 0 0 {name=l437 lab=GP4}
C {lab_pin.sym} 2180 2600 0 0 {name=l438 lab=PUSH}
C {lab_pin.sym} 2220 2630 0 0 {name=l439 lab=MAGN4}
C {lab_pin.sym} 2220 2600 0 0 {name=l440 lab=VSS}
T {12 fins: passes the push gate, 96 fins} 2260 2580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2600 2600 0 0 {name=N111 model=pmos_rvt nfin=12}
C {lab_pin.sym} 2620 2570 0 0 {name=l441 lab=GP4}
C {lab_pin.sym} 2580 2600 0 0 {name=l442 lab=PUSHN}
C {lab_pin.sym} 2620 2630 0 0 {name=l443 lab=MAGN4}
C {lab_pin.sym} 2620 2600 0 0 {name=l444 lab=VDD}
T {12 fins: same} 2660 2580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3000 2600 0 0 {name=N112 model=pmos_rvt nfin=2}
C {lab_pin.sym} 3020 2570 0 0 {name=l445 lab=GP4}
C {lab_pin.sym} 2980 2600 0 0 {name=l446 lab=PUSH}
C {lab_pin.sym} 3020 2630 0 0 {name=l447 lab=VDD}
C {lab_pin.sym} 3020 2600 0 0 {name=l448 lab=VDD}
T {2 fins: holds the push off} 3060 2580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 2800 0 0 {name=N113 model=pmos_rvt nfin=48}
C {lab_pin.sym} 220 2770 0 0 {name=l449 lab=GNX5}
C {lab_pin.sym} 180 2800 0 0 {name=l450 lab=SINKOFF}
C {lab_pin.sym} 220 2830 0 0 {name=l451 lab=VDD}
C {lab_pin.sym} 220 2800 0 0 {name=l452 lab=VDD}
T {48 fins: stacked, about FO5 into the sink switch} 260 2780 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 2800 0 0 {name=N114 model=pmos_rvt nfin=48}
C {lab_pin.sym} 620 2770 0 0 {name=l453 lab=GN5}
C {lab_pin.sym} 580 2800 0 0 {name=l454 lab=MAGN5}
C {lab_pin.sym} 620 2830 0 0 {name=l455 lab=GNX5}
C {lab_pin.sym} 620 2800 0 0 {name=l456 lab=VDD}
T {48 fins: data input next to the output} 660 2780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 2800 0 0 {name=N115 model=nmos_rvt nfin=24}
C {lab_pin.sym} 1020 2770 0 0 {name=l457 lab=GN5}
C {lab_pin.sym} 980 2800 0 0 {name=l458 lab=MAGN5}
C {lab_pin.sym} 1020 2830 0 0 {name=l459 lab=VSS}
C {lab_pin.sym} 1020 2800 0 0 {name=l460 lab=VSS}
T {24 fins: turns 384 switch fins off} 1060 2780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 2800 0 0 {name=N116 model=nmos_rvt nfin=24}
C {lab_pin.sym} 1420 2770 0 0 {name=l461 lab=GN5}
C {lab_pin.sym} 1380 2800 0 0 {name=l462 lab=SINKOFF}
C {lab_pin.sym} 1420 2830 0 0 {name=l463 lab=VSS}
C {lab_pin.sym} 1420 2800 0 0 {name=l464 lab=VSS}
T {24 fins: holds the sink off} 1460 2780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 2800 0 0 {name=N117 model=nmos_rvt nfin=24}
C {lab_pin.sym} 1820 2770 0 0 {name=l465 lab=GP5}
C {lab_pin.sym} 1780 2800 0 0 {name=l466 lab=PUSH}
C {lab_pin.sym} 1820 2830 0 0 {name=l467 lab=MAGN5}
C {lab_pin.sym} 1820 2800 0 0 {name=l468 lab=VSS}
T {24 fins: passes the push gate, 192 fins} 1860 2780 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2200 2800 0 0 {name=N118 model=pmos_rvt nfin=24}
C {lab_pin.sym} 2220 2770 0 0 {name=l469 lab=GP5}
C {lab_pin.sym} 2180 2800 0 0 {name=l470 lab=PUSHN}
C {lab_pin.sym} 2220 2830 0 0 {name=l471 lab=MAGN5}
C {lab_pin.sym} 2220 2800 0 0 {name=l472 lab=VDD}
T {24 fins: same} 2260 2780 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2600 2800 0 0 {name=N119 model=pmos_rvt nfin=3}
C {lab_pin.sym} 2620 2770 0 0 {name=l473 lab=GP5}
C {lab_pin.sym} 2580 2800 0 0 {name=l474 lab=PUSH}
C {lab_pin.sym} 2620 2830 0 0 {name=l475 lab=VDD}
C {lab_pin.sym} 2620 2800 0 0 {name=l476 lab=VDD}
T {3 fins: holds the push off} 2660 2780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3000 2800 0 0 {name=N120 model=nmos_slvt nfin=32}
C {lab_pin.sym} 3020 2770 0 0 {name=l477 lab=SX0}
C {lab_pin.sym} 2980 2800 0 0 {name=l478 lab=VBN}
C {lab_pin.sym} 3020 2830 0 0 {name=l479 lab=VSS}
C {lab_pin.sym} 3020 2800 0 0 {name=l480 lab=VSS}
T {32 fins: 1 x 80 uA at constant VBN} 3060 2780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 3000 0 0 {name=N121 model=nmos_slvt nfin=12}
C {lab_pin.sym} 220 2970 0 0 {name=l481 lab=PAD}
C {lab_pin.sym} 180 3000 0 0 {name=l482 lab=GN0}
C {lab_pin.sym} 220 3030 0 0 {name=l483 lab=SX0}
C {lab_pin.sym} 220 3000 0 0 {name=l484 lab=VSS}
T {12 fins: sink switch, about 40 mV at full scale} 260 2980 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 3000 0 0 {name=N122 model=pmos_slvt nfin=16}
C {lab_pin.sym} 620 2970 0 0 {name=l485 lab=PX0}
C {lab_pin.sym} 580 3000 0 0 {name=l486 lab=VBP}
C {lab_pin.sym} 620 3030 0 0 {name=l487 lab=VDDQ}
C {lab_pin.sym} 620 3000 0 0 {name=l488 lab=VDDQ}
T {16 fins: 1 x 80 uA at constant VBP} 660 2980 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 3000 0 0 {name=N123 model=pmos_slvt nfin=6}
C {lab_pin.sym} 1020 2970 0 0 {name=l489 lab=PAD}
C {lab_pin.sym} 980 3000 0 0 {name=l490 lab=GP0}
C {lab_pin.sym} 1020 3030 0 0 {name=l491 lab=PX0}
C {lab_pin.sym} 1020 3000 0 0 {name=l492 lab=VDDQ}
T {6 fins: push switch, corrections only} 1060 2980 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 3000 0 0 {name=N124 model=nmos_slvt nfin=64}
C {lab_pin.sym} 1420 2970 0 0 {name=l493 lab=SX1}
C {lab_pin.sym} 1380 3000 0 0 {name=l494 lab=VBN}
C {lab_pin.sym} 1420 3030 0 0 {name=l495 lab=VSS}
C {lab_pin.sym} 1420 3000 0 0 {name=l496 lab=VSS}
T {64 fins: 2 x 80 uA at constant VBN} 1460 2980 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 3000 0 0 {name=N125 model=nmos_slvt nfin=24}
C {lab_pin.sym} 1820 2970 0 0 {name=l497 lab=PAD}
C {lab_pin.sym} 1780 3000 0 0 {name=l498 lab=GN1}
C {lab_pin.sym} 1820 3030 0 0 {name=l499 lab=SX1}
C {lab_pin.sym} 1820 3000 0 0 {name=l500 lab=VSS}
T {24 fins: sink switch, about 40 mV at full scale} 1860 2980 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2200 3000 0 0 {name=N126 model=pmos_slvt nfin=32}
C {lab_pin.sym} 2220 2970 0 0 {name=l501 lab=PX1}
C {lab_pin.sym} 2180 3000 0 0 {name=l502 lab=VBP}
C {lab_pin.sym} 2220 3030 0 0 {name=l503 lab=VDDQ}
C {lab_pin.sym} 2220 3000 0 0 {name=l504 lab=VDDQ}
T {32 fins: 2 x 80 uA at constant VBP} 2260 2980 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2600 3000 0 0 {name=N127 model=pmos_slvt nfin=12}
C {lab_pin.sym} 2620 2970 0 0 {name=l505 lab=PAD}
C {lab_pin.sym} 2580 3000 0 0 {name=l506 lab=GP1}
C {lab_pin.sym} 2620 3030 0 0 {name=l507 lab=PX1}
C {lab_pin.sym} 2620 3000 0 0 {name=l508 lab=VDDQ}
T {12 fins: push switch, corrections only} 2660 2980 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3000 3000 0 0 {name=N128 model=nmos_slvt nfin=128}
C {lab_pin.sym} 3020 2970 0 0 {name=l509 lab=SX2}
C {lab_pin.sym} 2980 3000 0 0 {name=l510 lab=VBN}
C {lab_pin.sym} 3020 3030 0 0 {name=l511 lab=VSS}
C {lab_pin.sym} 3020 3000 0 0 {name=l512 lab=VSS}
T {128 fins: 4 x 80 uA at constant VBN} 3060 2980 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 3200 0 0 {name=N129 model=nmos_slvt nfin=48}
C {lab_pin.sym} 220 3170 0 0 {name=l513 lab=PAD}
C {lab_pin.sym} 180 3200 0 0 {name=l514 lab=GN2}
C {lab_pin.sym} 220 3230 0 0 {name=l515 lab=SX2}
C {lab_pin.sym} 220 3200 0 0 {name=l516 lab=VSS}
T {48 fins: sink switch, about 40 mV at full scale} 260 3180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 3200 0 0 {name=N130 model=pmos_slvt nfin=64}
C {lab_pin.sym} 620 3170 0 0 {name=l517 lab=PX2}
C {lab_pin.sym} 580 3200 0 0 {name=l518 lab=VBP}
C {lab_pin.sym} 620 3230 0 0 {name=l519 lab=VDDQ}
C {lab_pin.sym} 620 3200 0 0 {name=l520 lab=VDDQ}
T {64 fins: 4 x 80 uA at constant VBP} 660 3180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 3200 0 0 {name=N131 model=pmos_slvt nfin=24}
C {lab_pin.sym} 1020 3170 0 0 {name=l521 lab=PAD}
C {lab_pin.sym} 980 3200 0 0 {name=l522 lab=GP2}
C {lab_pin.sym} 1020 3230 0 0 {name=l523 lab=PX2}
C {lab_pin.sym} 1020 3200 0 0 {name=l524 lab=VDDQ}
T {24 fins: push switch, corrections only} 1060 3180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 3200 0 0 {name=N132 model=nmos_slvt nfin=256}
C {lab_pin.sym} 1420 3170 0 0 {name=l525 lab=SX3}
C {lab_pin.sym} 1380 3200 0 0 {name=l526 lab=VBN}
C {lab_pin.sym} 1420 3230 0 0 {name=l527 lab=VSS}
C {lab_pin.sym} 1420 3200 0 0 {name=l528 lab=VSS}
T {256 fins: 8 x 80 uA at constant VBN} 1460 3180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 3200 0 0 {name=N133 model=nmos_slvt nfin=96}
C {lab_pin.sym} 1820 3170 0 0 {name=l529 lab=PAD}
C {lab_pin.sym} 1780 3200 0 0 {name=l530 lab=GN3}
C {lab_pin.sym} 1820 3230 0 0 {name=l531 lab=SX3}
C {lab_pin.sym} 1820 3200 0 0 {name=l532 lab=VSS}
T {96 fins: sink switch, about 40 mV at full scale} 1860 3180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2200 3200 0 0 {name=N134 model=pmos_slvt nfin=128}
C {lab_pin.sym} 2220 3170 0 0 {name=l533 lab=PX3}
C {lab_pin.sym} 2180 3200 0 0 {name=l534 lab=VBP}
C {lab_pin.sym} 2220 3230 0 0 {name=l535 lab=VDDQ}
C {lab_pin.sym} 2220 3200 0 0 {name=l536 lab=VDDQ}
T {128 fins: 8 x 80 uA at constant VBP} 2260 3180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2600 3200 0 0 {name=N135 model=pmos_slvt nfin=48}
C {lab_pin.sym} 2620 3170 0 0 {name=l537 lab=PAD}
C {lab_pin.sym} 2580 3200 0 0 {name=l538 lab=GP3}
C {lab_pin.sym} 2620 3230 0 0 {name=l539 lab=PX3}
C {lab_pin.sym} 2620 3200 0 0 {name=l540 lab=VDDQ}
T {48 fins: push switch, corrections only} 2660 3180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3000 3200 0 0 {name=N136 model=nmos_slvt nfin=512}
C {lab_pin.sym} 3020 3170 0 0 {name=l541 lab=SX4}
C {lab_pin.sym} 2980 3200 0 0 {name=l542 lab=VBN}
C {lab_pin.sym} 3020 3230 0 0 {name=l543 lab=VSS}
C {lab_pin.sym} 3020 3200 0 0 {name=l544 lab=VSS}
T {512 fins: 16 x 80 uA at constant VBN} 3060 3180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 3400 0 0 {name=N137 model=nmos_slvt nfin=192}
C {lab_pin.sym} 220 3370 0 0 {name=l545 lab=PAD}
C {lab_pin.sym} 180 3400 0 0 {name=l546 lab=GN4}
C {lab_pin.sym} 220 3430 0 0 {name=l547 lab=SX4}
C {lab_pin.sym} 220 3400 0 0 {name=l548 lab=VSS}
T {192 fins: sink switch, about 40 mV at full scale} 260 3380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 3400 0 0 {name=N138 model=pmos_slvt nfin=256}
C {lab_pin.sym} 620 3370 0 0 {name=l549 lab=PX4}
C {lab_pin.sym} 580 3400 0 0 {name=l550 lab=VBP}
C {lab_pin.sym} 620 3430 0 0 {name=l551 lab=VDDQ}
C {lab_pin.sym} 620 3400 0 0 {name=l552 lab=VDDQ}
T {256 fins: 16 x 80 uA at constant VBP} 660 3380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 3400 0 0 {name=N139 model=pmos_slvt nfin=96}
C {lab_pin.sym} 1020 3370 0 0 {name=l553 lab=PAD}
C {lab_pin.sym} 980 3400 0 0 {name=l554 lab=GP4}
C {lab_pin.sym} 1020 3430 0 0 {name=l555 lab=PX4}
C {lab_pin.sym} 1020 3400 0 0 {name=l556 lab=VDDQ}
T {96 fins: push switch, corrections only} 1060 3380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 3400 0 0 {name=N140 model=nmos_slvt nfin=1024}
C {lab_pin.sym} 1420 3370 0 0 {name=l557 lab=SX5}
C {lab_pin.sym} 1380 3400 0 0 {name=l558 lab=VBN}
C {lab_pin.sym} 1420 3430 0 0 {name=l559 lab=VSS}
C {lab_pin.sym} 1420 3400 0 0 {name=l560 lab=VSS}
T {1024 fins: 32 x 80 uA at constant VBN} 1460 3380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 3400 0 0 {name=N141 model=nmos_slvt nfin=384}
C {lab_pin.sym} 1820 3370 0 0 {name=l561 lab=PAD}
C {lab_pin.sym} 1780 3400 0 0 {name=l562 lab=GN5}
C {lab_pin.sym} 1820 3430 0 0 {name=l563 lab=SX5}
C {lab_pin.sym} 1820 3400 0 0 {name=l564 lab=VSS}
T {384 fins: sink switch, about 40 mV at full scale} 1860 3380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2200 3400 0 0 {name=N142 model=pmos_slvt nfin=512}
C {lab_pin.sym} 2220 3370 0 0 {name=l565 lab=PX5}
C {lab_pin.sym} 2180 3400 0 0 {name=l566 lab=VBP}
C {lab_pin.sym} 2220 3430 0 0 {name=l567 lab=VDDQ}
C {lab_pin.sym} 2220 3400 0 0 {name=l568 lab=VDDQ}
T {512 fins: 32 x 80 uA at constant VBP} 2260 3380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2600 3400 0 0 {name=N143 model=pmos_slvt nfin=192}
C {lab_pin.sym} 2620 3370 0 0 {name=l569 lab=PAD}
C {lab_pin.sym} 2580 3400 0 0 {name=l570 lab=GP5}
C {lab_pin.sym} 2620 3430 0 0 {name=l571 lab=PX5}
C {lab_pin.sym} 2620 3400 0 0 {name=l572 lab=VDDQ}
T {192 fins: push switch, corrections only} 2660 3380 0 0 0.15 0.15 {}
