v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_dly: 64-step delay with switched capacitor loads} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=A}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=T0}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=T1}
C {ipin.sym} -200 -100 0 0 {name=p6 lab=T2}
C {ipin.sym} -200 -80 0 0 {name=p7 lab=T3}
C {ipin.sym} -200 -60 0 0 {name=p8 lab=T4}
C {ipin.sym} -200 -40 0 0 {name=p9 lab=T5}
C {opin.sym} -200 -20 0 0 {name=p10 lab=Y}
C {asap7/pfet.sym} 0 60 0 0 {name=N1 model=pmos_lvt nfin=5}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=D1}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 90 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=VDD}
T {5P/4N lvt, equal rise and fall into the load} 60 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 60 0 0 {name=N2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=D1}
C {lab_pin.sym} 280 60 0 0 {name=l6 lab=A}
C {lab_pin.sym} 320 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 60 0 0 {name=l8 lab=VSS}
T {5P/4N lvt, equal rise and fall into the load} 360 40 0 0 0.15 0.15 {}
C {capa.sym} 600 60 0 0 {name=C1 value='6.9f*cscale' m=1}
C {lab_pin.sym} 600 30 0 0 {name=l9 lab=D1}
C {lab_pin.sym} 600 90 0 0 {name=l10 lab=LD1}
T {T5, 8 units} 660 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 60 0 0 {name=N3 model=nmos_lvt nfin=6}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=LD1}
C {lab_pin.sym} 880 60 0 0 {name=l12 lab=T5}
C {lab_pin.sym} 920 90 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 920 60 0 0 {name=l14 lab=VSS}
T {grounds the capacitor with full gate drive on both edges} 960 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 60 0 0 {name=N4 model=pmos_lvt nfin=5}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=D2}
C {lab_pin.sym} 1180 60 0 0 {name=l16 lab=D1}
C {lab_pin.sym} 1220 90 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1220 60 0 0 {name=l18 lab=VDD}
T {5P/4N lvt, equal rise and fall into the load} 1260 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 60 0 0 {name=N5 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1520 30 0 0 {name=l19 lab=D2}
C {lab_pin.sym} 1480 60 0 0 {name=l20 lab=D1}
C {lab_pin.sym} 1520 90 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1520 60 0 0 {name=l22 lab=VSS}
T {5P/4N lvt, equal rise and fall into the load} 1560 40 0 0 0.15 0.15 {}
C {capa.sym} 0 260 0 0 {name=C2 value='6.9f*cscale' m=1}
C {lab_pin.sym} 0 230 0 0 {name=l23 lab=D2}
C {lab_pin.sym} 0 290 0 0 {name=l24 lab=LD2}
T {T5, 8 units} 60 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 260 0 0 {name=N6 model=nmos_lvt nfin=6}
C {lab_pin.sym} 320 230 0 0 {name=l25 lab=LD2}
C {lab_pin.sym} 280 260 0 0 {name=l26 lab=T5}
C {lab_pin.sym} 320 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 320 260 0 0 {name=l28 lab=VSS}
T {grounds the capacitor with full gate drive on both edges} 360 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 260 0 0 {name=N7 model=pmos_lvt nfin=3}
C {lab_pin.sym} 620 230 0 0 {name=l29 lab=D3}
C {lab_pin.sym} 580 260 0 0 {name=l30 lab=D2}
C {lab_pin.sym} 620 290 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 620 260 0 0 {name=l32 lab=VDD}
T {unloaded, isolates the slow edge from the next group} 660 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 260 0 0 {name=N8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 920 230 0 0 {name=l33 lab=D3}
C {lab_pin.sym} 880 260 0 0 {name=l34 lab=D2}
C {lab_pin.sym} 920 290 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 920 260 0 0 {name=l36 lab=VSS}
T {unloaded, isolates the slow edge from the next group} 960 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 260 0 0 {name=N9 model=pmos_lvt nfin=5}
C {lab_pin.sym} 1220 230 0 0 {name=l37 lab=D4}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=D3}
C {lab_pin.sym} 1220 290 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1220 260 0 0 {name=l40 lab=VDD}
T {5P/4N lvt, equal rise and fall into the load} 1260 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 260 0 0 {name=N10 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1520 230 0 0 {name=l41 lab=D4}
C {lab_pin.sym} 1480 260 0 0 {name=l42 lab=D3}
C {lab_pin.sym} 1520 290 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1520 260 0 0 {name=l44 lab=VSS}
T {5P/4N lvt, equal rise and fall into the load} 1560 240 0 0 0.15 0.15 {}
C {capa.sym} 0 460 0 0 {name=C3 value='6.9f*cscale' m=1}
C {lab_pin.sym} 0 430 0 0 {name=l45 lab=D4}
C {lab_pin.sym} 0 490 0 0 {name=l46 lab=LD3}
T {T5, 8 units} 60 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 460 0 0 {name=N11 model=nmos_lvt nfin=6}
C {lab_pin.sym} 320 430 0 0 {name=l47 lab=LD3}
C {lab_pin.sym} 280 460 0 0 {name=l48 lab=T5}
C {lab_pin.sym} 320 490 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 320 460 0 0 {name=l50 lab=VSS}
T {grounds the capacitor with full gate drive on both edges} 360 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 460 0 0 {name=N12 model=pmos_lvt nfin=5}
C {lab_pin.sym} 620 430 0 0 {name=l51 lab=D5}
C {lab_pin.sym} 580 460 0 0 {name=l52 lab=D4}
C {lab_pin.sym} 620 490 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 620 460 0 0 {name=l54 lab=VDD}
T {5P/4N lvt, equal rise and fall into the load} 660 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 460 0 0 {name=N13 model=nmos_lvt nfin=4}
C {lab_pin.sym} 920 430 0 0 {name=l55 lab=D5}
C {lab_pin.sym} 880 460 0 0 {name=l56 lab=D4}
C {lab_pin.sym} 920 490 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 920 460 0 0 {name=l58 lab=VSS}
T {5P/4N lvt, equal rise and fall into the load} 960 440 0 0 0.15 0.15 {}
C {capa.sym} 1200 460 0 0 {name=C4 value='6.9f*cscale' m=1}
C {lab_pin.sym} 1200 430 0 0 {name=l59 lab=D5}
C {lab_pin.sym} 1200 490 0 0 {name=l60 lab=LD4}
T {T5, 8 units} 1260 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 460 0 0 {name=N14 model=nmos_lvt nfin=6}
C {lab_pin.sym} 1520 430 0 0 {name=l61 lab=LD4}
C {lab_pin.sym} 1480 460 0 0 {name=l62 lab=T5}
C {lab_pin.sym} 1520 490 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 460 0 0 {name=l64 lab=VSS}
T {grounds the capacitor with full gate drive on both edges} 1560 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 660 0 0 {name=N15 model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=D6}
C {lab_pin.sym} -20 660 0 0 {name=l66 lab=D5}
C {lab_pin.sym} 20 690 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 20 660 0 0 {name=l68 lab=VDD}
T {unloaded, isolates the slow edge from the next group} 60 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 660 0 0 {name=N16 model=nmos_lvt nfin=2}
C {lab_pin.sym} 320 630 0 0 {name=l69 lab=D6}
C {lab_pin.sym} 280 660 0 0 {name=l70 lab=D5}
C {lab_pin.sym} 320 690 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 320 660 0 0 {name=l72 lab=VSS}
T {unloaded, isolates the slow edge from the next group} 360 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 660 0 0 {name=N17 model=pmos_lvt nfin=5}
C {lab_pin.sym} 620 630 0 0 {name=l73 lab=D7}
C {lab_pin.sym} 580 660 0 0 {name=l74 lab=D6}
C {lab_pin.sym} 620 690 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 620 660 0 0 {name=l76 lab=VDD}
T {5P/4N lvt, equal rise and fall into the load} 660 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 660 0 0 {name=N18 model=nmos_lvt nfin=4}
C {lab_pin.sym} 920 630 0 0 {name=l77 lab=D7}
C {lab_pin.sym} 880 660 0 0 {name=l78 lab=D6}
C {lab_pin.sym} 920 690 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 920 660 0 0 {name=l80 lab=VSS}
T {5P/4N lvt, equal rise and fall into the load} 960 640 0 0 0.15 0.15 {}
C {capa.sym} 1200 660 0 0 {name=C5 value='6.8f*cscale' m=1}
C {lab_pin.sym} 1200 630 0 0 {name=l81 lab=D7}
C {lab_pin.sym} 1200 690 0 0 {name=l82 lab=LD5}
T {T4, 8 units} 1260 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 660 0 0 {name=N19 model=nmos_lvt nfin=6}
C {lab_pin.sym} 1520 630 0 0 {name=l83 lab=LD5}
C {lab_pin.sym} 1480 660 0 0 {name=l84 lab=T4}
C {lab_pin.sym} 1520 690 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1520 660 0 0 {name=l86 lab=VSS}
T {grounds the capacitor with full gate drive on both edges} 1560 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 860 0 0 {name=N20 model=pmos_lvt nfin=5}
C {lab_pin.sym} 20 830 0 0 {name=l87 lab=D8}
C {lab_pin.sym} -20 860 0 0 {name=l88 lab=D7}
C {lab_pin.sym} 20 890 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 20 860 0 0 {name=l90 lab=VDD}
T {5P/4N lvt, equal rise and fall into the load} 60 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 860 0 0 {name=N21 model=nmos_lvt nfin=4}
C {lab_pin.sym} 320 830 0 0 {name=l91 lab=D8}
C {lab_pin.sym} 280 860 0 0 {name=l92 lab=D7}
C {lab_pin.sym} 320 890 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 320 860 0 0 {name=l94 lab=VSS}
T {5P/4N lvt, equal rise and fall into the load} 360 840 0 0 0.15 0.15 {}
C {capa.sym} 600 860 0 0 {name=C6 value='6.8f*cscale' m=1}
C {lab_pin.sym} 600 830 0 0 {name=l95 lab=D8}
C {lab_pin.sym} 600 890 0 0 {name=l96 lab=LD6}
T {T4, 8 units} 660 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 860 0 0 {name=N22 model=nmos_lvt nfin=6}
C {lab_pin.sym} 920 830 0 0 {name=l97 lab=LD6}
C {lab_pin.sym} 880 860 0 0 {name=l98 lab=T4}
C {lab_pin.sym} 920 890 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 920 860 0 0 {name=l100 lab=VSS}
T {grounds the capacitor with full gate drive on both edges} 960 840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 860 0 0 {name=N23 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1220 830 0 0 {name=l101 lab=D9}
C {lab_pin.sym} 1180 860 0 0 {name=l102 lab=D8}
C {lab_pin.sym} 1220 890 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1220 860 0 0 {name=l104 lab=VDD}
T {unloaded, isolates the slow edge from the next group} 1260 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 860 0 0 {name=N24 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 830 0 0 {name=l105 lab=D9}
C {lab_pin.sym} 1480 860 0 0 {name=l106 lab=D8}
C {lab_pin.sym} 1520 890 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1520 860 0 0 {name=l108 lab=VSS}
T {unloaded, isolates the slow edge from the next group} 1560 840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1060 0 0 {name=N25 model=pmos_lvt nfin=5}
C {lab_pin.sym} 20 1030 0 0 {name=l109 lab=D10}
C {lab_pin.sym} -20 1060 0 0 {name=l110 lab=D9}
C {lab_pin.sym} 20 1090 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 20 1060 0 0 {name=l112 lab=VDD}
T {5P/4N lvt, equal rise and fall into the load} 60 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 1060 0 0 {name=N26 model=nmos_lvt nfin=4}
C {lab_pin.sym} 320 1030 0 0 {name=l113 lab=D10}
C {lab_pin.sym} 280 1060 0 0 {name=l114 lab=D9}
C {lab_pin.sym} 320 1090 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 320 1060 0 0 {name=l116 lab=VSS}
T {5P/4N lvt, equal rise and fall into the load} 360 1040 0 0 0.15 0.15 {}
C {capa.sym} 600 1060 0 0 {name=C7 value='9.2f*cscale' m=1}
C {lab_pin.sym} 600 1030 0 0 {name=l117 lab=D10}
C {lab_pin.sym} 600 1090 0 0 {name=l118 lab=LD7}
T {T3, 8 units} 660 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 1060 0 0 {name=N27 model=nmos_lvt nfin=6}
C {lab_pin.sym} 920 1030 0 0 {name=l119 lab=LD7}
C {lab_pin.sym} 880 1060 0 0 {name=l120 lab=T3}
C {lab_pin.sym} 920 1090 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 920 1060 0 0 {name=l122 lab=VSS}
T {grounds the capacitor with full gate drive on both edges} 960 1040 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 1060 0 0 {name=N28 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1220 1030 0 0 {name=l123 lab=D11}
C {lab_pin.sym} 1180 1060 0 0 {name=l124 lab=D10}
C {lab_pin.sym} 1220 1090 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1220 1060 0 0 {name=l126 lab=VDD}
T {unloaded, isolates the slow edge from the next group} 1260 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 1060 0 0 {name=N29 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 1030 0 0 {name=l127 lab=D11}
C {lab_pin.sym} 1480 1060 0 0 {name=l128 lab=D10}
C {lab_pin.sym} 1520 1090 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 1520 1060 0 0 {name=l130 lab=VSS}
T {unloaded, isolates the slow edge from the next group} 1560 1040 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1260 0 0 {name=N30 model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 1230 0 0 {name=l131 lab=D12}
C {lab_pin.sym} -20 1260 0 0 {name=l132 lab=D11}
C {lab_pin.sym} 20 1290 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 20 1260 0 0 {name=l134 lab=VDD}
T {unloaded, isolates the slow edge from the next group} 60 1240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 1260 0 0 {name=N31 model=nmos_lvt nfin=2}
C {lab_pin.sym} 320 1230 0 0 {name=l135 lab=D12}
C {lab_pin.sym} 280 1260 0 0 {name=l136 lab=D11}
C {lab_pin.sym} 320 1290 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 320 1260 0 0 {name=l138 lab=VSS}
T {unloaded, isolates the slow edge from the next group} 360 1240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 1260 0 0 {name=N32 model=pmos_lvt nfin=5}
C {lab_pin.sym} 620 1230 0 0 {name=l139 lab=D13}
C {lab_pin.sym} 580 1260 0 0 {name=l140 lab=D12}
C {lab_pin.sym} 620 1290 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 620 1260 0 0 {name=l142 lab=VDD}
T {5P/4N lvt, equal rise and fall into the load} 660 1240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 1260 0 0 {name=N33 model=nmos_lvt nfin=4}
C {lab_pin.sym} 920 1230 0 0 {name=l143 lab=D13}
C {lab_pin.sym} 880 1260 0 0 {name=l144 lab=D12}
C {lab_pin.sym} 920 1290 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 920 1260 0 0 {name=l146 lab=VSS}
T {5P/4N lvt, equal rise and fall into the load} 960 1240 0 0 0.15 0.15 {}
C {capa.sym} 1200 1260 0 0 {name=C8 value='3.4f*cscale' m=1}
C {lab_pin.sym} 1200 1230 0 0 {name=l147 lab=D13}
C {lab_pin.sym} 1200 1290 0 0 {name=l148 lab=LD8}
T {T2, 4 units} 1260 1240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 1260 0 0 {name=N34 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1520 1230 0 0 {name=l149 lab=LD8}
C {lab_pin.sym} 1480 1260 0 0 {name=l150 lab=T2}
C {lab_pin.sym} 1520 1290 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1520 1260 0 0 {name=l152 lab=VSS}
T {grounds the capacitor with full gate drive on both edges} 1560 1240 0 0 0.15 0.15 {}
C {capa.sym} 0 1460 0 0 {name=C9 value='1.9f*cscale' m=1}
C {lab_pin.sym} 0 1430 0 0 {name=l153 lab=D13}
C {lab_pin.sym} 0 1490 0 0 {name=l154 lab=LD9}
T {T1, 2 units} 60 1440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 1460 0 0 {name=N35 model=nmos_lvt nfin=2}
C {lab_pin.sym} 320 1430 0 0 {name=l155 lab=LD9}
C {lab_pin.sym} 280 1460 0 0 {name=l156 lab=T1}
C {lab_pin.sym} 320 1490 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 320 1460 0 0 {name=l158 lab=VSS}
T {grounds the capacitor with full gate drive on both edges} 360 1440 0 0 0.15 0.15 {}
C {capa.sym} 600 1460 0 0 {name=C10 value='1.1f*cscale' m=1}
C {lab_pin.sym} 600 1430 0 0 {name=l159 lab=D13}
C {lab_pin.sym} 600 1490 0 0 {name=l160 lab=LD10}
T {T0, 1 units} 660 1440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 1460 0 0 {name=N36 model=nmos_lvt nfin=1}
C {lab_pin.sym} 920 1430 0 0 {name=l161 lab=LD10}
C {lab_pin.sym} 880 1460 0 0 {name=l162 lab=T0}
C {lab_pin.sym} 920 1490 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 920 1460 0 0 {name=l164 lab=VSS}
T {grounds the capacitor with full gate drive on both edges} 960 1440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 1460 0 0 {name=N37 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1220 1430 0 0 {name=l165 lab=Y}
C {lab_pin.sym} 1180 1460 0 0 {name=l166 lab=D13}
C {lab_pin.sym} 1220 1490 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 1220 1460 0 0 {name=l168 lab=VDD}
T {drives three slicer clock inputs} 1260 1440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 1460 0 0 {name=N38 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 1430 0 0 {name=l169 lab=Y}
C {lab_pin.sym} 1480 1460 0 0 {name=l170 lab=D13}
C {lab_pin.sym} 1520 1490 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 1520 1460 0 0 {name=l172 lab=VSS}
T {drives three slicer clock inputs} 1560 1440 0 0 0.15 0.15 {}
