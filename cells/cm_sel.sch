v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_sel: input chains, branch selects and push switches of cm_boost} -200 -560 0 0 0.3 0.3 {}
T {SELBk low lets the set bits of branch k sink, and SELk high lets branch k push. Branch k conducts for symbols s = 2m + l up to k.} -200 -530 0 0 0.2 0.2 {}
T {The sink enable of a branch sits in its select gate, once a branch, so that a bit needs only its code bit beside the select.} -200 -505 0 0 0.2 0.2 {}
C {iopin.sym} -200 -460 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -440 0 0 {name=p2 lab=VDDQ}
C {iopin.sym} -200 -420 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 -400 0 0 {name=p4 lab=M}
C {ipin.sym} -200 -380 0 0 {name=p5 lab=L}
C {ipin.sym} -200 -360 0 0 {name=p6 lab=EN}
C {ipin.sym} -200 -340 0 0 {name=p7 lab=B0_6}
C {ipin.sym} -200 -320 0 0 {name=p8 lab=B1_6}
C {ipin.sym} -200 -300 0 0 {name=p9 lab=B2_6}
C {opin.sym} -200 -280 0 0 {name=p10 lab=SELB0}
C {opin.sym} -200 -260 0 0 {name=p11 lab=SELB1}
C {opin.sym} -200 -240 0 0 {name=p12 lab=SELB2}
C {iopin.sym} -200 -220 0 0 {name=p13 lab=PX0}
C {iopin.sym} -200 -200 0 0 {name=p14 lab=PX1}
C {iopin.sym} -200 -180 0 0 {name=p15 lab=PX2}
C {iopin.sym} -200 -160 0 0 {name=p16 lab=PAD}
T {input chain of M, as predrv's first three stages} 200 -90 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 0 0 0 {name=N1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=M1}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=M}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {3 fins: predrv's stage 1, same load on the bus} 260 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 0 0 0 {name=N2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=M1}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=M}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VSS}
T {2 fins: P/N of predrv's stage 1} 660 -20 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 0 0 0 {name=N3 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=M2}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=M1}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDD}
T {6 fins: predrv's stage 2} 1060 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 0 0 0 {name=N4 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 -30 0 0 {name=l13 lab=M2}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=M1}
C {lab_pin.sym} 1420 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=VSS}
T {4 fins: P/N of predrv's stage 2} 1460 -20 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 0 0 0 {name=N5 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 lab=M3}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=M2}
C {lab_pin.sym} 1820 30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=VDD}
T {16 fins: predrv's stage 3} 1860 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 0 0 0 {name=N6 model=nmos_lvt nfin=11}
C {lab_pin.sym} 2220 -30 0 0 {name=l21 lab=M3}
C {lab_pin.sym} 2180 0 0 0 {name=l22 lab=M2}
C {lab_pin.sym} 2220 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2220 0 0 0 {name=l24 lab=VSS}
T {11 fins: P/N of predrv's stage 3} 2260 -20 0 0 0.15 0.15 {}
T {input chain of L, the same} 200 110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 200 0 0 {name=N7 model=pmos_lvt nfin=3}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=L1}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=L}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=VDD}
T {3 fins: predrv's stage 1, same load on the bus} 260 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 200 0 0 {name=N8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=L1}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=L}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VSS}
T {2 fins: P/N of predrv's stage 1} 660 180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 200 0 0 {name=N9 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1020 170 0 0 {name=l33 lab=L2}
C {lab_pin.sym} 980 200 0 0 {name=l34 lab=L1}
C {lab_pin.sym} 1020 230 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l36 lab=VDD}
T {6 fins: predrv's stage 2} 1060 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 200 0 0 {name=N10 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 170 0 0 {name=l37 lab=L2}
C {lab_pin.sym} 1380 200 0 0 {name=l38 lab=L1}
C {lab_pin.sym} 1420 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l40 lab=VSS}
T {4 fins: P/N of predrv's stage 2} 1460 180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 200 0 0 {name=N11 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1820 170 0 0 {name=l41 lab=L3}
C {lab_pin.sym} 1780 200 0 0 {name=l42 lab=L2}
C {lab_pin.sym} 1820 230 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1820 200 0 0 {name=l44 lab=VDD}
T {16 fins: predrv's stage 3} 1860 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 200 0 0 {name=N12 model=nmos_lvt nfin=11}
C {lab_pin.sym} 2220 170 0 0 {name=l45 lab=L3}
C {lab_pin.sym} 2180 200 0 0 {name=l46 lab=L2}
C {lab_pin.sym} 2220 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2220 200 0 0 {name=l48 lab=VSS}
T {11 fins: P/N of predrv's stage 3} 2260 180 0 0 0.15 0.15 {}
T {L drives one select gate less than M, so gate-only dummies even the load; static enable} 200 310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 400 0 0 {name=N13 model=pmos_lvt nfin=24}
C {lab_pin.sym} 220 370 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=L3}
C {lab_pin.sym} 220 430 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l52 lab=VDD}
T {24 fins: dummy gate, L3 load equals M3} 260 380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 400 0 0 {name=N14 model=nmos_lvt nfin=16}
C {lab_pin.sym} 620 370 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 580 400 0 0 {name=l54 lab=L3}
C {lab_pin.sym} 620 430 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l56 lab=VSS}
T {16 fins: dummy gate, L3 load equals M3} 660 380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 400 0 0 {name=N15 model=pmos_lvt nfin=5}
C {lab_pin.sym} 1020 370 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l58 lab=L2}
C {lab_pin.sym} 1020 430 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l60 lab=VDD}
T {5 fins: dummy gate, L2 load equals M2} 1060 380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 400 0 0 {name=N16 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 370 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1380 400 0 0 {name=l62 lab=L2}
C {lab_pin.sym} 1420 430 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l64 lab=VSS}
T {4 fins: dummy gate, L2 load equals M2} 1460 380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 400 0 0 {name=N17 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1820 370 0 0 {name=l65 lab=ENB}
C {lab_pin.sym} 1780 400 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 1820 430 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1820 400 0 0 {name=l68 lab=VDD}
T {1 fin: static enable inverter} 1860 380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 400 0 0 {name=N18 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2220 370 0 0 {name=l69 lab=ENB}
C {lab_pin.sym} 2180 400 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 2220 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2220 400 0 0 {name=l72 lab=VSS}
T {1 fin: static} 2260 380 0 0 0.15 0.15 {}
T {sink enables: branch k sinks when EN is high and its sign Bk_6 is low} 200 510 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 600 0 0 {name=N19 model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 570 0 0 {name=l73 lab=SINKENX0}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=ENB}
C {lab_pin.sym} 220 630 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 220 600 0 0 {name=l76 lab=VDD}
T {1 fin: static NOR2} 260 580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 600 0 0 {name=N20 model=pmos_rvt nfin=1}
C {lab_pin.sym} 620 570 0 0 {name=l77 lab=SINKEN0}
C {lab_pin.sym} 580 600 0 0 {name=l78 lab=B0_6}
C {lab_pin.sym} 620 630 0 0 {name=l79 lab=SINKENX0}
C {lab_pin.sym} 620 600 0 0 {name=l80 lab=VDD}
T {1 fin: static NOR2} 660 580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 600 0 0 {name=N21 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1020 570 0 0 {name=l81 lab=SINKEN0}
C {lab_pin.sym} 980 600 0 0 {name=l82 lab=ENB}
C {lab_pin.sym} 1020 630 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l84 lab=VSS}
T {1 fin: static} 1060 580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 600 0 0 {name=N22 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1420 570 0 0 {name=l85 lab=SINKEN0}
C {lab_pin.sym} 1380 600 0 0 {name=l86 lab=B0_6}
C {lab_pin.sym} 1420 630 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l88 lab=VSS}
T {1 fin: static} 1460 580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 600 0 0 {name=N23 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1820 570 0 0 {name=l89 lab=SINKENX1}
C {lab_pin.sym} 1780 600 0 0 {name=l90 lab=ENB}
C {lab_pin.sym} 1820 630 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1820 600 0 0 {name=l92 lab=VDD}
T {1 fin: static NOR2} 1860 580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2200 600 0 0 {name=N24 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2220 570 0 0 {name=l93 lab=SINKEN1}
C {lab_pin.sym} 2180 600 0 0 {name=l94 lab=B1_6}
C {lab_pin.sym} 2220 630 0 0 {name=l95 lab=SINKENX1}
C {lab_pin.sym} 2220 600 0 0 {name=l96 lab=VDD}
T {1 fin: static NOR2} 2260 580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2600 600 0 0 {name=N25 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2620 570 0 0 {name=l97 lab=SINKEN1}
C {lab_pin.sym} 2580 600 0 0 {name=l98 lab=ENB}
C {lab_pin.sym} 2620 630 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 2620 600 0 0 {name=l100 lab=VSS}
T {1 fin: static} 2660 580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3000 600 0 0 {name=N26 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3020 570 0 0 {name=l101 lab=SINKEN1}
C {lab_pin.sym} 2980 600 0 0 {name=l102 lab=B1_6}
C {lab_pin.sym} 3020 630 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 3020 600 0 0 {name=l104 lab=VSS}
T {1 fin: static} 3060 580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 800 0 0 {name=N27 model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 770 0 0 {name=l105 lab=SINKENX2}
C {lab_pin.sym} 180 800 0 0 {name=l106 lab=ENB}
C {lab_pin.sym} 220 830 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 220 800 0 0 {name=l108 lab=VDD}
T {1 fin: static NOR2} 260 780 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 800 0 0 {name=N28 model=pmos_rvt nfin=1}
C {lab_pin.sym} 620 770 0 0 {name=l109 lab=SINKEN2}
C {lab_pin.sym} 580 800 0 0 {name=l110 lab=B2_6}
C {lab_pin.sym} 620 830 0 0 {name=l111 lab=SINKENX2}
C {lab_pin.sym} 620 800 0 0 {name=l112 lab=VDD}
T {1 fin: static NOR2} 660 780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 800 0 0 {name=N29 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1020 770 0 0 {name=l113 lab=SINKEN2}
C {lab_pin.sym} 980 800 0 0 {name=l114 lab=ENB}
C {lab_pin.sym} 1020 830 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l116 lab=VSS}
T {1 fin: static} 1060 780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 800 0 0 {name=N30 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1420 770 0 0 {name=l117 lab=SINKEN2}
C {lab_pin.sym} 1380 800 0 0 {name=l118 lab=B2_6}
C {lab_pin.sym} 1420 830 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1420 800 0 0 {name=l120 lab=VSS}
T {1 fin: static} 1460 780 0 0 0.15 0.15 {}
T {sink select of branch 2 from the inverted symbol, OAI21: off at s = 3} 200 910 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 1000 0 0 {name=N31 model=pmos_lvt nfin=34}
C {lab_pin.sym} 220 970 0 0 {name=l121 lab=SELB2X}
C {lab_pin.sym} 180 1000 0 0 {name=l122 lab=M3}
C {lab_pin.sym} 220 1030 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 220 1000 0 0 {name=l124 lab=VDD}
T {34 fins: OAI21 series pull-up} 260 980 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 1000 0 0 {name=N32 model=pmos_lvt nfin=34}
C {lab_pin.sym} 620 970 0 0 {name=l125 lab=SELB2}
C {lab_pin.sym} 580 1000 0 0 {name=l126 lab=L3}
C {lab_pin.sym} 620 1030 0 0 {name=l127 lab=SELB2X}
C {lab_pin.sym} 620 1000 0 0 {name=l128 lab=VDD}
T {34 fins: same stack} 660 980 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 1000 0 0 {name=N33 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1020 970 0 0 {name=l129 lab=SELB2}
C {lab_pin.sym} 980 1000 0 0 {name=l130 lab=SINKEN2}
C {lab_pin.sym} 1020 1030 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 1020 1000 0 0 {name=l132 lab=VDD}
T {1 fin: holds a branch off that does not sink} 1060 980 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 1000 0 0 {name=N34 model=nmos_lvt nfin=12}
C {lab_pin.sym} 1420 970 0 0 {name=l133 lab=SELB2}
C {lab_pin.sym} 1380 1000 0 0 {name=l134 lab=M3}
C {lab_pin.sym} 1420 1030 0 0 {name=l135 lab=SELB2Y}
C {lab_pin.sym} 1420 1000 0 0 {name=l136 lab=VSS}
T {12 fins: OAI21 pull-down} 1460 980 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 1000 0 0 {name=N35 model=nmos_lvt nfin=12}
C {lab_pin.sym} 1820 970 0 0 {name=l137 lab=SELB2}
C {lab_pin.sym} 1780 1000 0 0 {name=l138 lab=L3}
C {lab_pin.sym} 1820 1030 0 0 {name=l139 lab=SELB2Y}
C {lab_pin.sym} 1820 1000 0 0 {name=l140 lab=VSS}
T {12 fins: OAI21 pull-down} 1860 980 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 1000 0 0 {name=N36 model=nmos_lvt nfin=96}
C {lab_pin.sym} 2220 970 0 0 {name=l141 lab=SELB2Y}
C {lab_pin.sym} 2180 1000 0 0 {name=l142 lab=SINKEN2}
C {lab_pin.sym} 2220 1030 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2220 1000 0 0 {name=l144 lab=VSS}
T {96 fins: static, wide so the fall stays a NOR2's} 2260 980 0 0 0.15 0.15 {}
T {sink select of branch 1, NAND2: off at s >= 2} 200 1110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 1200 0 0 {name=N37 model=pmos_lvt nfin=24}
C {lab_pin.sym} 220 1170 0 0 {name=l145 lab=SELB1}
C {lab_pin.sym} 180 1200 0 0 {name=l146 lab=M3}
C {lab_pin.sym} 220 1230 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 220 1200 0 0 {name=l148 lab=VDD}
T {24 fins: NAND2 pull-up} 260 1180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 1200 0 0 {name=N38 model=pmos_rvt nfin=1}
C {lab_pin.sym} 620 1170 0 0 {name=l149 lab=SELB1}
C {lab_pin.sym} 580 1200 0 0 {name=l150 lab=SINKEN1}
C {lab_pin.sym} 620 1230 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 620 1200 0 0 {name=l152 lab=VDD}
T {1 fin: holds a branch off that does not sink} 660 1180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 1200 0 0 {name=N39 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1020 1170 0 0 {name=l153 lab=SELB1}
C {lab_pin.sym} 980 1200 0 0 {name=l154 lab=M3}
C {lab_pin.sym} 1020 1230 0 0 {name=l155 lab=SELB1X}
C {lab_pin.sym} 1020 1200 0 0 {name=l156 lab=VSS}
T {16 fins: matches the OAI21 and NAND3 edges} 1060 1180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 1200 0 0 {name=N40 model=nmos_lvt nfin=64}
C {lab_pin.sym} 1420 1170 0 0 {name=l157 lab=SELB1X}
C {lab_pin.sym} 1380 1200 0 0 {name=l158 lab=SINKEN1}
C {lab_pin.sym} 1420 1230 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1420 1200 0 0 {name=l160 lab=VSS}
T {64 fins: static, wide so the fall stays an inverter's} 1460 1180 0 0 0.15 0.15 {}
T {sink select of branch 0, NAND3: off at s >= 1} 200 1310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 1400 0 0 {name=N41 model=pmos_lvt nfin=20}
C {lab_pin.sym} 220 1370 0 0 {name=l161 lab=SELB0}
C {lab_pin.sym} 180 1400 0 0 {name=l162 lab=M3}
C {lab_pin.sym} 220 1430 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 220 1400 0 0 {name=l164 lab=VDD}
T {20 fins: NAND3 pull-up} 260 1380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 1400 0 0 {name=N42 model=pmos_lvt nfin=20}
C {lab_pin.sym} 620 1370 0 0 {name=l165 lab=SELB0}
C {lab_pin.sym} 580 1400 0 0 {name=l166 lab=L3}
C {lab_pin.sym} 620 1430 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 620 1400 0 0 {name=l168 lab=VDD}
T {20 fins: NAND3 pull-up} 660 1380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 1400 0 0 {name=N43 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1020 1370 0 0 {name=l169 lab=SELB0}
C {lab_pin.sym} 980 1400 0 0 {name=l170 lab=SINKEN0}
C {lab_pin.sym} 1020 1430 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 1020 1400 0 0 {name=l172 lab=VDD}
T {1 fin: holds a branch off that does not sink} 1060 1380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 1400 0 0 {name=N44 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1420 1370 0 0 {name=l173 lab=SELB0}
C {lab_pin.sym} 1380 1400 0 0 {name=l174 lab=M3}
C {lab_pin.sym} 1420 1430 0 0 {name=l175 lab=SELB0X}
C {lab_pin.sym} 1420 1400 0 0 {name=l176 lab=VSS}
T {16 fins: NAND3 series pull-down} 1460 1380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 1400 0 0 {name=N45 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1820 1370 0 0 {name=l177 lab=SELB0X}
C {lab_pin.sym} 1780 1400 0 0 {name=l178 lab=L3}
C {lab_pin.sym} 1820 1430 0 0 {name=l179 lab=SELB0Y}
C {lab_pin.sym} 1820 1400 0 0 {name=l180 lab=VSS}
T {16 fins: same stack} 1860 1380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 1400 0 0 {name=N46 model=nmos_lvt nfin=64}
C {lab_pin.sym} 2220 1370 0 0 {name=l181 lab=SELB0Y}
C {lab_pin.sym} 2180 1400 0 0 {name=l182 lab=SINKEN0}
C {lab_pin.sym} 2220 1430 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 2220 1400 0 0 {name=l184 lab=VSS}
T {64 fins: static, wide so the fall stays a NAND2's} 2260 1380 0 0 0.15 0.15 {}
T {push selects from the true symbol: branch 2 by NAND2, on at s <= 2; branch 1 by an inverter, on at s <= 1} 200 1510 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 1600 0 0 {name=N47 model=pmos_lvt nfin=5}
C {lab_pin.sym} 220 1570 0 0 {name=l185 lab=SEL2}
C {lab_pin.sym} 180 1600 0 0 {name=l186 lab=M2}
C {lab_pin.sym} 220 1630 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 220 1600 0 0 {name=l188 lab=VDD}
T {5 fins: NAND2 pull-up} 260 1580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 1600 0 0 {name=N48 model=pmos_lvt nfin=5}
C {lab_pin.sym} 620 1570 0 0 {name=l189 lab=SEL2}
C {lab_pin.sym} 580 1600 0 0 {name=l190 lab=L2}
C {lab_pin.sym} 620 1630 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 620 1600 0 0 {name=l192 lab=VDD}
T {5 fins: NAND2 pull-up} 660 1580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 1600 0 0 {name=N49 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1020 1570 0 0 {name=l193 lab=SEL2}
C {lab_pin.sym} 980 1600 0 0 {name=l194 lab=M2}
C {lab_pin.sym} 1020 1630 0 0 {name=l195 lab=SEL2X}
C {lab_pin.sym} 1020 1600 0 0 {name=l196 lab=VSS}
T {8 fins: NAND2 series pull-down} 1060 1580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 1600 0 0 {name=N50 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1420 1570 0 0 {name=l197 lab=SEL2X}
C {lab_pin.sym} 1380 1600 0 0 {name=l198 lab=L2}
C {lab_pin.sym} 1420 1630 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 1420 1600 0 0 {name=l200 lab=VSS}
T {8 fins: same stack} 1460 1580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 1600 0 0 {name=N51 model=pmos_lvt nfin=5}
C {lab_pin.sym} 1820 1570 0 0 {name=l201 lab=SEL1}
C {lab_pin.sym} 1780 1600 0 0 {name=l202 lab=M2}
C {lab_pin.sym} 1820 1630 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 1820 1600 0 0 {name=l204 lab=VDD}
T {5 fins: inverter pull-up} 1860 1580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 1600 0 0 {name=N52 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2220 1570 0 0 {name=l205 lab=SEL1}
C {lab_pin.sym} 2180 1600 0 0 {name=l206 lab=M2}
C {lab_pin.sym} 2220 1630 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 2220 1600 0 0 {name=l208 lab=VSS}
T {4 fins: matches the NAND2 and NOR2 edges} 2260 1580 0 0 0.15 0.15 {}
T {push select of branch 0, NOR2: on at s = 0} 200 1710 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 1800 0 0 {name=N53 model=pmos_lvt nfin=10}
C {lab_pin.sym} 220 1770 0 0 {name=l209 lab=SEL0X}
C {lab_pin.sym} 180 1800 0 0 {name=l210 lab=M2}
C {lab_pin.sym} 220 1830 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 220 1800 0 0 {name=l212 lab=VDD}
T {10 fins: NOR2 series pull-up} 260 1780 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 1800 0 0 {name=N54 model=pmos_lvt nfin=10}
C {lab_pin.sym} 620 1770 0 0 {name=l213 lab=SEL0}
C {lab_pin.sym} 580 1800 0 0 {name=l214 lab=L2}
C {lab_pin.sym} 620 1830 0 0 {name=l215 lab=SEL0X}
C {lab_pin.sym} 620 1800 0 0 {name=l216 lab=VDD}
T {10 fins: same stack} 660 1780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 1800 0 0 {name=N55 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 1770 0 0 {name=l217 lab=SEL0}
C {lab_pin.sym} 980 1800 0 0 {name=l218 lab=M2}
C {lab_pin.sym} 1020 1830 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 1020 1800 0 0 {name=l220 lab=VSS}
T {4 fins: NOR2 pull-down} 1060 1780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 1800 0 0 {name=N56 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 1770 0 0 {name=l221 lab=SEL0}
C {lab_pin.sym} 1380 1800 0 0 {name=l222 lab=L2}
C {lab_pin.sym} 1420 1830 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 1420 1800 0 0 {name=l224 lab=VSS}
T {4 fins: NOR2 pull-down} 1460 1780 0 0 0.15 0.15 {}
T {push gate and switch of each branch. Pushes are small corrections and never used by the post instance, so a branch has one push switch over the bits' drain-side code switches.} 200 1905 0 0 0.2 0.2 {}
T {The sign device sits at the output end of the NAND3. With the data input there, the stack's inner nodes pulled a sink-signed branch's gate to 0.38 V at every select edge and the push switch leaked.} 200 1930 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 2000 0 0 {name=N57 model=pmos_lvt nfin=32}
C {lab_pin.sym} 220 1970 0 0 {name=l225 lab=GP0}
C {lab_pin.sym} 180 2000 0 0 {name=l226 lab=SEL0}
C {lab_pin.sym} 220 2030 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 220 2000 0 0 {name=l228 lab=VDD}
T {32 fins: turns 252 push fins off} 260 1980 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 2000 0 0 {name=N58 model=pmos_lvt nfin=4}
C {lab_pin.sym} 620 1970 0 0 {name=l229 lab=GP0}
C {lab_pin.sym} 580 2000 0 0 {name=l230 lab=EN}
C {lab_pin.sym} 620 2030 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 620 2000 0 0 {name=l232 lab=VDD}
T {4 fins: holds a disabled branch off} 660 1980 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 2000 0 0 {name=N59 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1020 1970 0 0 {name=l233 lab=GP0}
C {lab_pin.sym} 980 2000 0 0 {name=l234 lab=B0_6}
C {lab_pin.sym} 1020 2030 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 1020 2000 0 0 {name=l236 lab=VDD}
T {4 fins: holds a sink-signed branch off against the pad} 1060 1980 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 2000 0 0 {name=N60 model=nmos_lvt nfin=84}
C {lab_pin.sym} 1420 1970 0 0 {name=l237 lab=GP0}
C {lab_pin.sym} 1380 2000 0 0 {name=l238 lab=B0_6}
C {lab_pin.sym} 1420 2030 0 0 {name=l239 lab=GPX0}
C {lab_pin.sym} 1420 2000 0 0 {name=l240 lab=VSS}
T {84 fins: static, wide so the stack stays fast} 1460 1980 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 2000 0 0 {name=N61 model=nmos_lvt nfin=84}
C {lab_pin.sym} 1820 1970 0 0 {name=l241 lab=GPX0}
C {lab_pin.sym} 1780 2000 0 0 {name=l242 lab=EN}
C {lab_pin.sym} 1820 2030 0 0 {name=l243 lab=GPY0}
C {lab_pin.sym} 1820 2000 0 0 {name=l244 lab=VSS}
T {84 fins: static, same} 1860 1980 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 2000 0 0 {name=N62 model=nmos_lvt nfin=42}
C {lab_pin.sym} 2220 1970 0 0 {name=l245 lab=GPY0}
C {lab_pin.sym} 2180 2000 0 0 {name=l246 lab=SEL0}
C {lab_pin.sym} 2220 2030 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 2220 2000 0 0 {name=l248 lab=VSS}
T {42 fins: data at the rail end of the stack} 2260 1980 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2600 2000 0 0 {name=N63 model=pmos_slvt nfin=252}
C {lab_pin.sym} 2620 1970 0 0 {name=l249 lab=PAD}
C {lab_pin.sym} 2580 2000 0 0 {name=l250 lab=GP0}
C {lab_pin.sym} 2620 2030 0 0 {name=l251 lab=PX0}
C {lab_pin.sym} 2620 2000 0 0 {name=l252 lab=VDDQ}
T {252 fins: push switch of the branch, 4 a LSB} 2660 1980 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 2200 0 0 {name=N64 model=pmos_lvt nfin=32}
C {lab_pin.sym} 220 2170 0 0 {name=l253 lab=GP1}
C {lab_pin.sym} 180 2200 0 0 {name=l254 lab=SEL1}
C {lab_pin.sym} 220 2230 0 0 {name=l255 lab=VDD}
C {lab_pin.sym} 220 2200 0 0 {name=l256 lab=VDD}
T {32 fins: turns 252 push fins off} 260 2180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 2200 0 0 {name=N65 model=pmos_lvt nfin=4}
C {lab_pin.sym} 620 2170 0 0 {name=l257 lab=GP1}
C {lab_pin.sym} 580 2200 0 0 {name=l258 lab=EN}
C {lab_pin.sym} 620 2230 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 620 2200 0 0 {name=l260 lab=VDD}
T {4 fins: holds a disabled branch off} 660 2180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 2200 0 0 {name=N66 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1020 2170 0 0 {name=l261 lab=GP1}
C {lab_pin.sym} 980 2200 0 0 {name=l262 lab=B1_6}
C {lab_pin.sym} 1020 2230 0 0 {name=l263 lab=VDD}
C {lab_pin.sym} 1020 2200 0 0 {name=l264 lab=VDD}
T {4 fins: holds a sink-signed branch off against the pad} 1060 2180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 2200 0 0 {name=N67 model=nmos_lvt nfin=84}
C {lab_pin.sym} 1420 2170 0 0 {name=l265 lab=GP1}
C {lab_pin.sym} 1380 2200 0 0 {name=l266 lab=B1_6}
C {lab_pin.sym} 1420 2230 0 0 {name=l267 lab=GPX1}
C {lab_pin.sym} 1420 2200 0 0 {name=l268 lab=VSS}
T {84 fins: static, wide so the stack stays fast} 1460 2180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 2200 0 0 {name=N68 model=nmos_lvt nfin=84}
C {lab_pin.sym} 1820 2170 0 0 {name=l269 lab=GPX1}
C {lab_pin.sym} 1780 2200 0 0 {name=l270 lab=EN}
C {lab_pin.sym} 1820 2230 0 0 {name=l271 lab=GPY1}
C {lab_pin.sym} 1820 2200 0 0 {name=l272 lab=VSS}
T {84 fins: static, same} 1860 2180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 2200 0 0 {name=N69 model=nmos_lvt nfin=42}
C {lab_pin.sym} 2220 2170 0 0 {name=l273 lab=GPY1}
C {lab_pin.sym} 2180 2200 0 0 {name=l274 lab=SEL1}
C {lab_pin.sym} 2220 2230 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 2220 2200 0 0 {name=l276 lab=VSS}
T {42 fins: data at the rail end of the stack} 2260 2180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2600 2200 0 0 {name=N70 model=pmos_slvt nfin=252}
C {lab_pin.sym} 2620 2170 0 0 {name=l277 lab=PAD}
C {lab_pin.sym} 2580 2200 0 0 {name=l278 lab=GP1}
C {lab_pin.sym} 2620 2230 0 0 {name=l279 lab=PX1}
C {lab_pin.sym} 2620 2200 0 0 {name=l280 lab=VDDQ}
T {252 fins: push switch of the branch, 4 a LSB} 2660 2180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 2400 0 0 {name=N71 model=pmos_lvt nfin=32}
C {lab_pin.sym} 220 2370 0 0 {name=l281 lab=GP2}
C {lab_pin.sym} 180 2400 0 0 {name=l282 lab=SEL2}
C {lab_pin.sym} 220 2430 0 0 {name=l283 lab=VDD}
C {lab_pin.sym} 220 2400 0 0 {name=l284 lab=VDD}
T {32 fins: turns 252 push fins off} 260 2380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 2400 0 0 {name=N72 model=pmos_lvt nfin=4}
C {lab_pin.sym} 620 2370 0 0 {name=l285 lab=GP2}
C {lab_pin.sym} 580 2400 0 0 {name=l286 lab=EN}
C {lab_pin.sym} 620 2430 0 0 {name=l287 lab=VDD}
C {lab_pin.sym} 620 2400 0 0 {name=l288 lab=VDD}
T {4 fins: holds a disabled branch off} 660 2380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 2400 0 0 {name=N73 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1020 2370 0 0 {name=l289 lab=GP2}
C {lab_pin.sym} 980 2400 0 0 {name=l290 lab=B2_6}
C {lab_pin.sym} 1020 2430 0 0 {name=l291 lab=VDD}
C {lab_pin.sym} 1020 2400 0 0 {name=l292 lab=VDD}
T {4 fins: holds a sink-signed branch off against the pad} 1060 2380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 2400 0 0 {name=N74 model=nmos_lvt nfin=84}
C {lab_pin.sym} 1420 2370 0 0 {name=l293 lab=GP2}
C {lab_pin.sym} 1380 2400 0 0 {name=l294 lab=B2_6}
C {lab_pin.sym} 1420 2430 0 0 {name=l295 lab=GPX2}
C {lab_pin.sym} 1420 2400 0 0 {name=l296 lab=VSS}
T {84 fins: static, wide so the stack stays fast} 1460 2380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 2400 0 0 {name=N75 model=nmos_lvt nfin=84}
C {lab_pin.sym} 1820 2370 0 0 {name=l297 lab=GPX2}
C {lab_pin.sym} 1780 2400 0 0 {name=l298 lab=EN}
C {lab_pin.sym} 1820 2430 0 0 {name=l299 lab=GPY2}
C {lab_pin.sym} 1820 2400 0 0 {name=l300 lab=VSS}
T {84 fins: static, same} 1860 2380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 2400 0 0 {name=N76 model=nmos_lvt nfin=42}
C {lab_pin.sym} 2220 2370 0 0 {name=l301 lab=GPY2}
C {lab_pin.sym} 2180 2400 0 0 {name=l302 lab=SEL2}
C {lab_pin.sym} 2220 2430 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 2220 2400 0 0 {name=l304 lab=VSS}
T {42 fins: data at the rail end of the stack} 2260 2380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2600 2400 0 0 {name=N77 model=pmos_slvt nfin=252}
C {lab_pin.sym} 2620 2370 0 0 {name=l305 lab=PAD}
C {lab_pin.sym} 2580 2400 0 0 {name=l306 lab=GP2}
C {lab_pin.sym} 2620 2430 0 0 {name=l307 lab=PX2}
C {lab_pin.sym} 2620 2400 0 0 {name=l308 lab=VDDQ}
T {252 fins: push switch of the branch, 4 a LSB} 2660 2380 0 0 0.15 0.15 {}
