v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ser2: 2:1 serializer, DA while CK high} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=CK}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=CKB}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=DA}
C {ipin.sym} -200 -100 0 0 {name=p6 lab=DB}
C {opin.sym} -200 -80 0 0 {name=p7 lab=Y}
C {asap7/pfet.sym} 0 100 0 0 {name=N1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=A_IN_UP}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=DA}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VDD}
T {3 fins lvt: closes on CK rise} 60 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 100 0 0 {name=N2 model=pmos_lvt nfin=3}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=A_STORE}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=A_IN_UP}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=VDD}
T {3 fins lvt: keeps setup near 20 ps} 460 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 100 0 0 {name=N3 model=nmos_lvt nfin=3}
C {lab_pin.sym} 820 70 0 0 {name=l9 lab=A_STORE}
C {lab_pin.sym} 780 100 0 0 {name=l10 lab=CKB}
C {lab_pin.sym} 820 130 0 0 {name=l11 lab=A_IN_DOWN}
C {lab_pin.sym} 820 100 0 0 {name=l12 lab=VSS}
T {3 fins lvt: keeps setup near 20 ps} 860 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 100 0 0 {name=N4 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1220 70 0 0 {name=l13 lab=A_IN_DOWN}
C {lab_pin.sym} 1180 100 0 0 {name=l14 lab=DA}
C {lab_pin.sym} 1220 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l16 lab=VSS}
T {3 fins lvt: closes on CK rise} 1260 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 100 0 0 {name=N5 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1620 70 0 0 {name=l17 lab=A_OUT}
C {lab_pin.sym} 1580 100 0 0 {name=l18 lab=A_STORE}
C {lab_pin.sym} 1620 130 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1620 100 0 0 {name=l20 lab=VDD}
T {3 fins: drives keeper and selector} 1660 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2000 100 0 0 {name=N6 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2020 70 0 0 {name=l21 lab=A_OUT}
C {lab_pin.sym} 1980 100 0 0 {name=l22 lab=A_STORE}
C {lab_pin.sym} 2020 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 100 0 0 {name=l24 lab=VSS}
T {2 fins: P/N 3:2} 2060 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 300 0 0 {name=N7 model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=A_HOLD_UP}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=A_OUT}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VDD}
T {1 fin: keeper, off while transparent} 60 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 300 0 0 {name=N8 model=pmos_rvt nfin=1}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=A_STORE}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=CKB}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=A_HOLD_UP}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=VDD}
T {1 fin: keeper clock} 460 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 300 0 0 {name=N9 model=nmos_rvt nfin=1}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=A_STORE}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=CK}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=A_HOLD_DOWN}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=VSS}
T {1 fin: keeper clock} 860 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 300 0 0 {name=N10 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=A_HOLD_DOWN}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=A_OUT}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=VSS}
T {1 fin: keeper, off while transparent} 1260 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 300 0 0 {name=N11 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=B_IN_UP}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=DB}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=VDD}
T {3 fins lvt: closes on CK rise} 1660 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2000 300 0 0 {name=N12 model=pmos_lvt nfin=3}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=B_STORE}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=CK}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=B_IN_UP}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=VDD}
T {3 fins lvt: keeps setup near 20 ps} 2060 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 500 0 0 {name=N13 model=nmos_lvt nfin=3}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=B_STORE}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=CKB}
C {lab_pin.sym} 20 530 0 0 {name=l51 lab=B_IN_DOWN}
C {lab_pin.sym} 20 500 0 0 {name=l52 lab=VSS}
T {3 fins lvt: keeps setup near 20 ps} 60 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 500 0 0 {name=N14 model=nmos_lvt nfin=3}
C {lab_pin.sym} 420 470 0 0 {name=l53 lab=B_IN_DOWN}
C {lab_pin.sym} 380 500 0 0 {name=l54 lab=DB}
C {lab_pin.sym} 420 530 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l56 lab=VSS}
T {3 fins lvt: closes on CK rise} 460 480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 500 0 0 {name=N15 model=pmos_rvt nfin=3}
C {lab_pin.sym} 820 470 0 0 {name=l57 lab=B_OUT}
C {lab_pin.sym} 780 500 0 0 {name=l58 lab=B_STORE}
C {lab_pin.sym} 820 530 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 820 500 0 0 {name=l60 lab=VDD}
T {3 fins: drives keeper and selector} 860 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 500 0 0 {name=N16 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1220 470 0 0 {name=l61 lab=B_OUT}
C {lab_pin.sym} 1180 500 0 0 {name=l62 lab=B_STORE}
C {lab_pin.sym} 1220 530 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 500 0 0 {name=l64 lab=VSS}
T {2 fins: P/N 3:2} 1260 480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 500 0 0 {name=N17 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1620 470 0 0 {name=l65 lab=B_HOLD_UP}
C {lab_pin.sym} 1580 500 0 0 {name=l66 lab=B_OUT}
C {lab_pin.sym} 1620 530 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1620 500 0 0 {name=l68 lab=VDD}
T {1 fin: keeper, off while transparent} 1660 480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2000 500 0 0 {name=N18 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2020 470 0 0 {name=l69 lab=B_STORE}
C {lab_pin.sym} 1980 500 0 0 {name=l70 lab=CKB}
C {lab_pin.sym} 2020 530 0 0 {name=l71 lab=B_HOLD_UP}
C {lab_pin.sym} 2020 500 0 0 {name=l72 lab=VDD}
T {1 fin: keeper clock} 2060 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 700 0 0 {name=N19 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 670 0 0 {name=l73 lab=B_STORE}
C {lab_pin.sym} -20 700 0 0 {name=l74 lab=CK}
C {lab_pin.sym} 20 730 0 0 {name=l75 lab=B_HOLD_DOWN}
C {lab_pin.sym} 20 700 0 0 {name=l76 lab=VSS}
T {1 fin: keeper clock} 60 680 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 700 0 0 {name=N20 model=nmos_rvt nfin=1}
C {lab_pin.sym} 420 670 0 0 {name=l77 lab=B_HOLD_DOWN}
C {lab_pin.sym} 380 700 0 0 {name=l78 lab=B_OUT}
C {lab_pin.sym} 420 730 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 420 700 0 0 {name=l80 lab=VSS}
T {1 fin: keeper, off while transparent} 460 680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 700 0 0 {name=N21 model=pmos_lvt nfin=3}
C {lab_pin.sym} 820 670 0 0 {name=l81 lab=R_IN_UP}
C {lab_pin.sym} 780 700 0 0 {name=l82 lab=B_OUT}
C {lab_pin.sym} 820 730 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 820 700 0 0 {name=l84 lab=VDD}
T {3 fins lvt: re-latch of DB, closes on CK fall} 860 680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 700 0 0 {name=N22 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1220 670 0 0 {name=l85 lab=R_STORE}
C {lab_pin.sym} 1180 700 0 0 {name=l86 lab=CKB}
C {lab_pin.sym} 1220 730 0 0 {name=l87 lab=R_IN_UP}
C {lab_pin.sym} 1220 700 0 0 {name=l88 lab=VDD}
T {3 fins lvt: keeps setup near 20 ps} 1260 680 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 700 0 0 {name=N23 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1620 670 0 0 {name=l89 lab=R_STORE}
C {lab_pin.sym} 1580 700 0 0 {name=l90 lab=CK}
C {lab_pin.sym} 1620 730 0 0 {name=l91 lab=R_IN_DOWN}
C {lab_pin.sym} 1620 700 0 0 {name=l92 lab=VSS}
T {3 fins lvt: keeps setup near 20 ps} 1660 680 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2000 700 0 0 {name=N24 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2020 670 0 0 {name=l93 lab=R_IN_DOWN}
C {lab_pin.sym} 1980 700 0 0 {name=l94 lab=B_OUT}
C {lab_pin.sym} 2020 730 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2020 700 0 0 {name=l96 lab=VSS}
T {3 fins lvt: re-latch of DB, closes on CK fall} 2060 680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 900 0 0 {name=N25 model=pmos_rvt nfin=3}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=R_OUT}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=R_STORE}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=VDD}
T {3 fins: drives keeper and selector} 60 880 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 900 0 0 {name=N26 model=nmos_rvt nfin=2}
C {lab_pin.sym} 420 870 0 0 {name=l101 lab=R_OUT}
C {lab_pin.sym} 380 900 0 0 {name=l102 lab=R_STORE}
C {lab_pin.sym} 420 930 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l104 lab=VSS}
T {2 fins: P/N 3:2} 460 880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 900 0 0 {name=N27 model=pmos_rvt nfin=1}
C {lab_pin.sym} 820 870 0 0 {name=l105 lab=R_HOLD_UP}
C {lab_pin.sym} 780 900 0 0 {name=l106 lab=R_OUT}
C {lab_pin.sym} 820 930 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 820 900 0 0 {name=l108 lab=VDD}
T {1 fin: keeper, off while transparent} 860 880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 900 0 0 {name=N28 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1220 870 0 0 {name=l109 lab=R_STORE}
C {lab_pin.sym} 1180 900 0 0 {name=l110 lab=CK}
C {lab_pin.sym} 1220 930 0 0 {name=l111 lab=R_HOLD_UP}
C {lab_pin.sym} 1220 900 0 0 {name=l112 lab=VDD}
T {1 fin: keeper clock} 1260 880 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 900 0 0 {name=N29 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1620 870 0 0 {name=l113 lab=R_STORE}
C {lab_pin.sym} 1580 900 0 0 {name=l114 lab=CKB}
C {lab_pin.sym} 1620 930 0 0 {name=l115 lab=R_HOLD_DOWN}
C {lab_pin.sym} 1620 900 0 0 {name=l116 lab=VSS}
T {1 fin: keeper clock} 1660 880 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2000 900 0 0 {name=N30 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2020 870 0 0 {name=l117 lab=R_HOLD_DOWN}
C {lab_pin.sym} 1980 900 0 0 {name=l118 lab=R_OUT}
C {lab_pin.sym} 2020 930 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2020 900 0 0 {name=l120 lab=VSS}
T {1 fin: keeper, off while transparent} 2060 880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1100 0 0 {name=N31 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 1070 0 0 {name=l121 lab=SEL_A_UP}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=A_OUT}
C {lab_pin.sym} 20 1130 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 20 1100 0 0 {name=l124 lab=VDD}
T {4 fins lvt: stacked pull-up matched to the pull-down} 60 1080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 1100 0 0 {name=N32 model=pmos_lvt nfin=4}
C {lab_pin.sym} 420 1070 0 0 {name=l125 lab=SELECT}
C {lab_pin.sym} 380 1100 0 0 {name=l126 lab=CKB}
C {lab_pin.sym} 420 1130 0 0 {name=l127 lab=SEL_A_UP}
C {lab_pin.sym} 420 1100 0 0 {name=l128 lab=VDD}
T {4 fins lvt: CK edge to Y is the timed path} 460 1080 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 1100 0 0 {name=N33 model=nmos_lvt nfin=3}
C {lab_pin.sym} 820 1070 0 0 {name=l129 lab=SELECT}
C {lab_pin.sym} 780 1100 0 0 {name=l130 lab=CK}
C {lab_pin.sym} 820 1130 0 0 {name=l131 lab=SEL_A_DOWN}
C {lab_pin.sym} 820 1100 0 0 {name=l132 lab=VSS}
T {3 fins lvt: CK edge to Y is the timed path} 860 1080 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 1100 0 0 {name=N34 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1220 1070 0 0 {name=l133 lab=SEL_A_DOWN}
C {lab_pin.sym} 1180 1100 0 0 {name=l134 lab=A_OUT}
C {lab_pin.sym} 1220 1130 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1220 1100 0 0 {name=l136 lab=VSS}
T {3 fins lvt: selector data} 1260 1080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 1100 0 0 {name=N35 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1620 1070 0 0 {name=l137 lab=SEL_B_UP}
C {lab_pin.sym} 1580 1100 0 0 {name=l138 lab=R_OUT}
C {lab_pin.sym} 1620 1130 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 1620 1100 0 0 {name=l140 lab=VDD}
T {4 fins lvt: stacked pull-up matched to the pull-down} 1660 1080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2000 1100 0 0 {name=N36 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2020 1070 0 0 {name=l141 lab=SELECT}
C {lab_pin.sym} 1980 1100 0 0 {name=l142 lab=CK}
C {lab_pin.sym} 2020 1130 0 0 {name=l143 lab=SEL_B_UP}
C {lab_pin.sym} 2020 1100 0 0 {name=l144 lab=VDD}
T {4 fins lvt: CK edge to Y is the timed path} 2060 1080 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1300 0 0 {name=N37 model=nmos_lvt nfin=3}
C {lab_pin.sym} 20 1270 0 0 {name=l145 lab=SELECT}
C {lab_pin.sym} -20 1300 0 0 {name=l146 lab=CKB}
C {lab_pin.sym} 20 1330 0 0 {name=l147 lab=SEL_B_DOWN}
C {lab_pin.sym} 20 1300 0 0 {name=l148 lab=VSS}
T {3 fins lvt: CK edge to Y is the timed path} 60 1280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 1300 0 0 {name=N38 model=nmos_lvt nfin=3}
C {lab_pin.sym} 420 1270 0 0 {name=l149 lab=SEL_B_DOWN}
C {lab_pin.sym} 380 1300 0 0 {name=l150 lab=R_OUT}
C {lab_pin.sym} 420 1330 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 420 1300 0 0 {name=l152 lab=VSS}
T {3 fins lvt: selector data} 460 1280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 1300 0 0 {name=N39 model=pmos_lvt nfin=4}
C {lab_pin.sym} 820 1270 0 0 {name=l153 lab=Y}
C {lab_pin.sym} 780 1300 0 0 {name=l154 lab=SELECT}
C {lab_pin.sym} 820 1330 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 820 1300 0 0 {name=l156 lab=VDD}
T {4 fins: drives a qmux latch input} 860 1280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 1300 0 0 {name=N40 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1220 1270 0 0 {name=l157 lab=Y}
C {lab_pin.sym} 1180 1300 0 0 {name=l158 lab=SELECT}
C {lab_pin.sym} 1220 1330 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1220 1300 0 0 {name=l160 lab=VSS}
T {3 fins: P/N 4:3 lvt} 1260 1280 0 0 0.15 0.15 {}
