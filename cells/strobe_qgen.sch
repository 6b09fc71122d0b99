v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strobe_qgen: RC-CR quadrature and limiters to four phases} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=INN}
C {opin.sym} -200 -120 0 0 {name=p5 lab=P0}
C {opin.sym} -200 -100 0 0 {name=p6 lab=P1}
C {opin.sym} -200 -80 0 0 {name=p7 lab=P2}
C {opin.sym} -200 -60 0 0 {name=p8 lab=P3}
C {res.sym} 0 60 0 0 {name=R1 value='4000*rscale' m=1}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 90 0 0 {name=l2 lab=LAGP}
T {4 kohm and 10 fF put the RC corner at 4 GHz} 60 40 0 0 0.15 0.15 {}
C {capa.sym} 300 60 0 0 {name=C1 value='10f*cscale' m=1}
C {lab_pin.sym} 300 30 0 0 {name=l3 lab=LAGP}
C {lab_pin.sym} 300 90 0 0 {name=l4 lab=VSS}
T {RC arm} 360 40 0 0 0.15 0.15 {}
C {res.sym} 600 60 0 0 {name=R2 value='4000*rscale' m=1}
C {lab_pin.sym} 600 30 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 600 90 0 0 {name=l6 lab=LAGN}
T {RC arm} 660 40 0 0 0.15 0.15 {}
C {capa.sym} 900 60 0 0 {name=C2 value='10f*cscale' m=1}
C {lab_pin.sym} 900 30 0 0 {name=l7 lab=LAGN}
C {lab_pin.sym} 900 90 0 0 {name=l8 lab=VSS}
T {RC arm} 960 40 0 0 0.15 0.15 {}
C {capa.sym} 1200 60 0 0 {name=C3 value='10f*cscale' m=1}
C {lab_pin.sym} 1200 30 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 1200 90 0 0 {name=l10 lab=LEADP}
T {CR arm} 1260 40 0 0 0.15 0.15 {}
C {res.sym} 1500 60 0 0 {name=R3 value='4000*rscale' m=1}
C {lab_pin.sym} 1500 30 0 0 {name=l11 lab=LEADP}
C {lab_pin.sym} 1500 90 0 0 {name=l12 lab=VSS}
T {returned to VSS, the limiter is AC coupled} 1560 40 0 0 0.15 0.15 {}
C {capa.sym} 0 260 0 0 {name=C4 value='10f*cscale' m=1}
C {lab_pin.sym} 0 230 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 0 290 0 0 {name=l14 lab=LEADN}
T {CR arm} 60 240 0 0 0.15 0.15 {}
C {res.sym} 300 260 0 0 {name=R4 value='4000*rscale' m=1}
C {lab_pin.sym} 300 230 0 0 {name=l15 lab=LEADN}
C {lab_pin.sym} 300 290 0 0 {name=l16 lab=VSS}
T {CR arm} 360 240 0 0 0.15 0.15 {}
C {capa.sym} 600 260 0 0 {name=C5 value='5f*cscale' m=1}
C {lab_pin.sym} 600 230 0 0 {name=l17 lab=LEADP}
C {lab_pin.sym} 600 290 0 0 {name=l18 lab=AC0}
T {5 fF, identical on every arm so the arms stay 90 degrees apart} 660 240 0 0 0.15 0.15 {}
C {res.sym} 900 260 0 0 {name=R5 value='400000*rscale' m=1}
C {lab_pin.sym} 900 230 0 0 {name=l19 lab=STA0}
C {lab_pin.sym} 900 290 0 0 {name=l20 lab=AC0}
T {400 kohm self bias, corner well below 4 GHz} 960 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 260 0 0 {name=N1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1220 230 0 0 {name=l21 lab=STA0}
C {lab_pin.sym} 1180 260 0 0 {name=l22 lab=AC0}
C {lab_pin.sym} 1220 290 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1220 260 0 0 {name=l24 lab=VDD}
T {small-signal gain stage} 1260 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 260 0 0 {name=N2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 230 0 0 {name=l25 lab=STA0}
C {lab_pin.sym} 1480 260 0 0 {name=l26 lab=AC0}
C {lab_pin.sym} 1520 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1520 260 0 0 {name=l28 lab=VSS}
T {small-signal gain stage} 1560 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 460 0 0 {name=N3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 430 0 0 {name=l29 lab=STB0}
C {lab_pin.sym} -20 460 0 0 {name=l30 lab=STA0}
C {lab_pin.sym} 20 490 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 20 460 0 0 {name=l32 lab=VDD}
T {same ratio keeps the trip point} 60 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 460 0 0 {name=N4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 320 430 0 0 {name=l33 lab=STB0}
C {lab_pin.sym} 280 460 0 0 {name=l34 lab=STA0}
C {lab_pin.sym} 320 490 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 320 460 0 0 {name=l36 lab=VSS}
T {same ratio keeps the trip point} 360 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 460 0 0 {name=N5 model=pmos_lvt nfin=3}
C {lab_pin.sym} 620 430 0 0 {name=l37 lab=STC0}
C {lab_pin.sym} 580 460 0 0 {name=l38 lab=STB0}
C {lab_pin.sym} 620 490 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 620 460 0 0 {name=l40 lab=VDD}
T {squares the edge} 660 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 460 0 0 {name=N6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 920 430 0 0 {name=l41 lab=STC0}
C {lab_pin.sym} 880 460 0 0 {name=l42 lab=STB0}
C {lab_pin.sym} 920 490 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 920 460 0 0 {name=l44 lab=VSS}
T {squares the edge} 960 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 460 0 0 {name=N7 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1220 430 0 0 {name=l45 lab=P0}
C {lab_pin.sym} 1180 460 0 0 {name=l46 lab=STC0}
C {lab_pin.sym} 1220 490 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1220 460 0 0 {name=l48 lab=VDD}
T {drives the phase_dly input} 1260 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 460 0 0 {name=N8 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1520 430 0 0 {name=l49 lab=P0}
C {lab_pin.sym} 1480 460 0 0 {name=l50 lab=STC0}
C {lab_pin.sym} 1520 490 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1520 460 0 0 {name=l52 lab=VSS}
T {drives the phase_dly input} 1560 440 0 0 0.15 0.15 {}
C {capa.sym} 0 660 0 0 {name=C6 value='5f*cscale' m=1}
C {lab_pin.sym} 0 630 0 0 {name=l53 lab=LAGP}
C {lab_pin.sym} 0 690 0 0 {name=l54 lab=AC1}
T {5 fF, identical on every arm so the arms stay 90 degrees apart} 60 640 0 0 0.15 0.15 {}
C {res.sym} 300 660 0 0 {name=R6 value='400000*rscale' m=1}
C {lab_pin.sym} 300 630 0 0 {name=l55 lab=STA1}
C {lab_pin.sym} 300 690 0 0 {name=l56 lab=AC1}
T {400 kohm self bias, corner well below 4 GHz} 360 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 660 0 0 {name=N9 model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 630 0 0 {name=l57 lab=STA1}
C {lab_pin.sym} 580 660 0 0 {name=l58 lab=AC1}
C {lab_pin.sym} 620 690 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 620 660 0 0 {name=l60 lab=VDD}
T {small-signal gain stage} 660 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 660 0 0 {name=N10 model=nmos_lvt nfin=2}
C {lab_pin.sym} 920 630 0 0 {name=l61 lab=STA1}
C {lab_pin.sym} 880 660 0 0 {name=l62 lab=AC1}
C {lab_pin.sym} 920 690 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 920 660 0 0 {name=l64 lab=VSS}
T {small-signal gain stage} 960 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 660 0 0 {name=N11 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1220 630 0 0 {name=l65 lab=STB1}
C {lab_pin.sym} 1180 660 0 0 {name=l66 lab=STA1}
C {lab_pin.sym} 1220 690 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1220 660 0 0 {name=l68 lab=VDD}
T {same ratio keeps the trip point} 1260 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 660 0 0 {name=N12 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 630 0 0 {name=l69 lab=STB1}
C {lab_pin.sym} 1480 660 0 0 {name=l70 lab=STA1}
C {lab_pin.sym} 1520 690 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 660 0 0 {name=l72 lab=VSS}
T {same ratio keeps the trip point} 1560 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 860 0 0 {name=N13 model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 830 0 0 {name=l73 lab=STC1}
C {lab_pin.sym} -20 860 0 0 {name=l74 lab=STB1}
C {lab_pin.sym} 20 890 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 20 860 0 0 {name=l76 lab=VDD}
T {squares the edge} 60 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 860 0 0 {name=N14 model=nmos_lvt nfin=2}
C {lab_pin.sym} 320 830 0 0 {name=l77 lab=STC1}
C {lab_pin.sym} 280 860 0 0 {name=l78 lab=STB1}
C {lab_pin.sym} 320 890 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 320 860 0 0 {name=l80 lab=VSS}
T {squares the edge} 360 840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 860 0 0 {name=N15 model=pmos_lvt nfin=6}
C {lab_pin.sym} 620 830 0 0 {name=l81 lab=P1}
C {lab_pin.sym} 580 860 0 0 {name=l82 lab=STC1}
C {lab_pin.sym} 620 890 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 620 860 0 0 {name=l84 lab=VDD}
T {drives the phase_dly input} 660 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 860 0 0 {name=N16 model=nmos_lvt nfin=4}
C {lab_pin.sym} 920 830 0 0 {name=l85 lab=P1}
C {lab_pin.sym} 880 860 0 0 {name=l86 lab=STC1}
C {lab_pin.sym} 920 890 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 920 860 0 0 {name=l88 lab=VSS}
T {drives the phase_dly input} 960 840 0 0 0.15 0.15 {}
C {capa.sym} 1200 860 0 0 {name=C7 value='5f*cscale' m=1}
C {lab_pin.sym} 1200 830 0 0 {name=l89 lab=LEADN}
C {lab_pin.sym} 1200 890 0 0 {name=l90 lab=AC2}
T {5 fF, identical on every arm so the arms stay 90 degrees apart} 1260 840 0 0 0.15 0.15 {}
C {res.sym} 1500 860 0 0 {name=R7 value='400000*rscale' m=1}
C {lab_pin.sym} 1500 830 0 0 {name=l91 lab=STA2}
C {lab_pin.sym} 1500 890 0 0 {name=l92 lab=AC2}
T {400 kohm self bias, corner well below 4 GHz} 1560 840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1060 0 0 {name=N17 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 1030 0 0 {name=l93 lab=STA2}
C {lab_pin.sym} -20 1060 0 0 {name=l94 lab=AC2}
C {lab_pin.sym} 20 1090 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 20 1060 0 0 {name=l96 lab=VDD}
T {small-signal gain stage} 60 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 1060 0 0 {name=N18 model=nmos_lvt nfin=2}
C {lab_pin.sym} 320 1030 0 0 {name=l97 lab=STA2}
C {lab_pin.sym} 280 1060 0 0 {name=l98 lab=AC2}
C {lab_pin.sym} 320 1090 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 320 1060 0 0 {name=l100 lab=VSS}
T {small-signal gain stage} 360 1040 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 1060 0 0 {name=N19 model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 1030 0 0 {name=l101 lab=STB2}
C {lab_pin.sym} 580 1060 0 0 {name=l102 lab=STA2}
C {lab_pin.sym} 620 1090 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 620 1060 0 0 {name=l104 lab=VDD}
T {same ratio keeps the trip point} 660 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 1060 0 0 {name=N20 model=nmos_lvt nfin=2}
C {lab_pin.sym} 920 1030 0 0 {name=l105 lab=STB2}
C {lab_pin.sym} 880 1060 0 0 {name=l106 lab=STA2}
C {lab_pin.sym} 920 1090 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 920 1060 0 0 {name=l108 lab=VSS}
T {same ratio keeps the trip point} 960 1040 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 1060 0 0 {name=N21 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1220 1030 0 0 {name=l109 lab=STC2}
C {lab_pin.sym} 1180 1060 0 0 {name=l110 lab=STB2}
C {lab_pin.sym} 1220 1090 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1220 1060 0 0 {name=l112 lab=VDD}
T {squares the edge} 1260 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 1060 0 0 {name=N22 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 1030 0 0 {name=l113 lab=STC2}
C {lab_pin.sym} 1480 1060 0 0 {name=l114 lab=STB2}
C {lab_pin.sym} 1520 1090 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1520 1060 0 0 {name=l116 lab=VSS}
T {squares the edge} 1560 1040 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1260 0 0 {name=N23 model=pmos_lvt nfin=6}
C {lab_pin.sym} 20 1230 0 0 {name=l117 lab=P2}
C {lab_pin.sym} -20 1260 0 0 {name=l118 lab=STC2}
C {lab_pin.sym} 20 1290 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 20 1260 0 0 {name=l120 lab=VDD}
T {drives the phase_dly input} 60 1240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 1260 0 0 {name=N24 model=nmos_lvt nfin=4}
C {lab_pin.sym} 320 1230 0 0 {name=l121 lab=P2}
C {lab_pin.sym} 280 1260 0 0 {name=l122 lab=STC2}
C {lab_pin.sym} 320 1290 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 320 1260 0 0 {name=l124 lab=VSS}
T {drives the phase_dly input} 360 1240 0 0 0.15 0.15 {}
C {capa.sym} 600 1260 0 0 {name=C8 value='5f*cscale' m=1}
C {lab_pin.sym} 600 1230 0 0 {name=l125 lab=LAGN}
C {lab_pin.sym} 600 1290 0 0 {name=l126 lab=AC3}
T {5 fF, identical on every arm so the arms stay 90 degrees apart} 660 1240 0 0 0.15 0.15 {}
C {res.sym} 900 1260 0 0 {name=R8 value='400000*rscale' m=1}
C {lab_pin.sym} 900 1230 0 0 {name=l127 lab=STA3}
C {lab_pin.sym} 900 1290 0 0 {name=l128 lab=AC3}
T {400 kohm self bias, corner well below 4 GHz} 960 1240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 1260 0 0 {name=N25 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1220 1230 0 0 {name=l129 lab=STA3}
C {lab_pin.sym} 1180 1260 0 0 {name=l130 lab=AC3}
C {lab_pin.sym} 1220 1290 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 1220 1260 0 0 {name=l132 lab=VDD}
T {small-signal gain stage} 1260 1240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 1260 0 0 {name=N26 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 1230 0 0 {name=l133 lab=STA3}
C {lab_pin.sym} 1480 1260 0 0 {name=l134 lab=AC3}
C {lab_pin.sym} 1520 1290 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1520 1260 0 0 {name=l136 lab=VSS}
T {small-signal gain stage} 1560 1240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1460 0 0 {name=N27 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 1430 0 0 {name=l137 lab=STB3}
C {lab_pin.sym} -20 1460 0 0 {name=l138 lab=STA3}
C {lab_pin.sym} 20 1490 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 20 1460 0 0 {name=l140 lab=VDD}
T {same ratio keeps the trip point} 60 1440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 1460 0 0 {name=N28 model=nmos_lvt nfin=2}
C {lab_pin.sym} 320 1430 0 0 {name=l141 lab=STB3}
C {lab_pin.sym} 280 1460 0 0 {name=l142 lab=STA3}
C {lab_pin.sym} 320 1490 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 320 1460 0 0 {name=l144 lab=VSS}
T {same ratio keeps the trip point} 360 1440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 1460 0 0 {name=N29 model=pmos_lvt nfin=3}
C {lab_pin.sym} 620 1430 0 0 {name=l145 lab=STC3}
C {lab_pin.sym} 580 1460 0 0 {name=l146 lab=STB3}
C {lab_pin.sym} 620 1490 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 620 1460 0 0 {name=l148 lab=VDD}
T {squares the edge} 660 1440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 1460 0 0 {name=N30 model=nmos_lvt nfin=2}
C {lab_pin.sym} 920 1430 0 0 {name=l149 lab=STC3}
C {lab_pin.sym} 880 1460 0 0 {name=l150 lab=STB3}
C {lab_pin.sym} 920 1490 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 920 1460 0 0 {name=l152 lab=VSS}
T {squares the edge} 960 1440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 1460 0 0 {name=N31 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1220 1430 0 0 {name=l153 lab=P3}
C {lab_pin.sym} 1180 1460 0 0 {name=l154 lab=STC3}
C {lab_pin.sym} 1220 1490 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 1220 1460 0 0 {name=l156 lab=VDD}
T {drives the phase_dly input} 1260 1440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 1460 0 0 {name=N32 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1520 1430 0 0 {name=l157 lab=P3}
C {lab_pin.sym} 1480 1460 0 0 {name=l158 lab=STC3}
C {lab_pin.sym} 1520 1490 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1520 1460 0 0 {name=l160 lab=VSS}
T {drives the phase_dly input} 1560 1440 0 0 0.15 0.15 {}
