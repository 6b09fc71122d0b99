v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {qmux: 4:1 retime latches, slot pulses, clocked MAIN and POST branches} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=Q0}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=Q1}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=Q2}
C {ipin.sym} -200 -100 0 0 {name=p6 lab=Q3}
C {ipin.sym} -200 -80 0 0 {name=p7 lab=TAPEN}
C {ipin.sym} -200 -60 0 0 {name=p8 lab=D0}
C {ipin.sym} -200 -40 0 0 {name=p9 lab=D1}
C {ipin.sym} -200 -20 0 0 {name=p10 lab=D2}
C {ipin.sym} -200 0 0 0 {name=p11 lab=D3}
C {opin.sym} -200 20 0 0 {name=p12 lab=MAIN}
C {opin.sym} -200 40 0 0 {name=p13 lab=POST}
C {asap7/nfet.sym} 0 100 0 0 {name=N1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=LATCH0}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=Q2}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=D0}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
T {2 fins lvt: transparent while Q2 high} 60 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 100 0 0 {name=N2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=LATCH0}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=Q0}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=D0}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=VDD}
T {2 fins lvt: Q(q) is Q(q+2) inverted} 460 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 100 0 0 {name=N3 model=pmos_rvt nfin=2}
C {lab_pin.sym} 820 70 0 0 {name=l9 lab=LATCH_BAR0}
C {lab_pin.sym} 780 100 0 0 {name=l10 lab=LATCH0}
C {lab_pin.sym} 820 130 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 820 100 0 0 {name=l12 lab=VDD}
T {2 fins: keeper and POST select} 860 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 100 0 0 {name=N4 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1220 70 0 0 {name=l13 lab=LATCH_BAR0}
C {lab_pin.sym} 1180 100 0 0 {name=l14 lab=LATCH0}
C {lab_pin.sym} 1220 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l16 lab=VSS}
T {2 fins: keeper and POST select} 1260 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 100 0 0 {name=N5 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1620 70 0 0 {name=l17 lab=HOLD0_UP}
C {lab_pin.sym} 1580 100 0 0 {name=l18 lab=LATCH_BAR0}
C {lab_pin.sym} 1620 130 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1620 100 0 0 {name=l20 lab=VDD}
T {2 fins: holds against selector kickback} 1660 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2000 100 0 0 {name=N6 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2020 70 0 0 {name=l21 lab=LATCH0}
C {lab_pin.sym} 1980 100 0 0 {name=l22 lab=Q2}
C {lab_pin.sym} 2020 130 0 0 {name=l23 lab=HOLD0_UP}
C {lab_pin.sym} 2020 100 0 0 {name=l24 lab=VDD}
T {2 fins: keeper clock} 2060 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 300 0 0 {name=N7 model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=LATCH0}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=Q0}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=HOLD0_DOWN}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VSS}
T {2 fins: keeper clock} 60 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 300 0 0 {name=N8 model=nmos_rvt nfin=2}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=HOLD0_DOWN}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=LATCH_BAR0}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=VSS}
T {2 fins: holds against selector kickback} 460 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 300 0 0 {name=N9 model=nmos_lvt nfin=2}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=LATCH1}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=Q3}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=D1}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=VSS}
T {2 fins lvt: transparent while Q3 high} 860 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 300 0 0 {name=N10 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=LATCH1}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=Q1}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=D1}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=VDD}
T {2 fins lvt: Q(q) is Q(q+2) inverted} 1260 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 300 0 0 {name=N11 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=LATCH_BAR1}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=LATCH1}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=VDD}
T {2 fins: keeper and POST select} 1660 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2000 300 0 0 {name=N12 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=LATCH_BAR1}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=LATCH1}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=VSS}
T {2 fins: keeper and POST select} 2060 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 500 0 0 {name=N13 model=pmos_rvt nfin=2}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=HOLD1_UP}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=LATCH_BAR1}
C {lab_pin.sym} 20 530 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 20 500 0 0 {name=l52 lab=VDD}
T {2 fins: holds against selector kickback} 60 480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 500 0 0 {name=N14 model=pmos_rvt nfin=2}
C {lab_pin.sym} 420 470 0 0 {name=l53 lab=LATCH1}
C {lab_pin.sym} 380 500 0 0 {name=l54 lab=Q3}
C {lab_pin.sym} 420 530 0 0 {name=l55 lab=HOLD1_UP}
C {lab_pin.sym} 420 500 0 0 {name=l56 lab=VDD}
T {2 fins: keeper clock} 460 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 500 0 0 {name=N15 model=nmos_rvt nfin=2}
C {lab_pin.sym} 820 470 0 0 {name=l57 lab=LATCH1}
C {lab_pin.sym} 780 500 0 0 {name=l58 lab=Q1}
C {lab_pin.sym} 820 530 0 0 {name=l59 lab=HOLD1_DOWN}
C {lab_pin.sym} 820 500 0 0 {name=l60 lab=VSS}
T {2 fins: keeper clock} 860 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 500 0 0 {name=N16 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1220 470 0 0 {name=l61 lab=HOLD1_DOWN}
C {lab_pin.sym} 1180 500 0 0 {name=l62 lab=LATCH_BAR1}
C {lab_pin.sym} 1220 530 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 500 0 0 {name=l64 lab=VSS}
T {2 fins: holds against selector kickback} 1260 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 500 0 0 {name=N17 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1620 470 0 0 {name=l65 lab=LATCH2}
C {lab_pin.sym} 1580 500 0 0 {name=l66 lab=Q0}
C {lab_pin.sym} 1620 530 0 0 {name=l67 lab=D2}
C {lab_pin.sym} 1620 500 0 0 {name=l68 lab=VSS}
T {2 fins lvt: transparent while Q0 high} 1660 480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2000 500 0 0 {name=N18 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2020 470 0 0 {name=l69 lab=LATCH2}
C {lab_pin.sym} 1980 500 0 0 {name=l70 lab=Q2}
C {lab_pin.sym} 2020 530 0 0 {name=l71 lab=D2}
C {lab_pin.sym} 2020 500 0 0 {name=l72 lab=VDD}
T {2 fins lvt: Q(q) is Q(q+2) inverted} 2060 480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 700 0 0 {name=N19 model=pmos_rvt nfin=2}
C {lab_pin.sym} 20 670 0 0 {name=l73 lab=LATCH_BAR2}
C {lab_pin.sym} -20 700 0 0 {name=l74 lab=LATCH2}
C {lab_pin.sym} 20 730 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 20 700 0 0 {name=l76 lab=VDD}
T {2 fins: keeper and POST select} 60 680 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 700 0 0 {name=N20 model=nmos_rvt nfin=2}
C {lab_pin.sym} 420 670 0 0 {name=l77 lab=LATCH_BAR2}
C {lab_pin.sym} 380 700 0 0 {name=l78 lab=LATCH2}
C {lab_pin.sym} 420 730 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 420 700 0 0 {name=l80 lab=VSS}
T {2 fins: keeper and POST select} 460 680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 700 0 0 {name=N21 model=pmos_rvt nfin=2}
C {lab_pin.sym} 820 670 0 0 {name=l81 lab=HOLD2_UP}
C {lab_pin.sym} 780 700 0 0 {name=l82 lab=LATCH_BAR2}
C {lab_pin.sym} 820 730 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 820 700 0 0 {name=l84 lab=VDD}
T {2 fins: holds against selector kickback} 860 680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 700 0 0 {name=N22 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1220 670 0 0 {name=l85 lab=LATCH2}
C {lab_pin.sym} 1180 700 0 0 {name=l86 lab=Q0}
C {lab_pin.sym} 1220 730 0 0 {name=l87 lab=HOLD2_UP}
C {lab_pin.sym} 1220 700 0 0 {name=l88 lab=VDD}
T {2 fins: keeper clock} 1260 680 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 700 0 0 {name=N23 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1620 670 0 0 {name=l89 lab=LATCH2}
C {lab_pin.sym} 1580 700 0 0 {name=l90 lab=Q2}
C {lab_pin.sym} 1620 730 0 0 {name=l91 lab=HOLD2_DOWN}
C {lab_pin.sym} 1620 700 0 0 {name=l92 lab=VSS}
T {2 fins: keeper clock} 1660 680 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2000 700 0 0 {name=N24 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2020 670 0 0 {name=l93 lab=HOLD2_DOWN}
C {lab_pin.sym} 1980 700 0 0 {name=l94 lab=LATCH_BAR2}
C {lab_pin.sym} 2020 730 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2020 700 0 0 {name=l96 lab=VSS}
T {2 fins: holds against selector kickback} 2060 680 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 900 0 0 {name=N25 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=LATCH3}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=Q1}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=D3}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=VSS}
T {2 fins lvt: transparent while Q1 high} 60 880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 900 0 0 {name=N26 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 870 0 0 {name=l101 lab=LATCH3}
C {lab_pin.sym} 380 900 0 0 {name=l102 lab=Q3}
C {lab_pin.sym} 420 930 0 0 {name=l103 lab=D3}
C {lab_pin.sym} 420 900 0 0 {name=l104 lab=VDD}
T {2 fins lvt: Q(q) is Q(q+2) inverted} 460 880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 900 0 0 {name=N27 model=pmos_rvt nfin=2}
C {lab_pin.sym} 820 870 0 0 {name=l105 lab=LATCH_BAR3}
C {lab_pin.sym} 780 900 0 0 {name=l106 lab=LATCH3}
C {lab_pin.sym} 820 930 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 820 900 0 0 {name=l108 lab=VDD}
T {2 fins: keeper and POST select} 860 880 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 900 0 0 {name=N28 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1220 870 0 0 {name=l109 lab=LATCH_BAR3}
C {lab_pin.sym} 1180 900 0 0 {name=l110 lab=LATCH3}
C {lab_pin.sym} 1220 930 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l112 lab=VSS}
T {2 fins: keeper and POST select} 1260 880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 900 0 0 {name=N29 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1620 870 0 0 {name=l113 lab=HOLD3_UP}
C {lab_pin.sym} 1580 900 0 0 {name=l114 lab=LATCH_BAR3}
C {lab_pin.sym} 1620 930 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1620 900 0 0 {name=l116 lab=VDD}
T {2 fins: holds against selector kickback} 1660 880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2000 900 0 0 {name=N30 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2020 870 0 0 {name=l117 lab=LATCH3}
C {lab_pin.sym} 1980 900 0 0 {name=l118 lab=Q1}
C {lab_pin.sym} 2020 930 0 0 {name=l119 lab=HOLD3_UP}
C {lab_pin.sym} 2020 900 0 0 {name=l120 lab=VDD}
T {2 fins: keeper clock} 2060 880 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1100 0 0 {name=N31 model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 1070 0 0 {name=l121 lab=LATCH3}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=Q3}
C {lab_pin.sym} 20 1130 0 0 {name=l123 lab=HOLD3_DOWN}
C {lab_pin.sym} 20 1100 0 0 {name=l124 lab=VSS}
T {2 fins: keeper clock} 60 1080 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 1100 0 0 {name=N32 model=nmos_rvt nfin=2}
C {lab_pin.sym} 420 1070 0 0 {name=l125 lab=HOLD3_DOWN}
C {lab_pin.sym} 380 1100 0 0 {name=l126 lab=LATCH_BAR3}
C {lab_pin.sym} 420 1130 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 420 1100 0 0 {name=l128 lab=VSS}
T {2 fins: holds against selector kickback} 460 1080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 1100 0 0 {name=N33 model=pmos_rvt nfin=1}
C {lab_pin.sym} 820 1070 0 0 {name=l129 lab=TAPEN_BAR}
C {lab_pin.sym} 780 1100 0 0 {name=l130 lab=TAPEN}
C {lab_pin.sym} 820 1130 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 820 1100 0 0 {name=l132 lab=VDD}
T {1 fin: static select} 860 1080 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 1100 0 0 {name=N34 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1220 1070 0 0 {name=l133 lab=TAPEN_BAR}
C {lab_pin.sym} 1180 1100 0 0 {name=l134 lab=TAPEN}
C {lab_pin.sym} 1220 1130 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1220 1100 0 0 {name=l136 lab=VSS}
T {1 fin: static select} 1260 1080 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 1100 0 0 {name=N35 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1620 1070 0 0 {name=l137 lab=POST_DATA0}
C {lab_pin.sym} 1580 1100 0 0 {name=l138 lab=TAPEN_BAR}
C {lab_pin.sym} 1620 1130 0 0 {name=l139 lab=LATCH0}
C {lab_pin.sym} 1620 1100 0 0 {name=l140 lab=VSS}
T {2 fins: TAPEN low, POST follows MAIN} 1660 1080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2000 1100 0 0 {name=N36 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2020 1070 0 0 {name=l141 lab=POST_DATA0}
C {lab_pin.sym} 1980 1100 0 0 {name=l142 lab=TAPEN}
C {lab_pin.sym} 2020 1130 0 0 {name=l143 lab=LATCH0}
C {lab_pin.sym} 2020 1100 0 0 {name=l144 lab=VDD}
T {2 fins: settles a slot ahead} 2060 1080 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1300 0 0 {name=N37 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 1270 0 0 {name=l145 lab=POST_DATA0}
C {lab_pin.sym} -20 1300 0 0 {name=l146 lab=TAPEN}
C {lab_pin.sym} 20 1330 0 0 {name=l147 lab=LATCH_BAR3}
C {lab_pin.sym} 20 1300 0 0 {name=l148 lab=VSS}
T {2 fins: TAPEN high, NOT D(q-1)} 60 1280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 1300 0 0 {name=N38 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 1270 0 0 {name=l149 lab=POST_DATA0}
C {lab_pin.sym} 380 1300 0 0 {name=l150 lab=TAPEN_BAR}
C {lab_pin.sym} 420 1330 0 0 {name=l151 lab=LATCH_BAR3}
C {lab_pin.sym} 420 1300 0 0 {name=l152 lab=VDD}
T {2 fins: settles a slot ahead} 460 1280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 1300 0 0 {name=N39 model=nmos_lvt nfin=2}
C {lab_pin.sym} 820 1270 0 0 {name=l153 lab=POST_DATA1}
C {lab_pin.sym} 780 1300 0 0 {name=l154 lab=TAPEN_BAR}
C {lab_pin.sym} 820 1330 0 0 {name=l155 lab=LATCH1}
C {lab_pin.sym} 820 1300 0 0 {name=l156 lab=VSS}
T {2 fins: TAPEN low, POST follows MAIN} 860 1280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 1300 0 0 {name=N40 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1220 1270 0 0 {name=l157 lab=POST_DATA1}
C {lab_pin.sym} 1180 1300 0 0 {name=l158 lab=TAPEN}
C {lab_pin.sym} 1220 1330 0 0 {name=l159 lab=LATCH1}
C {lab_pin.sym} 1220 1300 0 0 {name=l160 lab=VDD}
T {2 fins: settles a slot ahead} 1260 1280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 1300 0 0 {name=N41 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1620 1270 0 0 {name=l161 lab=POST_DATA1}
C {lab_pin.sym} 1580 1300 0 0 {name=l162 lab=TAPEN}
C {lab_pin.sym} 1620 1330 0 0 {name=l163 lab=LATCH_BAR0}
C {lab_pin.sym} 1620 1300 0 0 {name=l164 lab=VSS}
T {2 fins: TAPEN high, NOT D(q-1)} 1660 1280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2000 1300 0 0 {name=N42 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2020 1270 0 0 {name=l165 lab=POST_DATA1}
C {lab_pin.sym} 1980 1300 0 0 {name=l166 lab=TAPEN_BAR}
C {lab_pin.sym} 2020 1330 0 0 {name=l167 lab=LATCH_BAR0}
C {lab_pin.sym} 2020 1300 0 0 {name=l168 lab=VDD}
T {2 fins: settles a slot ahead} 2060 1280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1500 0 0 {name=N43 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 1470 0 0 {name=l169 lab=POST_DATA2}
C {lab_pin.sym} -20 1500 0 0 {name=l170 lab=TAPEN_BAR}
C {lab_pin.sym} 20 1530 0 0 {name=l171 lab=LATCH2}
C {lab_pin.sym} 20 1500 0 0 {name=l172 lab=VSS}
T {2 fins: TAPEN low, POST follows MAIN} 60 1480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 1500 0 0 {name=N44 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 1470 0 0 {name=l173 lab=POST_DATA2}
C {lab_pin.sym} 380 1500 0 0 {name=l174 lab=TAPEN}
C {lab_pin.sym} 420 1530 0 0 {name=l175 lab=LATCH2}
C {lab_pin.sym} 420 1500 0 0 {name=l176 lab=VDD}
T {2 fins: settles a slot ahead} 460 1480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 1500 0 0 {name=N45 model=nmos_lvt nfin=2}
C {lab_pin.sym} 820 1470 0 0 {name=l177 lab=POST_DATA2}
C {lab_pin.sym} 780 1500 0 0 {name=l178 lab=TAPEN}
C {lab_pin.sym} 820 1530 0 0 {name=l179 lab=LATCH_BAR1}
C {lab_pin.sym} 820 1500 0 0 {name=l180 lab=VSS}
T {2 fins: TAPEN high, NOT D(q-1)} 860 1480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 1500 0 0 {name=N46 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1220 1470 0 0 {name=l181 lab=POST_DATA2}
C {lab_pin.sym} 1180 1500 0 0 {name=l182 lab=TAPEN_BAR}
C {lab_pin.sym} 1220 1530 0 0 {name=l183 lab=LATCH_BAR1}
C {lab_pin.sym} 1220 1500 0 0 {name=l184 lab=VDD}
T {2 fins: settles a slot ahead} 1260 1480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 1500 0 0 {name=N47 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1620 1470 0 0 {name=l185 lab=POST_DATA3}
C {lab_pin.sym} 1580 1500 0 0 {name=l186 lab=TAPEN_BAR}
C {lab_pin.sym} 1620 1530 0 0 {name=l187 lab=LATCH3}
C {lab_pin.sym} 1620 1500 0 0 {name=l188 lab=VSS}
T {2 fins: TAPEN low, POST follows MAIN} 1660 1480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2000 1500 0 0 {name=N48 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2020 1470 0 0 {name=l189 lab=POST_DATA3}
C {lab_pin.sym} 1980 1500 0 0 {name=l190 lab=TAPEN}
C {lab_pin.sym} 2020 1530 0 0 {name=l191 lab=LATCH3}
C {lab_pin.sym} 2020 1500 0 0 {name=l192 lab=VDD}
T {2 fins: settles a slot ahead} 2060 1480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1700 0 0 {name=N49 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 1670 0 0 {name=l193 lab=POST_DATA3}
C {lab_pin.sym} -20 1700 0 0 {name=l194 lab=TAPEN}
C {lab_pin.sym} 20 1730 0 0 {name=l195 lab=LATCH_BAR2}
C {lab_pin.sym} 20 1700 0 0 {name=l196 lab=VSS}
T {2 fins: TAPEN high, NOT D(q-1)} 60 1680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 1700 0 0 {name=N50 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 1670 0 0 {name=l197 lab=POST_DATA3}
C {lab_pin.sym} 380 1700 0 0 {name=l198 lab=TAPEN_BAR}
C {lab_pin.sym} 420 1730 0 0 {name=l199 lab=LATCH_BAR2}
C {lab_pin.sym} 420 1700 0 0 {name=l200 lab=VDD}
T {2 fins: settles a slot ahead} 460 1680 0 0 0.15 0.15 {}
T {Slot pulses: PULSE(q) high while Q(q) and Q(q-1) are high, one NAND2 and inverter a slot, shared by MAIN and POST} 0 1980 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2100 0 0 {name=N51 model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 2070 0 0 {name=l201 lab=PULSE_BAR0}
C {lab_pin.sym} -20 2100 0 0 {name=l202 lab=Q0}
C {lab_pin.sym} 20 2130 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 20 2100 0 0 {name=l204 lab=VDD}
T {3 fins lvt: same gate and load in every slot} 60 2080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 2100 0 0 {name=N52 model=pmos_lvt nfin=3}
C {lab_pin.sym} 420 2070 0 0 {name=l205 lab=PULSE_BAR0}
C {lab_pin.sym} 380 2100 0 0 {name=l206 lab=Q3}
C {lab_pin.sym} 420 2130 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 420 2100 0 0 {name=l208 lab=VDD}
T {3 fins lvt: ends the pulse as Q(q-1) falls} 460 2080 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 2100 0 0 {name=N53 model=nmos_lvt nfin=4}
C {lab_pin.sym} 820 2070 0 0 {name=l209 lab=PULSE_BAR0}
C {lab_pin.sym} 780 2100 0 0 {name=l210 lab=Q0}
C {lab_pin.sym} 820 2130 0 0 {name=l211 lab=PULSE_MID0}
C {lab_pin.sym} 820 2100 0 0 {name=l212 lab=VSS}
T {4 fins lvt: opening edge Q(q) next to the output, two-high against 3-fin pull-ups} 860 2080 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 2100 0 0 {name=N54 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1220 2070 0 0 {name=l213 lab=PULSE_MID0}
C {lab_pin.sym} 1180 2100 0 0 {name=l214 lab=Q3}
C {lab_pin.sym} 1220 2130 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1220 2100 0 0 {name=l216 lab=VSS}
T {4 fins lvt: Q(q-1) settled a slot ahead, at the rail} 1260 2080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 2100 0 0 {name=N55 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1620 2070 0 0 {name=l217 lab=PULSE0}
C {lab_pin.sym} 1580 2100 0 0 {name=l218 lab=PULSE_BAR0}
C {lab_pin.sym} 1620 2130 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 1620 2100 0 0 {name=l220 lab=VDD}
T {6 fins lvt: drives the MAIN and POST pulse nmos (6 fins) with a sharp edge} 1660 2080 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2000 2100 0 0 {name=N56 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2020 2070 0 0 {name=l221 lab=PULSE0}
C {lab_pin.sym} 1980 2100 0 0 {name=l222 lab=PULSE_BAR0}
C {lab_pin.sym} 2020 2130 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 2020 2100 0 0 {name=l224 lab=VSS}
T {4 fins lvt: P/N 3:2} 2060 2080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 2300 0 0 {name=N57 model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 2270 0 0 {name=l225 lab=PULSE_BAR1}
C {lab_pin.sym} -20 2300 0 0 {name=l226 lab=Q1}
C {lab_pin.sym} 20 2330 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 20 2300 0 0 {name=l228 lab=VDD}
T {3 fins lvt: as slot 0} 60 2280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 2300 0 0 {name=N58 model=pmos_lvt nfin=3}
C {lab_pin.sym} 420 2270 0 0 {name=l229 lab=PULSE_BAR1}
C {lab_pin.sym} 380 2300 0 0 {name=l230 lab=Q0}
C {lab_pin.sym} 420 2330 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 420 2300 0 0 {name=l232 lab=VDD}
T {3 fins lvt: as slot 0} 460 2280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 2300 0 0 {name=N59 model=nmos_lvt nfin=4}
C {lab_pin.sym} 820 2270 0 0 {name=l233 lab=PULSE_BAR1}
C {lab_pin.sym} 780 2300 0 0 {name=l234 lab=Q1}
C {lab_pin.sym} 820 2330 0 0 {name=l235 lab=PULSE_MID1}
C {lab_pin.sym} 820 2300 0 0 {name=l236 lab=VSS}
T {4 fins lvt: as slot 0} 860 2280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 2300 0 0 {name=N60 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1220 2270 0 0 {name=l237 lab=PULSE_MID1}
C {lab_pin.sym} 1180 2300 0 0 {name=l238 lab=Q0}
C {lab_pin.sym} 1220 2330 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 1220 2300 0 0 {name=l240 lab=VSS}
T {4 fins lvt: as slot 0} 1260 2280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 2300 0 0 {name=N61 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1620 2270 0 0 {name=l241 lab=PULSE1}
C {lab_pin.sym} 1580 2300 0 0 {name=l242 lab=PULSE_BAR1}
C {lab_pin.sym} 1620 2330 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 1620 2300 0 0 {name=l244 lab=VDD}
T {6 fins lvt: as slot 0} 1660 2280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2000 2300 0 0 {name=N62 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2020 2270 0 0 {name=l245 lab=PULSE1}
C {lab_pin.sym} 1980 2300 0 0 {name=l246 lab=PULSE_BAR1}
C {lab_pin.sym} 2020 2330 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 2020 2300 0 0 {name=l248 lab=VSS}
T {4 fins lvt: as slot 0} 2060 2280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 2500 0 0 {name=N63 model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 2470 0 0 {name=l249 lab=PULSE_BAR2}
C {lab_pin.sym} -20 2500 0 0 {name=l250 lab=Q2}
C {lab_pin.sym} 20 2530 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 20 2500 0 0 {name=l252 lab=VDD}
T {3 fins lvt: as slot 0} 60 2480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 2500 0 0 {name=N64 model=pmos_lvt nfin=3}
C {lab_pin.sym} 420 2470 0 0 {name=l253 lab=PULSE_BAR2}
C {lab_pin.sym} 380 2500 0 0 {name=l254 lab=Q1}
C {lab_pin.sym} 420 2530 0 0 {name=l255 lab=VDD}
C {lab_pin.sym} 420 2500 0 0 {name=l256 lab=VDD}
T {3 fins lvt: as slot 0} 460 2480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 2500 0 0 {name=N65 model=nmos_lvt nfin=4}
C {lab_pin.sym} 820 2470 0 0 {name=l257 lab=PULSE_BAR2}
C {lab_pin.sym} 780 2500 0 0 {name=l258 lab=Q2}
C {lab_pin.sym} 820 2530 0 0 {name=l259 lab=PULSE_MID2}
C {lab_pin.sym} 820 2500 0 0 {name=l260 lab=VSS}
T {4 fins lvt: as slot 0} 860 2480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 2500 0 0 {name=N66 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1220 2470 0 0 {name=l261 lab=PULSE_MID2}
C {lab_pin.sym} 1180 2500 0 0 {name=l262 lab=Q1}
C {lab_pin.sym} 1220 2530 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 1220 2500 0 0 {name=l264 lab=VSS}
T {4 fins lvt: as slot 0} 1260 2480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 2500 0 0 {name=N67 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1620 2470 0 0 {name=l265 lab=PULSE2}
C {lab_pin.sym} 1580 2500 0 0 {name=l266 lab=PULSE_BAR2}
C {lab_pin.sym} 1620 2530 0 0 {name=l267 lab=VDD}
C {lab_pin.sym} 1620 2500 0 0 {name=l268 lab=VDD}
T {6 fins lvt: as slot 0} 1660 2480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2000 2500 0 0 {name=N68 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2020 2470 0 0 {name=l269 lab=PULSE2}
C {lab_pin.sym} 1980 2500 0 0 {name=l270 lab=PULSE_BAR2}
C {lab_pin.sym} 2020 2530 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 2020 2500 0 0 {name=l272 lab=VSS}
T {4 fins lvt: as slot 0} 2060 2480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 2700 0 0 {name=N69 model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 2670 0 0 {name=l273 lab=PULSE_BAR3}
C {lab_pin.sym} -20 2700 0 0 {name=l274 lab=Q3}
C {lab_pin.sym} 20 2730 0 0 {name=l275 lab=VDD}
C {lab_pin.sym} 20 2700 0 0 {name=l276 lab=VDD}
T {3 fins lvt: as slot 0} 60 2680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 2700 0 0 {name=N70 model=pmos_lvt nfin=3}
C {lab_pin.sym} 420 2670 0 0 {name=l277 lab=PULSE_BAR3}
C {lab_pin.sym} 380 2700 0 0 {name=l278 lab=Q2}
C {lab_pin.sym} 420 2730 0 0 {name=l279 lab=VDD}
C {lab_pin.sym} 420 2700 0 0 {name=l280 lab=VDD}
T {3 fins lvt: as slot 0} 460 2680 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 2700 0 0 {name=N71 model=nmos_lvt nfin=4}
C {lab_pin.sym} 820 2670 0 0 {name=l281 lab=PULSE_BAR3}
C {lab_pin.sym} 780 2700 0 0 {name=l282 lab=Q3}
C {lab_pin.sym} 820 2730 0 0 {name=l283 lab=PULSE_MID3}
C {lab_pin.sym} 820 2700 0 0 {name=l284 lab=VSS}
T {4 fins lvt: as slot 0} 860 2680 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 2700 0 0 {name=N72 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1220 2670 0 0 {name=l285 lab=PULSE_MID3}
C {lab_pin.sym} 1180 2700 0 0 {name=l286 lab=Q2}
C {lab_pin.sym} 1220 2730 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 1220 2700 0 0 {name=l288 lab=VSS}
T {4 fins lvt: as slot 0} 1260 2680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 2700 0 0 {name=N73 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1620 2670 0 0 {name=l289 lab=PULSE3}
C {lab_pin.sym} 1580 2700 0 0 {name=l290 lab=PULSE_BAR3}
C {lab_pin.sym} 1620 2730 0 0 {name=l291 lab=VDD}
C {lab_pin.sym} 1620 2700 0 0 {name=l292 lab=VDD}
T {6 fins lvt: as slot 0} 1660 2680 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2000 2700 0 0 {name=N74 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2020 2670 0 0 {name=l293 lab=PULSE3}
C {lab_pin.sym} 1980 2700 0 0 {name=l294 lab=PULSE_BAR3}
C {lab_pin.sym} 2020 2730 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 2020 2700 0 0 {name=l296 lab=VSS}
T {4 fins lvt: as slot 0} 2060 2680 0 0 0.15 0.15 {}
T {MAIN: four equal clocked inverters on MAIN_BAR, pulse device at the node, data at the rail} 0 2780 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2900 0 0 {name=N75 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 2870 0 0 {name=l297 lab=MAIN_BAR}
C {lab_pin.sym} -20 2900 0 0 {name=l298 lab=PULSE_BAR0}
C {lab_pin.sym} 20 2930 0 0 {name=l299 lab=MAIN_UP0}
C {lab_pin.sym} 20 2900 0 0 {name=l300 lab=VDD}
T {4 fins lvt: slot pulse at the node, 4:3 to the pull-down for equal edges} 60 2880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 2900 0 0 {name=N76 model=pmos_lvt nfin=4}
C {lab_pin.sym} 420 2870 0 0 {name=l301 lab=MAIN_UP0}
C {lab_pin.sym} 380 2900 0 0 {name=l302 lab=LATCH0}
C {lab_pin.sym} 420 2930 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} 420 2900 0 0 {name=l304 lab=VDD}
T {4 fins lvt: data settled 28 ps ahead of the slot, at the rail} 460 2880 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 2900 0 0 {name=N77 model=nmos_lvt nfin=3}
C {lab_pin.sym} 820 2870 0 0 {name=l305 lab=MAIN_BAR}
C {lab_pin.sym} 780 2900 0 0 {name=l306 lab=PULSE0}
C {lab_pin.sym} 820 2930 0 0 {name=l307 lab=MAIN_DOWN0}
C {lab_pin.sym} 820 2900 0 0 {name=l308 lab=VSS}
T {3 fins lvt: slot pulse at the node} 860 2880 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 2900 0 0 {name=N78 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1220 2870 0 0 {name=l309 lab=MAIN_DOWN0}
C {lab_pin.sym} 1180 2900 0 0 {name=l310 lab=LATCH0}
C {lab_pin.sym} 1220 2930 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 1220 2900 0 0 {name=l312 lab=VSS}
T {3 fins lvt: data at the rail} 1260 2880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 2900 0 0 {name=N79 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1620 2870 0 0 {name=l313 lab=MAIN_BAR}
C {lab_pin.sym} 1580 2900 0 0 {name=l314 lab=PULSE_BAR1}
C {lab_pin.sym} 1620 2930 0 0 {name=l315 lab=MAIN_UP1}
C {lab_pin.sym} 1620 2900 0 0 {name=l316 lab=VDD}
T {4 fins lvt: as slot 0} 1660 2880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2000 2900 0 0 {name=N80 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2020 2870 0 0 {name=l317 lab=MAIN_UP1}
C {lab_pin.sym} 1980 2900 0 0 {name=l318 lab=LATCH1}
C {lab_pin.sym} 2020 2930 0 0 {name=l319 lab=VDD}
C {lab_pin.sym} 2020 2900 0 0 {name=l320 lab=VDD}
T {4 fins lvt: as slot 0} 2060 2880 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2400 2900 0 0 {name=N81 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2420 2870 0 0 {name=l321 lab=MAIN_BAR}
C {lab_pin.sym} 2380 2900 0 0 {name=l322 lab=PULSE1}
C {lab_pin.sym} 2420 2930 0 0 {name=l323 lab=MAIN_DOWN1}
C {lab_pin.sym} 2420 2900 0 0 {name=l324 lab=VSS}
T {3 fins lvt: as slot 0} 2460 2880 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2800 2900 0 0 {name=N82 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2820 2870 0 0 {name=l325 lab=MAIN_DOWN1}
C {lab_pin.sym} 2780 2900 0 0 {name=l326 lab=LATCH1}
C {lab_pin.sym} 2820 2930 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 2820 2900 0 0 {name=l328 lab=VSS}
T {3 fins lvt: as slot 0} 2860 2880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 3100 0 0 {name=N83 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 3070 0 0 {name=l329 lab=MAIN_BAR}
C {lab_pin.sym} -20 3100 0 0 {name=l330 lab=PULSE_BAR2}
C {lab_pin.sym} 20 3130 0 0 {name=l331 lab=MAIN_UP2}
C {lab_pin.sym} 20 3100 0 0 {name=l332 lab=VDD}
T {4 fins lvt: as slot 0} 60 3080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 3100 0 0 {name=N84 model=pmos_lvt nfin=4}
C {lab_pin.sym} 420 3070 0 0 {name=l333 lab=MAIN_UP2}
C {lab_pin.sym} 380 3100 0 0 {name=l334 lab=LATCH2}
C {lab_pin.sym} 420 3130 0 0 {name=l335 lab=VDD}
C {lab_pin.sym} 420 3100 0 0 {name=l336 lab=VDD}
T {4 fins lvt: as slot 0} 460 3080 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 3100 0 0 {name=N85 model=nmos_lvt nfin=3}
C {lab_pin.sym} 820 3070 0 0 {name=l337 lab=MAIN_BAR}
C {lab_pin.sym} 780 3100 0 0 {name=l338 lab=PULSE2}
C {lab_pin.sym} 820 3130 0 0 {name=l339 lab=MAIN_DOWN2}
C {lab_pin.sym} 820 3100 0 0 {name=l340 lab=VSS}
T {3 fins lvt: as slot 0} 860 3080 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 3100 0 0 {name=N86 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1220 3070 0 0 {name=l341 lab=MAIN_DOWN2}
C {lab_pin.sym} 1180 3100 0 0 {name=l342 lab=LATCH2}
C {lab_pin.sym} 1220 3130 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 1220 3100 0 0 {name=l344 lab=VSS}
T {3 fins lvt: as slot 0} 1260 3080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 3100 0 0 {name=N87 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1620 3070 0 0 {name=l345 lab=MAIN_BAR}
C {lab_pin.sym} 1580 3100 0 0 {name=l346 lab=PULSE_BAR3}
C {lab_pin.sym} 1620 3130 0 0 {name=l347 lab=MAIN_UP3}
C {lab_pin.sym} 1620 3100 0 0 {name=l348 lab=VDD}
T {4 fins lvt: as slot 0} 1660 3080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2000 3100 0 0 {name=N88 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2020 3070 0 0 {name=l349 lab=MAIN_UP3}
C {lab_pin.sym} 1980 3100 0 0 {name=l350 lab=LATCH3}
C {lab_pin.sym} 2020 3130 0 0 {name=l351 lab=VDD}
C {lab_pin.sym} 2020 3100 0 0 {name=l352 lab=VDD}
T {4 fins lvt: as slot 0} 2060 3080 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2400 3100 0 0 {name=N89 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2420 3070 0 0 {name=l353 lab=MAIN_BAR}
C {lab_pin.sym} 2380 3100 0 0 {name=l354 lab=PULSE3}
C {lab_pin.sym} 2420 3130 0 0 {name=l355 lab=MAIN_DOWN3}
C {lab_pin.sym} 2420 3100 0 0 {name=l356 lab=VSS}
T {3 fins lvt: as slot 0} 2460 3080 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2800 3100 0 0 {name=N90 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2820 3070 0 0 {name=l357 lab=MAIN_DOWN3}
C {lab_pin.sym} 2780 3100 0 0 {name=l358 lab=LATCH3}
C {lab_pin.sym} 2820 3130 0 0 {name=l359 lab=VSS}
C {lab_pin.sym} 2820 3100 0 0 {name=l360 lab=VSS}
T {3 fins lvt: as slot 0} 2860 3080 0 0 0.15 0.15 {}
T {POST: the same four branches on POST_BAR, data from the TAPEN selectors} 0 3180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 3300 0 0 {name=N91 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 3270 0 0 {name=l361 lab=POST_BAR}
C {lab_pin.sym} -20 3300 0 0 {name=l362 lab=PULSE_BAR0}
C {lab_pin.sym} 20 3330 0 0 {name=l363 lab=POST_UP0}
C {lab_pin.sym} 20 3300 0 0 {name=l364 lab=VDD}
T {4 fins lvt: as MAIN, so POST keeps MAIN's timing} 60 3280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 3300 0 0 {name=N92 model=pmos_lvt nfin=4}
C {lab_pin.sym} 420 3270 0 0 {name=l365 lab=POST_UP0}
C {lab_pin.sym} 380 3300 0 0 {name=l366 lab=POST_DATA0}
C {lab_pin.sym} 420 3330 0 0 {name=l367 lab=VDD}
C {lab_pin.sym} 420 3300 0 0 {name=l368 lab=VDD}
T {4 fins lvt: as MAIN} 460 3280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 3300 0 0 {name=N93 model=nmos_lvt nfin=3}
C {lab_pin.sym} 820 3270 0 0 {name=l369 lab=POST_BAR}
C {lab_pin.sym} 780 3300 0 0 {name=l370 lab=PULSE0}
C {lab_pin.sym} 820 3330 0 0 {name=l371 lab=POST_DOWN0}
C {lab_pin.sym} 820 3300 0 0 {name=l372 lab=VSS}
T {3 fins lvt: as MAIN} 860 3280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 3300 0 0 {name=N94 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1220 3270 0 0 {name=l373 lab=POST_DOWN0}
C {lab_pin.sym} 1180 3300 0 0 {name=l374 lab=POST_DATA0}
C {lab_pin.sym} 1220 3330 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 1220 3300 0 0 {name=l376 lab=VSS}
T {3 fins lvt: as MAIN} 1260 3280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 3300 0 0 {name=N95 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1620 3270 0 0 {name=l377 lab=POST_BAR}
C {lab_pin.sym} 1580 3300 0 0 {name=l378 lab=PULSE_BAR1}
C {lab_pin.sym} 1620 3330 0 0 {name=l379 lab=POST_UP1}
C {lab_pin.sym} 1620 3300 0 0 {name=l380 lab=VDD}
T {4 fins lvt: as MAIN} 1660 3280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2000 3300 0 0 {name=N96 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2020 3270 0 0 {name=l381 lab=POST_UP1}
C {lab_pin.sym} 1980 3300 0 0 {name=l382 lab=POST_DATA1}
C {lab_pin.sym} 2020 3330 0 0 {name=l383 lab=VDD}
C {lab_pin.sym} 2020 3300 0 0 {name=l384 lab=VDD}
T {4 fins lvt: as MAIN} 2060 3280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2400 3300 0 0 {name=N97 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2420 3270 0 0 {name=l385 lab=POST_BAR}
C {lab_pin.sym} 2380 3300 0 0 {name=l386 lab=PULSE1}
C {lab_pin.sym} 2420 3330 0 0 {name=l387 lab=POST_DOWN1}
C {lab_pin.sym} 2420 3300 0 0 {name=l388 lab=VSS}
T {3 fins lvt: as MAIN} 2460 3280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2800 3300 0 0 {name=N98 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2820 3270 0 0 {name=l389 lab=POST_DOWN1}
C {lab_pin.sym} 2780 3300 0 0 {name=l390 lab=POST_DATA1}
C {lab_pin.sym} 2820 3330 0 0 {name=l391 lab=VSS}
C {lab_pin.sym} 2820 3300 0 0 {name=l392 lab=VSS}
T {3 fins lvt: as MAIN} 2860 3280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 3500 0 0 {name=N99 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 3470 0 0 {name=l393 lab=POST_BAR}
C {lab_pin.sym} -20 3500 0 0 {name=l394 lab=PULSE_BAR2}
C {lab_pin.sym} 20 3530 0 0 {name=l395 lab=POST_UP2}
C {lab_pin.sym} 20 3500 0 0 {name=l396 lab=VDD}
T {4 fins lvt: as MAIN} 60 3480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 3500 0 0 {name=N100 model=pmos_lvt nfin=4}
C {lab_pin.sym} 420 3470 0 0 {name=l397 lab=POST_UP2}
C {lab_pin.sym} 380 3500 0 0 {name=l398 lab=POST_DATA2}
C {lab_pin.sym} 420 3530 0 0 {name=l399 lab=VDD}
C {lab_pin.sym} 420 3500 0 0 {name=l400 lab=VDD}
T {4 fins lvt: as MAIN} 460 3480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 3500 0 0 {name=N101 model=nmos_lvt nfin=3}
C {lab_pin.sym} 820 3470 0 0 {name=l401 lab=POST_BAR}
C {lab_pin.sym} 780 3500 0 0 {name=l402 lab=PULSE2}
C {lab_pin.sym} 820 3530 0 0 {name=l403 lab=POST_DOWN2}
C {lab_pin.sym} 820 3500 0 0 {name=l404 lab=VSS}
T {3 fins lvt: as MAIN} 860 3480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 3500 0 0 {name=N102 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1220 3470 0 0 {name=l405 lab=POST_DOWN2}
C {lab_pin.sym} 1180 3500 0 0 {name=l406 lab=POST_DATA2}
C {lab_pin.sym} 1220 3530 0 0 {name=l407 lab=VSS}
C {lab_pin.sym} 1220 3500 0 0 {name=l408 lab=VSS}
T {3 fins lvt: as MAIN} 1260 3480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 3500 0 0 {name=N103 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1620 3470 0 0 {name=l409 lab=POST_BAR}
C {lab_pin.sym} 1580 3500 0 0 {name=l410 lab=PULSE_BAR3}
C {lab_pin.sym} 1620 3530 0 0 {name=l411 lab=POST_UP3}
C {lab_pin.sym} 1620 3500 0 0 {name=l412 lab=VDD}
T {4 fins lvt: as MAIN} 1660 3480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2000 3500 0 0 {name=N104 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2020 3470 0 0 {name=l413 lab=POST_UP3}
C {lab_pin.sym} 1980 3500 0 0 {name=l414 lab=POST_DATA3}
C {lab_pin.sym} 2020 3530 0 0 {name=l415 lab=VDD}
C {lab_pin.sym} 2020 3500 0 0 {name=l416 lab=VDD}
T {4 fins lvt: as MAIN} 2060 3480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2400 3500 0 0 {name=N105 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2420 3470 0 0 {name=l417 lab=POST_BAR}
C {lab_pin.sym} 2380 3500 0 0 {name=l418 lab=PULSE3}
C {lab_pin.sym} 2420 3530 0 0 {name=l419 lab=POST_DOWN3}
C {lab_pin.sym} 2420 3500 0 0 {name=l420 lab=VSS}
T {3 fins lvt: as MAIN} 2460 3480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2800 3500 0 0 {name=N106 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2820 3470 0 0 {name=l421 lab=POST_DOWN3}
C {lab_pin.sym} 2780 3500 0 0 {name=l422 lab=POST_DATA3}
C {lab_pin.sym} 2820 3530 0 0 {name=l423 lab=VSS}
C {lab_pin.sym} 2820 3500 0 0 {name=l424 lab=VSS}
T {3 fins lvt: as MAIN} 2860 3480 0 0 0.15 0.15 {}
T {Output inverters} 0 3580 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 3700 0 0 {name=N107 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 3670 0 0 {name=l425 lab=MAIN}
C {lab_pin.sym} -20 3700 0 0 {name=l426 lab=MAIN_BAR}
C {lab_pin.sym} 20 3730 0 0 {name=l427 lab=VDD}
C {lab_pin.sym} 20 3700 0 0 {name=l428 lab=VDD}
T {4 fins lvt: drives predrv and cm_boost inputs, 10 fins} 60 3680 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 3700 0 0 {name=N108 model=nmos_lvt nfin=3}
C {lab_pin.sym} 420 3670 0 0 {name=l429 lab=MAIN}
C {lab_pin.sym} 380 3700 0 0 {name=l430 lab=MAIN_BAR}
C {lab_pin.sym} 420 3730 0 0 {name=l431 lab=VSS}
C {lab_pin.sym} 420 3700 0 0 {name=l432 lab=VSS}
T {3 fins lvt: P/N 4:3 for equal MAIN edges} 460 3680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 3700 0 0 {name=N109 model=pmos_lvt nfin=4}
C {lab_pin.sym} 820 3670 0 0 {name=l433 lab=POST}
C {lab_pin.sym} 780 3700 0 0 {name=l434 lab=POST_BAR}
C {lab_pin.sym} 820 3730 0 0 {name=l435 lab=VDD}
C {lab_pin.sym} 820 3700 0 0 {name=l436 lab=VDD}
T {4 fins lvt: as MAIN} 860 3680 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 3700 0 0 {name=N110 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1220 3670 0 0 {name=l437 lab=POST}
C {lab_pin.sym} 1180 3700 0 0 {name=l438 lab=POST_BAR}
C {lab_pin.sym} 1220 3730 0 0 {name=l439 lab=VSS}
C {lab_pin.sym} 1220 3700 0 0 {name=l440 lab=VSS}
T {3 fins lvt: as MAIN} 1260 3680 0 0 0.15 0.15 {}
