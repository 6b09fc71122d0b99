v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_dly: 7-bit trimmed delay, varactor-loaded inverter chain and clock buffer} -200 -300 0 0 0.3 0.3 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=A}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=T0}
C {ipin.sym} -200 -160 0 0 {name=p5 lab=T1}
C {ipin.sym} -200 -140 0 0 {name=p6 lab=T2}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=T3}
C {ipin.sym} -200 -100 0 0 {name=p8 lab=T4}
C {ipin.sym} -200 -80 0 0 {name=p9 lab=T5}
C {ipin.sym} -200 -60 0 0 {name=p10 lab=T6}
C {opin.sym} -200 -40 0 0 {name=p11 lab=Y}
C {asap7/pfet.sym} 0 100 0 0 {name=N1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=IN}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VDD}
T {3P/2N: light, code-independent load on the strobe_qgen output} 40 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 360 100 0 0 {name=N2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 380 70 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 380 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 380 100 0 0 {name=l8 lab=VSS}
T {3P/2N: light, code-independent load on the strobe_qgen output} 400 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 100 0 0 {name=N3 model=pmos_lvt nfin=5}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=D0}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=VDD}
T {5P/4N: sets the unit step with 5-fin varactor halves} 760 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1080 100 0 0 {name=N4 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1100 70 0 0 {name=l13 lab=D0}
C {lab_pin.sym} 1060 100 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 1100 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 100 0 0 {name=l16 lab=VSS}
T {5P/4N: sets the unit step with 5-fin varactor halves} 1120 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1440 100 0 0 {name=N5 model=pmos_lvt nfin=5}
C {lab_pin.sym} 1460 70 0 0 {name=l17 lab=D1}
C {lab_pin.sym} 1420 100 0 0 {name=l18 lab=D0}
C {lab_pin.sym} 1460 130 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1460 100 0 0 {name=l20 lab=VDD}
T {5P/4N: sets the unit step with 5-fin varactor halves} 1480 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 100 0 0 {name=N6 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1820 70 0 0 {name=l21 lab=D1}
C {lab_pin.sym} 1780 100 0 0 {name=l22 lab=D0}
C {lab_pin.sym} 1820 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1820 100 0 0 {name=l24 lab=VSS}
T {5P/4N: sets the unit step with 5-fin varactor halves} 1840 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 300 0 0 {name=N7 model=pmos_lvt nfin=5}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=D2}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=D1}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VDD}
T {5P/4N: sets the unit step with 5-fin varactor halves} 40 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 360 300 0 0 {name=N8 model=nmos_lvt nfin=4}
C {lab_pin.sym} 380 270 0 0 {name=l29 lab=D2}
C {lab_pin.sym} 340 300 0 0 {name=l30 lab=D1}
C {lab_pin.sym} 380 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l32 lab=VSS}
T {5P/4N: sets the unit step with 5-fin varactor halves} 400 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 300 0 0 {name=N9 model=pmos_lvt nfin=5}
C {lab_pin.sym} 740 270 0 0 {name=l33 lab=D3}
C {lab_pin.sym} 700 300 0 0 {name=l34 lab=D2}
C {lab_pin.sym} 740 330 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 740 300 0 0 {name=l36 lab=VDD}
T {5P/4N: sets the unit step with 5-fin varactor halves} 760 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1080 300 0 0 {name=N10 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1100 270 0 0 {name=l37 lab=D3}
C {lab_pin.sym} 1060 300 0 0 {name=l38 lab=D2}
C {lab_pin.sym} 1100 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1100 300 0 0 {name=l40 lab=VSS}
T {5P/4N: sets the unit step with 5-fin varactor halves} 1120 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1440 300 0 0 {name=N11 model=pmos_lvt nfin=5}
C {lab_pin.sym} 1460 270 0 0 {name=l41 lab=D4}
C {lab_pin.sym} 1420 300 0 0 {name=l42 lab=D3}
C {lab_pin.sym} 1460 330 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1460 300 0 0 {name=l44 lab=VDD}
T {5P/4N: sets the unit step with 5-fin varactor halves} 1480 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 300 0 0 {name=N12 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1820 270 0 0 {name=l45 lab=D4}
C {lab_pin.sym} 1780 300 0 0 {name=l46 lab=D3}
C {lab_pin.sym} 1820 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1820 300 0 0 {name=l48 lab=VSS}
T {5P/4N: sets the unit step with 5-fin varactor halves} 1840 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 500 0 0 {name=N13 model=pmos_lvt nfin=5}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=D5}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=D4}
C {lab_pin.sym} 20 530 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 20 500 0 0 {name=l52 lab=VDD}
T {5P/4N: sets the unit step with 5-fin varactor halves} 40 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 360 500 0 0 {name=N14 model=nmos_lvt nfin=4}
C {lab_pin.sym} 380 470 0 0 {name=l53 lab=D5}
C {lab_pin.sym} 340 500 0 0 {name=l54 lab=D4}
C {lab_pin.sym} 380 530 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 380 500 0 0 {name=l56 lab=VSS}
T {5P/4N: sets the unit step with 5-fin varactor halves} 400 480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 500 0 0 {name=N15 model=pmos_lvt nfin=5}
C {lab_pin.sym} 740 470 0 0 {name=l57 lab=D6}
C {lab_pin.sym} 700 500 0 0 {name=l58 lab=D5}
C {lab_pin.sym} 740 530 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 740 500 0 0 {name=l60 lab=VDD}
T {5P/4N: sets the unit step with 5-fin varactor halves} 760 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1080 500 0 0 {name=N16 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1100 470 0 0 {name=l61 lab=D6}
C {lab_pin.sym} 1060 500 0 0 {name=l62 lab=D5}
C {lab_pin.sym} 1100 530 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1100 500 0 0 {name=l64 lab=VSS}
T {5P/4N: sets the unit step with 5-fin varactor halves} 1120 480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1440 500 0 0 {name=N17 model=pmos_lvt nfin=5}
C {lab_pin.sym} 1460 470 0 0 {name=l65 lab=D7}
C {lab_pin.sym} 1420 500 0 0 {name=l66 lab=D6}
C {lab_pin.sym} 1460 530 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1460 500 0 0 {name=l68 lab=VDD}
T {5P/4N: sets the unit step with 5-fin varactor halves} 1480 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 500 0 0 {name=N18 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1820 470 0 0 {name=l69 lab=D7}
C {lab_pin.sym} 1780 500 0 0 {name=l70 lab=D6}
C {lab_pin.sym} 1820 530 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1820 500 0 0 {name=l72 lab=VSS}
T {5P/4N: sets the unit step with 5-fin varactor halves} 1840 480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 700 0 0 {name=N19 model=pmos_slvt nfin=80}
C {lab_pin.sym} 20 670 0 0 {name=l73 lab=ST0}
C {lab_pin.sym} -20 700 0 0 {name=l74 lab=D0}
C {lab_pin.sym} 20 730 0 0 {name=l75 lab=T6}
C {lab_pin.sym} 20 700 0 0 {name=l76 lab=VDD}
T {T6: 16 units on this pair, 5 fins a half unit} 40 680 0 0 0.15 0.15 {}
C {res.sym} 360 700 0 0 {name=R1 value='1*rscale' m=1}
C {lab_pin.sym} 360 670 0 0 {name=l77 lab=ST0}
C {lab_pin.sym} 360 730 0 0 {name=l78 lab=T6}
T {drain strap: at exactly zero Vds the transient fails to converge} 400 680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 700 0 0 {name=N20 model=pmos_slvt nfin=80}
C {lab_pin.sym} 740 670 0 0 {name=l81 lab=ST1}
C {lab_pin.sym} 700 700 0 0 {name=l82 lab=D1}
C {lab_pin.sym} 740 730 0 0 {name=l83 lab=T6}
C {lab_pin.sym} 740 700 0 0 {name=l84 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 760 680 0 0 0.15 0.15 {}
C {res.sym} 1080 700 0 0 {name=R2 value='1*rscale' m=1}
C {lab_pin.sym} 1080 670 0 0 {name=l85 lab=ST1}
C {lab_pin.sym} 1080 730 0 0 {name=l86 lab=T6}
T {drain strap: at exactly zero Vds the transient fails to converge} 1120 680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1440 700 0 0 {name=N21 model=pmos_slvt nfin=80}
C {lab_pin.sym} 1460 670 0 0 {name=l89 lab=ST2}
C {lab_pin.sym} 1420 700 0 0 {name=l90 lab=D2}
C {lab_pin.sym} 1460 730 0 0 {name=l91 lab=T6}
C {lab_pin.sym} 1460 700 0 0 {name=l92 lab=VDD}
T {T6: 16 units on this pair, 5 fins a half unit} 1480 680 0 0 0.15 0.15 {}
C {res.sym} 1800 700 0 0 {name=R3 value='1*rscale' m=1}
C {lab_pin.sym} 1800 670 0 0 {name=l93 lab=ST2}
C {lab_pin.sym} 1800 730 0 0 {name=l94 lab=T6}
T {drain strap: at exactly zero Vds the transient fails to converge} 1840 680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 900 0 0 {name=N22 model=pmos_slvt nfin=80}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=ST3}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=D3}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=T6}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 40 880 0 0 0.15 0.15 {}
C {res.sym} 360 900 0 0 {name=R4 value='1*rscale' m=1}
C {lab_pin.sym} 360 870 0 0 {name=l101 lab=ST3}
C {lab_pin.sym} 360 930 0 0 {name=l102 lab=T6}
T {drain strap: at exactly zero Vds the transient fails to converge} 400 880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 900 0 0 {name=N23 model=pmos_slvt nfin=80}
C {lab_pin.sym} 740 870 0 0 {name=l105 lab=ST4}
C {lab_pin.sym} 700 900 0 0 {name=l106 lab=D4}
C {lab_pin.sym} 740 930 0 0 {name=l107 lab=T6}
C {lab_pin.sym} 740 900 0 0 {name=l108 lab=VDD}
T {T6: 16 units on this pair, 5 fins a half unit} 760 880 0 0 0.15 0.15 {}
C {res.sym} 1080 900 0 0 {name=R5 value='1*rscale' m=1}
C {lab_pin.sym} 1080 870 0 0 {name=l109 lab=ST4}
C {lab_pin.sym} 1080 930 0 0 {name=l110 lab=T6}
T {drain strap: at exactly zero Vds the transient fails to converge} 1120 880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1440 900 0 0 {name=N24 model=pmos_slvt nfin=80}
C {lab_pin.sym} 1460 870 0 0 {name=l113 lab=ST5}
C {lab_pin.sym} 1420 900 0 0 {name=l114 lab=D5}
C {lab_pin.sym} 1460 930 0 0 {name=l115 lab=T6}
C {lab_pin.sym} 1460 900 0 0 {name=l116 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 1480 880 0 0 0.15 0.15 {}
C {res.sym} 1800 900 0 0 {name=R6 value='1*rscale' m=1}
C {lab_pin.sym} 1800 870 0 0 {name=l117 lab=ST5}
C {lab_pin.sym} 1800 930 0 0 {name=l118 lab=T6}
T {drain strap: at exactly zero Vds the transient fails to converge} 1840 880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1100 0 0 {name=N25 model=pmos_slvt nfin=80}
C {lab_pin.sym} 20 1070 0 0 {name=l121 lab=ST6}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=D6}
C {lab_pin.sym} 20 1130 0 0 {name=l123 lab=T6}
C {lab_pin.sym} 20 1100 0 0 {name=l124 lab=VDD}
T {T6: 16 units on this pair, 5 fins a half unit} 40 1080 0 0 0.15 0.15 {}
C {res.sym} 360 1100 0 0 {name=R7 value='1*rscale' m=1}
C {lab_pin.sym} 360 1070 0 0 {name=l125 lab=ST6}
C {lab_pin.sym} 360 1130 0 0 {name=l126 lab=T6}
T {drain strap: at exactly zero Vds the transient fails to converge} 400 1080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 1100 0 0 {name=N26 model=pmos_slvt nfin=80}
C {lab_pin.sym} 740 1070 0 0 {name=l129 lab=ST7}
C {lab_pin.sym} 700 1100 0 0 {name=l130 lab=D7}
C {lab_pin.sym} 740 1130 0 0 {name=l131 lab=T6}
C {lab_pin.sym} 740 1100 0 0 {name=l132 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 760 1080 0 0 0.15 0.15 {}
C {res.sym} 1080 1100 0 0 {name=R8 value='1*rscale' m=1}
C {lab_pin.sym} 1080 1070 0 0 {name=l133 lab=ST7}
C {lab_pin.sym} 1080 1130 0 0 {name=l134 lab=T6}
T {drain strap: at exactly zero Vds the transient fails to converge} 1120 1080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1440 1100 0 0 {name=N27 model=pmos_slvt nfin=40}
C {lab_pin.sym} 1460 1070 0 0 {name=l137 lab=ST8}
C {lab_pin.sym} 1420 1100 0 0 {name=l138 lab=D0}
C {lab_pin.sym} 1460 1130 0 0 {name=l139 lab=T5}
C {lab_pin.sym} 1460 1100 0 0 {name=l140 lab=VDD}
T {T5: 8 units on this pair, 5 fins a half unit} 1480 1080 0 0 0.15 0.15 {}
C {res.sym} 1800 1100 0 0 {name=R9 value='1*rscale' m=1}
C {lab_pin.sym} 1800 1070 0 0 {name=l141 lab=ST8}
C {lab_pin.sym} 1800 1130 0 0 {name=l142 lab=T5}
T {drain strap: at exactly zero Vds the transient fails to converge} 1840 1080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1300 0 0 {name=N28 model=pmos_slvt nfin=40}
C {lab_pin.sym} 20 1270 0 0 {name=l145 lab=ST9}
C {lab_pin.sym} -20 1300 0 0 {name=l146 lab=D1}
C {lab_pin.sym} 20 1330 0 0 {name=l147 lab=T5}
C {lab_pin.sym} 20 1300 0 0 {name=l148 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 40 1280 0 0 0.15 0.15 {}
C {res.sym} 360 1300 0 0 {name=R10 value='1*rscale' m=1}
C {lab_pin.sym} 360 1270 0 0 {name=l149 lab=ST9}
C {lab_pin.sym} 360 1330 0 0 {name=l150 lab=T5}
T {drain strap: at exactly zero Vds the transient fails to converge} 400 1280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 1300 0 0 {name=N29 model=pmos_slvt nfin=40}
C {lab_pin.sym} 740 1270 0 0 {name=l153 lab=ST10}
C {lab_pin.sym} 700 1300 0 0 {name=l154 lab=D2}
C {lab_pin.sym} 740 1330 0 0 {name=l155 lab=T5}
C {lab_pin.sym} 740 1300 0 0 {name=l156 lab=VDD}
T {T5: 8 units on this pair, 5 fins a half unit} 760 1280 0 0 0.15 0.15 {}
C {res.sym} 1080 1300 0 0 {name=R11 value='1*rscale' m=1}
C {lab_pin.sym} 1080 1270 0 0 {name=l157 lab=ST10}
C {lab_pin.sym} 1080 1330 0 0 {name=l158 lab=T5}
T {drain strap: at exactly zero Vds the transient fails to converge} 1120 1280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1440 1300 0 0 {name=N30 model=pmos_slvt nfin=40}
C {lab_pin.sym} 1460 1270 0 0 {name=l161 lab=ST11}
C {lab_pin.sym} 1420 1300 0 0 {name=l162 lab=D3}
C {lab_pin.sym} 1460 1330 0 0 {name=l163 lab=T5}
C {lab_pin.sym} 1460 1300 0 0 {name=l164 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 1480 1280 0 0 0.15 0.15 {}
C {res.sym} 1800 1300 0 0 {name=R12 value='1*rscale' m=1}
C {lab_pin.sym} 1800 1270 0 0 {name=l165 lab=ST11}
C {lab_pin.sym} 1800 1330 0 0 {name=l166 lab=T5}
T {drain strap: at exactly zero Vds the transient fails to converge} 1840 1280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1500 0 0 {name=N31 model=pmos_slvt nfin=40}
C {lab_pin.sym} 20 1470 0 0 {name=l169 lab=ST12}
C {lab_pin.sym} -20 1500 0 0 {name=l170 lab=D4}
C {lab_pin.sym} 20 1530 0 0 {name=l171 lab=T5}
C {lab_pin.sym} 20 1500 0 0 {name=l172 lab=VDD}
T {T5: 8 units on this pair, 5 fins a half unit} 40 1480 0 0 0.15 0.15 {}
C {res.sym} 360 1500 0 0 {name=R13 value='1*rscale' m=1}
C {lab_pin.sym} 360 1470 0 0 {name=l173 lab=ST12}
C {lab_pin.sym} 360 1530 0 0 {name=l174 lab=T5}
T {drain strap: at exactly zero Vds the transient fails to converge} 400 1480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 1500 0 0 {name=N32 model=pmos_slvt nfin=40}
C {lab_pin.sym} 740 1470 0 0 {name=l177 lab=ST13}
C {lab_pin.sym} 700 1500 0 0 {name=l178 lab=D5}
C {lab_pin.sym} 740 1530 0 0 {name=l179 lab=T5}
C {lab_pin.sym} 740 1500 0 0 {name=l180 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 760 1480 0 0 0.15 0.15 {}
C {res.sym} 1080 1500 0 0 {name=R14 value='1*rscale' m=1}
C {lab_pin.sym} 1080 1470 0 0 {name=l181 lab=ST13}
C {lab_pin.sym} 1080 1530 0 0 {name=l182 lab=T5}
T {drain strap: at exactly zero Vds the transient fails to converge} 1120 1480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1440 1500 0 0 {name=N33 model=pmos_slvt nfin=40}
C {lab_pin.sym} 1460 1470 0 0 {name=l185 lab=ST14}
C {lab_pin.sym} 1420 1500 0 0 {name=l186 lab=D6}
C {lab_pin.sym} 1460 1530 0 0 {name=l187 lab=T5}
C {lab_pin.sym} 1460 1500 0 0 {name=l188 lab=VDD}
T {T5: 8 units on this pair, 5 fins a half unit} 1480 1480 0 0 0.15 0.15 {}
C {res.sym} 1800 1500 0 0 {name=R15 value='1*rscale' m=1}
C {lab_pin.sym} 1800 1470 0 0 {name=l189 lab=ST14}
C {lab_pin.sym} 1800 1530 0 0 {name=l190 lab=T5}
T {drain strap: at exactly zero Vds the transient fails to converge} 1840 1480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1700 0 0 {name=N34 model=pmos_slvt nfin=40}
C {lab_pin.sym} 20 1670 0 0 {name=l193 lab=ST15}
C {lab_pin.sym} -20 1700 0 0 {name=l194 lab=D7}
C {lab_pin.sym} 20 1730 0 0 {name=l195 lab=T5}
C {lab_pin.sym} 20 1700 0 0 {name=l196 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 40 1680 0 0 0.15 0.15 {}
C {res.sym} 360 1700 0 0 {name=R16 value='1*rscale' m=1}
C {lab_pin.sym} 360 1670 0 0 {name=l197 lab=ST15}
C {lab_pin.sym} 360 1730 0 0 {name=l198 lab=T5}
T {drain strap: at exactly zero Vds the transient fails to converge} 400 1680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 1700 0 0 {name=N35 model=pmos_slvt nfin=20}
C {lab_pin.sym} 740 1670 0 0 {name=l201 lab=ST16}
C {lab_pin.sym} 700 1700 0 0 {name=l202 lab=D0}
C {lab_pin.sym} 740 1730 0 0 {name=l203 lab=T4}
C {lab_pin.sym} 740 1700 0 0 {name=l204 lab=VDD}
T {T4: 4 units on this pair, 5 fins a half unit} 760 1680 0 0 0.15 0.15 {}
C {res.sym} 1080 1700 0 0 {name=R17 value='1*rscale' m=1}
C {lab_pin.sym} 1080 1670 0 0 {name=l205 lab=ST16}
C {lab_pin.sym} 1080 1730 0 0 {name=l206 lab=T4}
T {drain strap: at exactly zero Vds the transient fails to converge} 1120 1680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1440 1700 0 0 {name=N36 model=pmos_slvt nfin=20}
C {lab_pin.sym} 1460 1670 0 0 {name=l209 lab=ST17}
C {lab_pin.sym} 1420 1700 0 0 {name=l210 lab=D1}
C {lab_pin.sym} 1460 1730 0 0 {name=l211 lab=T4}
C {lab_pin.sym} 1460 1700 0 0 {name=l212 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 1480 1680 0 0 0.15 0.15 {}
C {res.sym} 1800 1700 0 0 {name=R18 value='1*rscale' m=1}
C {lab_pin.sym} 1800 1670 0 0 {name=l213 lab=ST17}
C {lab_pin.sym} 1800 1730 0 0 {name=l214 lab=T4}
T {drain strap: at exactly zero Vds the transient fails to converge} 1840 1680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1900 0 0 {name=N37 model=pmos_slvt nfin=20}
C {lab_pin.sym} 20 1870 0 0 {name=l217 lab=ST18}
C {lab_pin.sym} -20 1900 0 0 {name=l218 lab=D2}
C {lab_pin.sym} 20 1930 0 0 {name=l219 lab=T4}
C {lab_pin.sym} 20 1900 0 0 {name=l220 lab=VDD}
T {T4: 4 units on this pair, 5 fins a half unit} 40 1880 0 0 0.15 0.15 {}
C {res.sym} 360 1900 0 0 {name=R19 value='1*rscale' m=1}
C {lab_pin.sym} 360 1870 0 0 {name=l221 lab=ST18}
C {lab_pin.sym} 360 1930 0 0 {name=l222 lab=T4}
T {drain strap: at exactly zero Vds the transient fails to converge} 400 1880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 1900 0 0 {name=N38 model=pmos_slvt nfin=20}
C {lab_pin.sym} 740 1870 0 0 {name=l225 lab=ST19}
C {lab_pin.sym} 700 1900 0 0 {name=l226 lab=D3}
C {lab_pin.sym} 740 1930 0 0 {name=l227 lab=T4}
C {lab_pin.sym} 740 1900 0 0 {name=l228 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 760 1880 0 0 0.15 0.15 {}
C {res.sym} 1080 1900 0 0 {name=R20 value='1*rscale' m=1}
C {lab_pin.sym} 1080 1870 0 0 {name=l229 lab=ST19}
C {lab_pin.sym} 1080 1930 0 0 {name=l230 lab=T4}
T {drain strap: at exactly zero Vds the transient fails to converge} 1120 1880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1440 1900 0 0 {name=N39 model=pmos_slvt nfin=20}
C {lab_pin.sym} 1460 1870 0 0 {name=l233 lab=ST20}
C {lab_pin.sym} 1420 1900 0 0 {name=l234 lab=D4}
C {lab_pin.sym} 1460 1930 0 0 {name=l235 lab=T4}
C {lab_pin.sym} 1460 1900 0 0 {name=l236 lab=VDD}
T {T4: 4 units on this pair, 5 fins a half unit} 1480 1880 0 0 0.15 0.15 {}
C {res.sym} 1800 1900 0 0 {name=R21 value='1*rscale' m=1}
C {lab_pin.sym} 1800 1870 0 0 {name=l237 lab=ST20}
C {lab_pin.sym} 1800 1930 0 0 {name=l238 lab=T4}
T {drain strap: at exactly zero Vds the transient fails to converge} 1840 1880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 2100 0 0 {name=N40 model=pmos_slvt nfin=20}
C {lab_pin.sym} 20 2070 0 0 {name=l241 lab=ST21}
C {lab_pin.sym} -20 2100 0 0 {name=l242 lab=D5}
C {lab_pin.sym} 20 2130 0 0 {name=l243 lab=T4}
C {lab_pin.sym} 20 2100 0 0 {name=l244 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 40 2080 0 0 0.15 0.15 {}
C {res.sym} 360 2100 0 0 {name=R22 value='1*rscale' m=1}
C {lab_pin.sym} 360 2070 0 0 {name=l245 lab=ST21}
C {lab_pin.sym} 360 2130 0 0 {name=l246 lab=T4}
T {drain strap: at exactly zero Vds the transient fails to converge} 400 2080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 2100 0 0 {name=N41 model=pmos_slvt nfin=20}
C {lab_pin.sym} 740 2070 0 0 {name=l249 lab=ST22}
C {lab_pin.sym} 700 2100 0 0 {name=l250 lab=D6}
C {lab_pin.sym} 740 2130 0 0 {name=l251 lab=T4}
C {lab_pin.sym} 740 2100 0 0 {name=l252 lab=VDD}
T {T4: 4 units on this pair, 5 fins a half unit} 760 2080 0 0 0.15 0.15 {}
C {res.sym} 1080 2100 0 0 {name=R23 value='1*rscale' m=1}
C {lab_pin.sym} 1080 2070 0 0 {name=l253 lab=ST22}
C {lab_pin.sym} 1080 2130 0 0 {name=l254 lab=T4}
T {drain strap: at exactly zero Vds the transient fails to converge} 1120 2080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1440 2100 0 0 {name=N42 model=pmos_slvt nfin=20}
C {lab_pin.sym} 1460 2070 0 0 {name=l257 lab=ST23}
C {lab_pin.sym} 1420 2100 0 0 {name=l258 lab=D7}
C {lab_pin.sym} 1460 2130 0 0 {name=l259 lab=T4}
C {lab_pin.sym} 1460 2100 0 0 {name=l260 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 1480 2080 0 0 0.15 0.15 {}
C {res.sym} 1800 2100 0 0 {name=R24 value='1*rscale' m=1}
C {lab_pin.sym} 1800 2070 0 0 {name=l261 lab=ST23}
C {lab_pin.sym} 1800 2130 0 0 {name=l262 lab=T4}
T {drain strap: at exactly zero Vds the transient fails to converge} 1840 2080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 2300 0 0 {name=N43 model=pmos_slvt nfin=10}
C {lab_pin.sym} 20 2270 0 0 {name=l265 lab=ST24}
C {lab_pin.sym} -20 2300 0 0 {name=l266 lab=D0}
C {lab_pin.sym} 20 2330 0 0 {name=l267 lab=T3}
C {lab_pin.sym} 20 2300 0 0 {name=l268 lab=VDD}
T {T3: 2 units on this pair, 5 fins a half unit} 40 2280 0 0 0.15 0.15 {}
C {res.sym} 360 2300 0 0 {name=R25 value='1*rscale' m=1}
C {lab_pin.sym} 360 2270 0 0 {name=l269 lab=ST24}
C {lab_pin.sym} 360 2330 0 0 {name=l270 lab=T3}
T {drain strap: at exactly zero Vds the transient fails to converge} 400 2280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 2300 0 0 {name=N44 model=pmos_slvt nfin=10}
C {lab_pin.sym} 740 2270 0 0 {name=l273 lab=ST25}
C {lab_pin.sym} 700 2300 0 0 {name=l274 lab=D1}
C {lab_pin.sym} 740 2330 0 0 {name=l275 lab=T3}
C {lab_pin.sym} 740 2300 0 0 {name=l276 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 760 2280 0 0 0.15 0.15 {}
C {res.sym} 1080 2300 0 0 {name=R26 value='1*rscale' m=1}
C {lab_pin.sym} 1080 2270 0 0 {name=l277 lab=ST25}
C {lab_pin.sym} 1080 2330 0 0 {name=l278 lab=T3}
T {drain strap: at exactly zero Vds the transient fails to converge} 1120 2280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1440 2300 0 0 {name=N45 model=pmos_slvt nfin=10}
C {lab_pin.sym} 1460 2270 0 0 {name=l281 lab=ST26}
C {lab_pin.sym} 1420 2300 0 0 {name=l282 lab=D2}
C {lab_pin.sym} 1460 2330 0 0 {name=l283 lab=T3}
C {lab_pin.sym} 1460 2300 0 0 {name=l284 lab=VDD}
T {T3: 2 units on this pair, 5 fins a half unit} 1480 2280 0 0 0.15 0.15 {}
C {res.sym} 1800 2300 0 0 {name=R27 value='1*rscale' m=1}
C {lab_pin.sym} 1800 2270 0 0 {name=l285 lab=ST26}
C {lab_pin.sym} 1800 2330 0 0 {name=l286 lab=T3}
T {drain strap: at exactly zero Vds the transient fails to converge} 1840 2280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 2500 0 0 {name=N46 model=pmos_slvt nfin=10}
C {lab_pin.sym} 20 2470 0 0 {name=l289 lab=ST27}
C {lab_pin.sym} -20 2500 0 0 {name=l290 lab=D3}
C {lab_pin.sym} 20 2530 0 0 {name=l291 lab=T3}
C {lab_pin.sym} 20 2500 0 0 {name=l292 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 40 2480 0 0 0.15 0.15 {}
C {res.sym} 360 2500 0 0 {name=R28 value='1*rscale' m=1}
C {lab_pin.sym} 360 2470 0 0 {name=l293 lab=ST27}
C {lab_pin.sym} 360 2530 0 0 {name=l294 lab=T3}
T {drain strap: at exactly zero Vds the transient fails to converge} 400 2480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 2500 0 0 {name=N47 model=pmos_slvt nfin=10}
C {lab_pin.sym} 740 2470 0 0 {name=l297 lab=ST28}
C {lab_pin.sym} 700 2500 0 0 {name=l298 lab=D4}
C {lab_pin.sym} 740 2530 0 0 {name=l299 lab=T3}
C {lab_pin.sym} 740 2500 0 0 {name=l300 lab=VDD}
T {T3: 2 units on this pair, 5 fins a half unit} 760 2480 0 0 0.15 0.15 {}
C {res.sym} 1080 2500 0 0 {name=R29 value='1*rscale' m=1}
C {lab_pin.sym} 1080 2470 0 0 {name=l301 lab=ST28}
C {lab_pin.sym} 1080 2530 0 0 {name=l302 lab=T3}
T {drain strap: at exactly zero Vds the transient fails to converge} 1120 2480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1440 2500 0 0 {name=N48 model=pmos_slvt nfin=10}
C {lab_pin.sym} 1460 2470 0 0 {name=l305 lab=ST29}
C {lab_pin.sym} 1420 2500 0 0 {name=l306 lab=D5}
C {lab_pin.sym} 1460 2530 0 0 {name=l307 lab=T3}
C {lab_pin.sym} 1460 2500 0 0 {name=l308 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 1480 2480 0 0 0.15 0.15 {}
C {res.sym} 1800 2500 0 0 {name=R30 value='1*rscale' m=1}
C {lab_pin.sym} 1800 2470 0 0 {name=l309 lab=ST29}
C {lab_pin.sym} 1800 2530 0 0 {name=l310 lab=T3}
T {drain strap: at exactly zero Vds the transient fails to converge} 1840 2480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 2700 0 0 {name=N49 model=pmos_slvt nfin=10}
C {lab_pin.sym} 20 2670 0 0 {name=l313 lab=ST30}
C {lab_pin.sym} -20 2700 0 0 {name=l314 lab=D6}
C {lab_pin.sym} 20 2730 0 0 {name=l315 lab=T3}
C {lab_pin.sym} 20 2700 0 0 {name=l316 lab=VDD}
T {T3: 2 units on this pair, 5 fins a half unit} 40 2680 0 0 0.15 0.15 {}
C {res.sym} 360 2700 0 0 {name=R31 value='1*rscale' m=1}
C {lab_pin.sym} 360 2670 0 0 {name=l317 lab=ST30}
C {lab_pin.sym} 360 2730 0 0 {name=l318 lab=T3}
T {drain strap: at exactly zero Vds the transient fails to converge} 400 2680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 2700 0 0 {name=N50 model=pmos_slvt nfin=10}
C {lab_pin.sym} 740 2670 0 0 {name=l321 lab=ST31}
C {lab_pin.sym} 700 2700 0 0 {name=l322 lab=D7}
C {lab_pin.sym} 740 2730 0 0 {name=l323 lab=T3}
C {lab_pin.sym} 740 2700 0 0 {name=l324 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 760 2680 0 0 0.15 0.15 {}
C {res.sym} 1080 2700 0 0 {name=R32 value='1*rscale' m=1}
C {lab_pin.sym} 1080 2670 0 0 {name=l325 lab=ST31}
C {lab_pin.sym} 1080 2730 0 0 {name=l326 lab=T3}
T {drain strap: at exactly zero Vds the transient fails to converge} 1120 2680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1440 2700 0 0 {name=N51 model=pmos_slvt nfin=5}
C {lab_pin.sym} 1460 2670 0 0 {name=l329 lab=ST32}
C {lab_pin.sym} 1420 2700 0 0 {name=l330 lab=D0}
C {lab_pin.sym} 1460 2730 0 0 {name=l331 lab=T2}
C {lab_pin.sym} 1460 2700 0 0 {name=l332 lab=VDD}
T {T2: 1 unit on this pair, 5 fins a half unit} 1480 2680 0 0 0.15 0.15 {}
C {res.sym} 1800 2700 0 0 {name=R33 value='1*rscale' m=1}
C {lab_pin.sym} 1800 2670 0 0 {name=l333 lab=ST32}
C {lab_pin.sym} 1800 2730 0 0 {name=l334 lab=T2}
T {drain strap: at exactly zero Vds the transient fails to converge} 1840 2680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 2900 0 0 {name=N52 model=pmos_slvt nfin=5}
C {lab_pin.sym} 20 2870 0 0 {name=l337 lab=ST33}
C {lab_pin.sym} -20 2900 0 0 {name=l338 lab=D1}
C {lab_pin.sym} 20 2930 0 0 {name=l339 lab=T2}
C {lab_pin.sym} 20 2900 0 0 {name=l340 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 40 2880 0 0 0.15 0.15 {}
C {res.sym} 360 2900 0 0 {name=R34 value='1*rscale' m=1}
C {lab_pin.sym} 360 2870 0 0 {name=l341 lab=ST33}
C {lab_pin.sym} 360 2930 0 0 {name=l342 lab=T2}
T {drain strap: at exactly zero Vds the transient fails to converge} 400 2880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 2900 0 0 {name=N53 model=pmos_slvt nfin=5}
C {lab_pin.sym} 740 2870 0 0 {name=l345 lab=ST34}
C {lab_pin.sym} 700 2900 0 0 {name=l346 lab=D2}
C {lab_pin.sym} 740 2930 0 0 {name=l347 lab=T2}
C {lab_pin.sym} 740 2900 0 0 {name=l348 lab=VDD}
T {T2: 1 unit on this pair, 5 fins a half unit} 760 2880 0 0 0.15 0.15 {}
C {res.sym} 1080 2900 0 0 {name=R35 value='1*rscale' m=1}
C {lab_pin.sym} 1080 2870 0 0 {name=l349 lab=ST34}
C {lab_pin.sym} 1080 2930 0 0 {name=l350 lab=T2}
T {drain strap: at exactly zero Vds the transient fails to converge} 1120 2880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1440 2900 0 0 {name=N54 model=pmos_slvt nfin=5}
C {lab_pin.sym} 1460 2870 0 0 {name=l353 lab=ST35}
C {lab_pin.sym} 1420 2900 0 0 {name=l354 lab=D3}
C {lab_pin.sym} 1460 2930 0 0 {name=l355 lab=T2}
C {lab_pin.sym} 1460 2900 0 0 {name=l356 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 1480 2880 0 0 0.15 0.15 {}
C {res.sym} 1800 2900 0 0 {name=R36 value='1*rscale' m=1}
C {lab_pin.sym} 1800 2870 0 0 {name=l357 lab=ST35}
C {lab_pin.sym} 1800 2930 0 0 {name=l358 lab=T2}
T {drain strap: at exactly zero Vds the transient fails to converge} 1840 2880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 3100 0 0 {name=N55 model=pmos_slvt nfin=5}
C {lab_pin.sym} 20 3070 0 0 {name=l361 lab=ST36}
C {lab_pin.sym} -20 3100 0 0 {name=l362 lab=D4}
C {lab_pin.sym} 20 3130 0 0 {name=l363 lab=T2}
C {lab_pin.sym} 20 3100 0 0 {name=l364 lab=VDD}
T {T2: 1 unit on this pair, 5 fins a half unit} 40 3080 0 0 0.15 0.15 {}
C {res.sym} 360 3100 0 0 {name=R37 value='1*rscale' m=1}
C {lab_pin.sym} 360 3070 0 0 {name=l365 lab=ST36}
C {lab_pin.sym} 360 3130 0 0 {name=l366 lab=T2}
T {drain strap: at exactly zero Vds the transient fails to converge} 400 3080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 3100 0 0 {name=N56 model=pmos_slvt nfin=5}
C {lab_pin.sym} 740 3070 0 0 {name=l369 lab=ST37}
C {lab_pin.sym} 700 3100 0 0 {name=l370 lab=D5}
C {lab_pin.sym} 740 3130 0 0 {name=l371 lab=T2}
C {lab_pin.sym} 740 3100 0 0 {name=l372 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 760 3080 0 0 0.15 0.15 {}
C {res.sym} 1080 3100 0 0 {name=R38 value='1*rscale' m=1}
C {lab_pin.sym} 1080 3070 0 0 {name=l373 lab=ST37}
C {lab_pin.sym} 1080 3130 0 0 {name=l374 lab=T2}
T {drain strap: at exactly zero Vds the transient fails to converge} 1120 3080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1440 3100 0 0 {name=N57 model=pmos_slvt nfin=5}
C {lab_pin.sym} 1460 3070 0 0 {name=l377 lab=ST38}
C {lab_pin.sym} 1420 3100 0 0 {name=l378 lab=D6}
C {lab_pin.sym} 1460 3130 0 0 {name=l379 lab=T2}
C {lab_pin.sym} 1460 3100 0 0 {name=l380 lab=VDD}
T {T2: 1 unit on this pair, 5 fins a half unit} 1480 3080 0 0 0.15 0.15 {}
C {res.sym} 1800 3100 0 0 {name=R39 value='1*rscale' m=1}
C {lab_pin.sym} 1800 3070 0 0 {name=l381 lab=ST38}
C {lab_pin.sym} 1800 3130 0 0 {name=l382 lab=T2}
T {drain strap: at exactly zero Vds the transient fails to converge} 1840 3080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 3300 0 0 {name=N58 model=pmos_slvt nfin=5}
C {lab_pin.sym} 20 3270 0 0 {name=l385 lab=ST39}
C {lab_pin.sym} -20 3300 0 0 {name=l386 lab=D7}
C {lab_pin.sym} 20 3330 0 0 {name=l387 lab=T2}
C {lab_pin.sym} 20 3300 0 0 {name=l388 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 40 3280 0 0 0.15 0.15 {}
C {res.sym} 360 3300 0 0 {name=R40 value='1*rscale' m=1}
C {lab_pin.sym} 360 3270 0 0 {name=l389 lab=ST39}
C {lab_pin.sym} 360 3330 0 0 {name=l390 lab=T2}
T {drain strap: at exactly zero Vds the transient fails to converge} 400 3280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 3300 0 0 {name=N59 model=pmos_slvt nfin=5}
C {lab_pin.sym} 740 3270 0 0 {name=l393 lab=ST40}
C {lab_pin.sym} 700 3300 0 0 {name=l394 lab=D0}
C {lab_pin.sym} 740 3330 0 0 {name=l395 lab=T1}
C {lab_pin.sym} 740 3300 0 0 {name=l396 lab=VDD}
T {T1: one unit; pair 1 carries none, so each code step adds one unit} 760 3280 0 0 0.15 0.15 {}
C {res.sym} 1080 3300 0 0 {name=R41 value='1*rscale' m=1}
C {lab_pin.sym} 1080 3270 0 0 {name=l397 lab=ST40}
C {lab_pin.sym} 1080 3330 0 0 {name=l398 lab=T1}
T {drain strap: at exactly zero Vds the transient fails to converge} 1120 3280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1440 3300 0 0 {name=N60 model=pmos_slvt nfin=5}
C {lab_pin.sym} 1460 3270 0 0 {name=l401 lab=ST41}
C {lab_pin.sym} 1420 3300 0 0 {name=l402 lab=D1}
C {lab_pin.sym} 1460 3330 0 0 {name=l403 lab=T1}
C {lab_pin.sym} 1460 3300 0 0 {name=l404 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 1480 3280 0 0 0.15 0.15 {}
C {res.sym} 1800 3300 0 0 {name=R42 value='1*rscale' m=1}
C {lab_pin.sym} 1800 3270 0 0 {name=l405 lab=ST41}
C {lab_pin.sym} 1800 3330 0 0 {name=l406 lab=T1}
T {drain strap: at exactly zero Vds the transient fails to converge} 1840 3280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 3500 0 0 {name=N61 model=pmos_slvt nfin=5}
C {lab_pin.sym} 20 3470 0 0 {name=l409 lab=ST42}
C {lab_pin.sym} -20 3500 0 0 {name=l410 lab=D6}
C {lab_pin.sym} 20 3530 0 0 {name=l411 lab=T1}
C {lab_pin.sym} 20 3500 0 0 {name=l412 lab=VDD}
T {T1: one unit; pair 1 carries none, so each code step adds one unit} 40 3480 0 0 0.15 0.15 {}
C {res.sym} 360 3500 0 0 {name=R43 value='1*rscale' m=1}
C {lab_pin.sym} 360 3470 0 0 {name=l413 lab=ST42}
C {lab_pin.sym} 360 3530 0 0 {name=l414 lab=T1}
T {drain strap: at exactly zero Vds the transient fails to converge} 400 3480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 3500 0 0 {name=N62 model=pmos_slvt nfin=5}
C {lab_pin.sym} 740 3470 0 0 {name=l417 lab=ST43}
C {lab_pin.sym} 700 3500 0 0 {name=l418 lab=D7}
C {lab_pin.sym} 740 3530 0 0 {name=l419 lab=T1}
C {lab_pin.sym} 740 3500 0 0 {name=l420 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 760 3480 0 0 0.15 0.15 {}
C {res.sym} 1080 3500 0 0 {name=R44 value='1*rscale' m=1}
C {lab_pin.sym} 1080 3470 0 0 {name=l421 lab=ST43}
C {lab_pin.sym} 1080 3530 0 0 {name=l422 lab=T1}
T {drain strap: at exactly zero Vds the transient fails to converge} 1120 3480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1440 3500 0 0 {name=N63 model=pmos_slvt nfin=5}
C {lab_pin.sym} 1460 3470 0 0 {name=l425 lab=ST44}
C {lab_pin.sym} 1420 3500 0 0 {name=l426 lab=D4}
C {lab_pin.sym} 1460 3530 0 0 {name=l427 lab=T0}
C {lab_pin.sym} 1460 3500 0 0 {name=l428 lab=VDD}
T {T0: one unit; pair 1 carries none, so each code step adds one unit} 1480 3480 0 0 0.15 0.15 {}
C {res.sym} 1800 3500 0 0 {name=R45 value='1*rscale' m=1}
C {lab_pin.sym} 1800 3470 0 0 {name=l429 lab=ST44}
C {lab_pin.sym} 1800 3530 0 0 {name=l430 lab=T0}
T {drain strap: at exactly zero Vds the transient fails to converge} 1840 3480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 3700 0 0 {name=N64 model=pmos_slvt nfin=5}
C {lab_pin.sym} 20 3670 0 0 {name=l433 lab=ST45}
C {lab_pin.sym} -20 3700 0 0 {name=l434 lab=D5}
C {lab_pin.sym} 20 3730 0 0 {name=l435 lab=T0}
C {lab_pin.sym} 20 3700 0 0 {name=l436 lab=VDD}
T {other half on the falling node, so rise and fall weigh alike} 40 3680 0 0 0.15 0.15 {}
C {res.sym} 360 3700 0 0 {name=R46 value='1*rscale' m=1}
C {lab_pin.sym} 360 3670 0 0 {name=l437 lab=ST45}
C {lab_pin.sym} 360 3730 0 0 {name=l438 lab=T0}
T {drain strap: at exactly zero Vds the transient fails to converge} 400 3680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 3700 0 0 {name=N65 model=pmos_lvt nfin=3}
C {lab_pin.sym} 740 3670 0 0 {name=l441 lab=B1}
C {lab_pin.sym} 700 3700 0 0 {name=l442 lab=D7}
C {lab_pin.sym} 740 3730 0 0 {name=l443 lab=VDD}
C {lab_pin.sym} 740 3700 0 0 {name=l444 lab=VDD}
T {3P/2N: keeps the slow D7 edge off the large stages} 760 3680 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1080 3700 0 0 {name=N66 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1100 3670 0 0 {name=l445 lab=B1}
C {lab_pin.sym} 1060 3700 0 0 {name=l446 lab=D7}
C {lab_pin.sym} 1100 3730 0 0 {name=l447 lab=VSS}
C {lab_pin.sym} 1100 3700 0 0 {name=l448 lab=VSS}
T {3P/2N: keeps the slow D7 edge off the large stages} 1120 3680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1440 3700 0 0 {name=N67 model=pmos_lvt nfin=7}
C {lab_pin.sym} 1460 3670 0 0 {name=l449 lab=B2}
C {lab_pin.sym} 1420 3700 0 0 {name=l450 lab=B1}
C {lab_pin.sym} 1460 3730 0 0 {name=l451 lab=VDD}
C {lab_pin.sym} 1460 3700 0 0 {name=l452 lab=VDD}
T {7P/5N: taper of about 2.3} 1480 3680 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 3700 0 0 {name=N68 model=nmos_lvt nfin=5}
C {lab_pin.sym} 1820 3670 0 0 {name=l453 lab=B2}
C {lab_pin.sym} 1780 3700 0 0 {name=l454 lab=B1}
C {lab_pin.sym} 1820 3730 0 0 {name=l455 lab=VSS}
C {lab_pin.sym} 1820 3700 0 0 {name=l456 lab=VSS}
T {7P/5N: taper of about 2.3} 1840 3680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 3900 0 0 {name=N69 model=pmos_lvt nfin=15}
C {lab_pin.sym} 20 3870 0 0 {name=l457 lab=Y}
C {lab_pin.sym} -20 3900 0 0 {name=l458 lab=B2}
C {lab_pin.sym} 20 3930 0 0 {name=l459 lab=VDD}
C {lab_pin.sym} 20 3900 0 0 {name=l460 lab=VDD}
T {15P/12N: 60 fins of slicer clock pins, edge under 15 ps at ss_hot} 40 3880 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 360 3900 0 0 {name=N70 model=nmos_lvt nfin=12}
C {lab_pin.sym} 380 3870 0 0 {name=l461 lab=Y}
C {lab_pin.sym} 340 3900 0 0 {name=l462 lab=B2}
C {lab_pin.sym} 380 3930 0 0 {name=l463 lab=VSS}
C {lab_pin.sym} 380 3900 0 0 {name=l464 lab=VSS}
T {15P/12N: 60 fins of slicer clock pins, edge under 15 ps at ss_hot} 400 3880 0 0 0.15 0.15 {}
