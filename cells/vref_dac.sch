v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref_dac: 8-bit R-2R reference, VDDQ/4 to VDDQ} -200 -300 0 0 0.3 0.3 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=VDDQ}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=B0}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=B1}
C {ipin.sym} -200 -160 0 0 {name=p5 lab=B2}
C {ipin.sym} -200 -140 0 0 {name=p6 lab=B3}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=B4}
C {ipin.sym} -200 -100 0 0 {name=p8 lab=B5}
C {ipin.sym} -200 -80 0 0 {name=p9 lab=B6}
C {ipin.sym} -200 -60 0 0 {name=p10 lab=B7}
C {opin.sym} -200 -40 0 0 {name=p11 lab=VREF}
C {asap7/pfet.sym} 100 100 0 0 {name=N1 model=pmos_rvt nfin=4}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=BITN0}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=B0}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=VDDQ}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDDQ}
T {input inverter: turns the 140-fin switch within 0.1 ns} 140 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 100 0 0 {name=N2 model=nmos_rvt nfin=3}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=BITN0}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=B0}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=VSS}
T {input inverter: turns the 140-fin switch within 0.1 ns} 500 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 820 100 0 0 {name=N3 model=pmos_lvt nfin=80}
C {lab_pin.sym} 840 70 0 0 {name=l9 lab=LEG0}
C {lab_pin.sym} 800 100 0 0 {name=l10 lab=BITN0}
C {lab_pin.sym} 840 130 0 0 {name=l11 lab=VDDQ}
C {lab_pin.sym} 840 100 0 0 {name=l12 lab=VDDQ}
T {80 fins: about 100 ohm, 1.2 % of the 2R leg} 860 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1180 100 0 0 {name=N4 model=nmos_lvt nfin=60}
C {lab_pin.sym} 1200 70 0 0 {name=l13 lab=LEG0}
C {lab_pin.sym} 1160 100 0 0 {name=l14 lab=BITN0}
C {lab_pin.sym} 1200 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1200 100 0 0 {name=l16 lab=VSS}
T {60 fins: about 100 ohm, matches the PMOS switch} 1220 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1540 100 0 0 {name=N5 model=pmos_rvt nfin=4}
C {lab_pin.sym} 1560 70 0 0 {name=l17 lab=BITN1}
C {lab_pin.sym} 1520 100 0 0 {name=l18 lab=B1}
C {lab_pin.sym} 1560 130 0 0 {name=l19 lab=VDDQ}
C {lab_pin.sym} 1560 100 0 0 {name=l20 lab=VDDQ}
T {input inverter: turns the 140-fin switch within 0.1 ns} 1580 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 100 0 0 {name=N6 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1920 70 0 0 {name=l21 lab=BITN1}
C {lab_pin.sym} 1880 100 0 0 {name=l22 lab=B1}
C {lab_pin.sym} 1920 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1920 100 0 0 {name=l24 lab=VSS}
T {input inverter: turns the 140-fin switch within 0.1 ns} 1940 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 300 0 0 {name=N7 model=pmos_lvt nfin=80}
C {lab_pin.sym} 120 270 0 0 {name=l25 lab=LEG1}
C {lab_pin.sym} 80 300 0 0 {name=l26 lab=BITN1}
C {lab_pin.sym} 120 330 0 0 {name=l27 lab=VDDQ}
C {lab_pin.sym} 120 300 0 0 {name=l28 lab=VDDQ}
T {80 fins: about 100 ohm, 1.2 % of the 2R leg} 140 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 300 0 0 {name=N8 model=nmos_lvt nfin=60}
C {lab_pin.sym} 480 270 0 0 {name=l29 lab=LEG1}
C {lab_pin.sym} 440 300 0 0 {name=l30 lab=BITN1}
C {lab_pin.sym} 480 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 480 300 0 0 {name=l32 lab=VSS}
T {60 fins: about 100 ohm, matches the PMOS switch} 500 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 820 300 0 0 {name=N9 model=pmos_rvt nfin=4}
C {lab_pin.sym} 840 270 0 0 {name=l33 lab=BITN2}
C {lab_pin.sym} 800 300 0 0 {name=l34 lab=B2}
C {lab_pin.sym} 840 330 0 0 {name=l35 lab=VDDQ}
C {lab_pin.sym} 840 300 0 0 {name=l36 lab=VDDQ}
T {input inverter: turns the 140-fin switch within 0.1 ns} 860 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1180 300 0 0 {name=N10 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1200 270 0 0 {name=l37 lab=BITN2}
C {lab_pin.sym} 1160 300 0 0 {name=l38 lab=B2}
C {lab_pin.sym} 1200 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1200 300 0 0 {name=l40 lab=VSS}
T {input inverter: turns the 140-fin switch within 0.1 ns} 1220 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1540 300 0 0 {name=N11 model=pmos_lvt nfin=80}
C {lab_pin.sym} 1560 270 0 0 {name=l41 lab=LEG2}
C {lab_pin.sym} 1520 300 0 0 {name=l42 lab=BITN2}
C {lab_pin.sym} 1560 330 0 0 {name=l43 lab=VDDQ}
C {lab_pin.sym} 1560 300 0 0 {name=l44 lab=VDDQ}
T {80 fins: about 100 ohm, 1.2 % of the 2R leg} 1580 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 300 0 0 {name=N12 model=nmos_lvt nfin=60}
C {lab_pin.sym} 1920 270 0 0 {name=l45 lab=LEG2}
C {lab_pin.sym} 1880 300 0 0 {name=l46 lab=BITN2}
C {lab_pin.sym} 1920 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1920 300 0 0 {name=l48 lab=VSS}
T {60 fins: about 100 ohm, matches the PMOS switch} 1940 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 500 0 0 {name=N13 model=pmos_rvt nfin=4}
C {lab_pin.sym} 120 470 0 0 {name=l49 lab=BITN3}
C {lab_pin.sym} 80 500 0 0 {name=l50 lab=B3}
C {lab_pin.sym} 120 530 0 0 {name=l51 lab=VDDQ}
C {lab_pin.sym} 120 500 0 0 {name=l52 lab=VDDQ}
T {input inverter: turns the 140-fin switch within 0.1 ns} 140 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 500 0 0 {name=N14 model=nmos_rvt nfin=3}
C {lab_pin.sym} 480 470 0 0 {name=l53 lab=BITN3}
C {lab_pin.sym} 440 500 0 0 {name=l54 lab=B3}
C {lab_pin.sym} 480 530 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 480 500 0 0 {name=l56 lab=VSS}
T {input inverter: turns the 140-fin switch within 0.1 ns} 500 480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 820 500 0 0 {name=N15 model=pmos_lvt nfin=80}
C {lab_pin.sym} 840 470 0 0 {name=l57 lab=LEG3}
C {lab_pin.sym} 800 500 0 0 {name=l58 lab=BITN3}
C {lab_pin.sym} 840 530 0 0 {name=l59 lab=VDDQ}
C {lab_pin.sym} 840 500 0 0 {name=l60 lab=VDDQ}
T {80 fins: about 100 ohm, 1.2 % of the 2R leg} 860 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1180 500 0 0 {name=N16 model=nmos_lvt nfin=60}
C {lab_pin.sym} 1200 470 0 0 {name=l61 lab=LEG3}
C {lab_pin.sym} 1160 500 0 0 {name=l62 lab=BITN3}
C {lab_pin.sym} 1200 530 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1200 500 0 0 {name=l64 lab=VSS}
T {60 fins: about 100 ohm, matches the PMOS switch} 1220 480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1540 500 0 0 {name=N17 model=pmos_rvt nfin=4}
C {lab_pin.sym} 1560 470 0 0 {name=l65 lab=BITN4}
C {lab_pin.sym} 1520 500 0 0 {name=l66 lab=B4}
C {lab_pin.sym} 1560 530 0 0 {name=l67 lab=VDDQ}
C {lab_pin.sym} 1560 500 0 0 {name=l68 lab=VDDQ}
T {input inverter: turns the 140-fin switch within 0.1 ns} 1580 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 500 0 0 {name=N18 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1920 470 0 0 {name=l69 lab=BITN4}
C {lab_pin.sym} 1880 500 0 0 {name=l70 lab=B4}
C {lab_pin.sym} 1920 530 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1920 500 0 0 {name=l72 lab=VSS}
T {input inverter: turns the 140-fin switch within 0.1 ns} 1940 480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 700 0 0 {name=N19 model=pmos_lvt nfin=80}
C {lab_pin.sym} 120 670 0 0 {name=l73 lab=LEG4}
C {lab_pin.sym} 80 700 0 0 {name=l74 lab=BITN4}
C {lab_pin.sym} 120 730 0 0 {name=l75 lab=VDDQ}
C {lab_pin.sym} 120 700 0 0 {name=l76 lab=VDDQ}
T {80 fins: about 100 ohm, 1.2 % of the 2R leg} 140 680 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 700 0 0 {name=N20 model=nmos_lvt nfin=60}
C {lab_pin.sym} 480 670 0 0 {name=l77 lab=LEG4}
C {lab_pin.sym} 440 700 0 0 {name=l78 lab=BITN4}
C {lab_pin.sym} 480 730 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 480 700 0 0 {name=l80 lab=VSS}
T {60 fins: about 100 ohm, matches the PMOS switch} 500 680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 820 700 0 0 {name=N21 model=pmos_rvt nfin=4}
C {lab_pin.sym} 840 670 0 0 {name=l81 lab=BITN5}
C {lab_pin.sym} 800 700 0 0 {name=l82 lab=B5}
C {lab_pin.sym} 840 730 0 0 {name=l83 lab=VDDQ}
C {lab_pin.sym} 840 700 0 0 {name=l84 lab=VDDQ}
T {input inverter: turns the 140-fin switch within 0.1 ns} 860 680 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1180 700 0 0 {name=N22 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1200 670 0 0 {name=l85 lab=BITN5}
C {lab_pin.sym} 1160 700 0 0 {name=l86 lab=B5}
C {lab_pin.sym} 1200 730 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1200 700 0 0 {name=l88 lab=VSS}
T {input inverter: turns the 140-fin switch within 0.1 ns} 1220 680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1540 700 0 0 {name=N23 model=pmos_lvt nfin=80}
C {lab_pin.sym} 1560 670 0 0 {name=l89 lab=LEG5}
C {lab_pin.sym} 1520 700 0 0 {name=l90 lab=BITN5}
C {lab_pin.sym} 1560 730 0 0 {name=l91 lab=VDDQ}
C {lab_pin.sym} 1560 700 0 0 {name=l92 lab=VDDQ}
T {80 fins: about 100 ohm, 1.2 % of the 2R leg} 1580 680 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 700 0 0 {name=N24 model=nmos_lvt nfin=60}
C {lab_pin.sym} 1920 670 0 0 {name=l93 lab=LEG5}
C {lab_pin.sym} 1880 700 0 0 {name=l94 lab=BITN5}
C {lab_pin.sym} 1920 730 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1920 700 0 0 {name=l96 lab=VSS}
T {60 fins: about 100 ohm, matches the PMOS switch} 1940 680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 900 0 0 {name=N25 model=pmos_rvt nfin=4}
C {lab_pin.sym} 120 870 0 0 {name=l97 lab=BITN6}
C {lab_pin.sym} 80 900 0 0 {name=l98 lab=B6}
C {lab_pin.sym} 120 930 0 0 {name=l99 lab=VDDQ}
C {lab_pin.sym} 120 900 0 0 {name=l100 lab=VDDQ}
T {input inverter: turns the 140-fin switch within 0.1 ns} 140 880 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 900 0 0 {name=N26 model=nmos_rvt nfin=3}
C {lab_pin.sym} 480 870 0 0 {name=l101 lab=BITN6}
C {lab_pin.sym} 440 900 0 0 {name=l102 lab=B6}
C {lab_pin.sym} 480 930 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 480 900 0 0 {name=l104 lab=VSS}
T {input inverter: turns the 140-fin switch within 0.1 ns} 500 880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 820 900 0 0 {name=N27 model=pmos_lvt nfin=80}
C {lab_pin.sym} 840 870 0 0 {name=l105 lab=LEG6}
C {lab_pin.sym} 800 900 0 0 {name=l106 lab=BITN6}
C {lab_pin.sym} 840 930 0 0 {name=l107 lab=VDDQ}
C {lab_pin.sym} 840 900 0 0 {name=l108 lab=VDDQ}
T {80 fins: about 100 ohm, 1.2 % of the 2R leg} 860 880 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1180 900 0 0 {name=N28 model=nmos_lvt nfin=60}
C {lab_pin.sym} 1200 870 0 0 {name=l109 lab=LEG6}
C {lab_pin.sym} 1160 900 0 0 {name=l110 lab=BITN6}
C {lab_pin.sym} 1200 930 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1200 900 0 0 {name=l112 lab=VSS}
T {60 fins: about 100 ohm, matches the PMOS switch} 1220 880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1540 900 0 0 {name=N29 model=pmos_rvt nfin=4}
C {lab_pin.sym} 1560 870 0 0 {name=l113 lab=BITN7}
C {lab_pin.sym} 1520 900 0 0 {name=l114 lab=B7}
C {lab_pin.sym} 1560 930 0 0 {name=l115 lab=VDDQ}
C {lab_pin.sym} 1560 900 0 0 {name=l116 lab=VDDQ}
T {input inverter: turns the 140-fin switch within 0.1 ns} 1580 880 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 900 0 0 {name=N30 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1920 870 0 0 {name=l117 lab=BITN7}
C {lab_pin.sym} 1880 900 0 0 {name=l118 lab=B7}
C {lab_pin.sym} 1920 930 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1920 900 0 0 {name=l120 lab=VSS}
T {input inverter: turns the 140-fin switch within 0.1 ns} 1940 880 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 1100 0 0 {name=N31 model=pmos_lvt nfin=80}
C {lab_pin.sym} 120 1070 0 0 {name=l121 lab=LEG7}
C {lab_pin.sym} 80 1100 0 0 {name=l122 lab=BITN7}
C {lab_pin.sym} 120 1130 0 0 {name=l123 lab=VDDQ}
C {lab_pin.sym} 120 1100 0 0 {name=l124 lab=VDDQ}
T {80 fins: about 100 ohm, 1.2 % of the 2R leg} 140 1080 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 1100 0 0 {name=N32 model=nmos_lvt nfin=60}
C {lab_pin.sym} 480 1070 0 0 {name=l125 lab=LEG7}
C {lab_pin.sym} 440 1100 0 0 {name=l126 lab=BITN7}
C {lab_pin.sym} 480 1130 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 480 1100 0 0 {name=l128 lab=VSS}
T {60 fins: about 100 ohm, matches the PMOS switch} 500 1080 0 0 0.15 0.15 {}
C {res.sym} 820 1100 0 0 {name=R1 value='8000*rscale' m=1}
C {lab_pin.sym} 820 1070 0 0 {name=l129 lab=LEG0}
C {lab_pin.sym} 820 1130 0 0 {name=l130 lab=NODE0}
T {2R leg, the switch adds about 100 ohm} 860 1080 0 0 0.15 0.15 {}
C {res.sym} 1180 1100 0 0 {name=R2 value='8000*rscale' m=1}
C {lab_pin.sym} 1180 1070 0 0 {name=l131 lab=LEG1}
C {lab_pin.sym} 1180 1130 0 0 {name=l132 lab=NODE1}
T {2R leg, the switch adds about 100 ohm} 1220 1080 0 0 0.15 0.15 {}
C {res.sym} 1540 1100 0 0 {name=R3 value='8000*rscale' m=1}
C {lab_pin.sym} 1540 1070 0 0 {name=l133 lab=LEG2}
C {lab_pin.sym} 1540 1130 0 0 {name=l134 lab=NODE2}
T {2R leg, the switch adds about 100 ohm} 1580 1080 0 0 0.15 0.15 {}
C {res.sym} 1900 1100 0 0 {name=R4 value='8000*rscale' m=1}
C {lab_pin.sym} 1900 1070 0 0 {name=l135 lab=LEG3}
C {lab_pin.sym} 1900 1130 0 0 {name=l136 lab=NODE3}
T {2R leg, the switch adds about 100 ohm} 1940 1080 0 0 0.15 0.15 {}
C {res.sym} 100 1300 0 0 {name=R5 value='8000*rscale' m=1}
C {lab_pin.sym} 100 1270 0 0 {name=l137 lab=LEG4}
C {lab_pin.sym} 100 1330 0 0 {name=l138 lab=NODE4}
T {2R leg, the switch adds about 100 ohm} 140 1280 0 0 0.15 0.15 {}
C {res.sym} 460 1300 0 0 {name=R6 value='8000*rscale' m=1}
C {lab_pin.sym} 460 1270 0 0 {name=l139 lab=LEG5}
C {lab_pin.sym} 460 1330 0 0 {name=l140 lab=NODE5}
T {2R leg, the switch adds about 100 ohm} 500 1280 0 0 0.15 0.15 {}
C {res.sym} 820 1300 0 0 {name=R7 value='8000*rscale' m=1}
C {lab_pin.sym} 820 1270 0 0 {name=l141 lab=LEG6}
C {lab_pin.sym} 820 1330 0 0 {name=l142 lab=NODE6}
T {2R leg, the switch adds about 100 ohm} 860 1280 0 0 0.15 0.15 {}
C {res.sym} 1180 1300 0 0 {name=R8 value='8000*rscale' m=1}
C {lab_pin.sym} 1180 1270 0 0 {name=l143 lab=LEG7}
C {lab_pin.sym} 1180 1330 0 0 {name=l144 lab=VREF}
T {2R leg, the switch adds about 100 ohm} 1220 1280 0 0 0.15 0.15 {}
C {res.sym} 1540 1300 0 0 {name=R9 value='4050*rscale' m=1}
C {lab_pin.sym} 1540 1270 0 0 {name=l145 lab=NODE0}
C {lab_pin.sym} 1540 1330 0 0 {name=l146 lab=NODE1}
T {R plus half a switch, so the ladder keeps 2:1} 1580 1280 0 0 0.15 0.15 {}
C {res.sym} 1900 1300 0 0 {name=R10 value='4050*rscale' m=1}
C {lab_pin.sym} 1900 1270 0 0 {name=l147 lab=NODE1}
C {lab_pin.sym} 1900 1330 0 0 {name=l148 lab=NODE2}
T {R plus half a switch, so the ladder keeps 2:1} 1940 1280 0 0 0.15 0.15 {}
C {res.sym} 100 1500 0 0 {name=R11 value='4050*rscale' m=1}
C {lab_pin.sym} 100 1470 0 0 {name=l149 lab=NODE2}
C {lab_pin.sym} 100 1530 0 0 {name=l150 lab=NODE3}
T {R plus half a switch, so the ladder keeps 2:1} 140 1480 0 0 0.15 0.15 {}
C {res.sym} 460 1500 0 0 {name=R12 value='4050*rscale' m=1}
C {lab_pin.sym} 460 1470 0 0 {name=l151 lab=NODE3}
C {lab_pin.sym} 460 1530 0 0 {name=l152 lab=NODE4}
T {R plus half a switch, so the ladder keeps 2:1} 500 1480 0 0 0.15 0.15 {}
C {res.sym} 820 1500 0 0 {name=R13 value='4050*rscale' m=1}
C {lab_pin.sym} 820 1470 0 0 {name=l153 lab=NODE4}
C {lab_pin.sym} 820 1530 0 0 {name=l154 lab=NODE5}
T {R plus half a switch, so the ladder keeps 2:1} 860 1480 0 0 0.15 0.15 {}
C {res.sym} 1180 1500 0 0 {name=R14 value='4050*rscale' m=1}
C {lab_pin.sym} 1180 1470 0 0 {name=l155 lab=NODE5}
C {lab_pin.sym} 1180 1530 0 0 {name=l156 lab=NODE6}
T {R plus half a switch, so the ladder keeps 2:1} 1220 1480 0 0 0.15 0.15 {}
C {res.sym} 1540 1500 0 0 {name=R15 value='4050*rscale' m=1}
C {lab_pin.sym} 1540 1470 0 0 {name=l157 lab=NODE6}
C {lab_pin.sym} 1540 1530 0 0 {name=l158 lab=VREF}
T {R plus half a switch, so the ladder keeps 2:1} 1580 1480 0 0 0.15 0.15 {}
C {res.sym} 1900 1500 0 0 {name=R16 value='8100*rscale' m=1}
C {lab_pin.sym} 1900 1470 0 0 {name=l159 lab=NODE0}
C {lab_pin.sym} 1900 1530 0 0 {name=l160 lab=VSS}
T {termination, 2R plus one switch} 1940 1480 0 0 0.15 0.15 {}
C {res.sym} 100 1700 0 0 {name=R17 value='12150*rscale' m=1}
C {lab_pin.sym} 100 1670 0 0 {name=l161 lab=VDDQ}
C {lab_pin.sym} 100 1730 0 0 {name=l162 lab=VREF}
T {3R plus 1.5 switches to VDDQ, gain 3/4 and offset VDDQ/4} 140 1680 0 0 0.15 0.15 {}
C {capa.sym} 460 1700 0 0 {name=C1 value='30f*cscale' m=1}
C {lab_pin.sym} 460 1670 0 0 {name=l163 lab=VREF}
C {lab_pin.sym} 460 1730 0 0 {name=l164 lab=VSS}
T {30 fF against kickback: about 0.15 ns on the 3 kohm ladder} 500 1680 0 0 0.15 0.15 {}
