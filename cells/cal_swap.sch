v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cal_swap: input select and swap in front of the cal comparator} -200 -320 0 0 0.3 0.3 {}
T {SEL low reads PAD, SEL high reads ZQ, or ZQPD with PDSEL high. SWAP high puts the reference on INP. The reference passes an always-on gate of the select gate's size, so both comparator inputs pass two equal gates.} -200 -290 0 0 0.2 0.2 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=SEL}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=PDSEL}
C {ipin.sym} -200 -160 0 0 {name=p5 lab=SWAP}
C {iopin.sym} -200 -140 0 0 {name=p6 lab=PAD}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=ZQ}
C {iopin.sym} -200 -100 0 0 {name=p8 lab=ZQPD}
C {iopin.sym} -200 -80 0 0 {name=p9 lab=VREF}
C {opin.sym} -200 -60 0 0 {name=p10 lab=INP}
C {opin.sym} -200 -40 0 0 {name=p11 lab=INN}
T {control inverters} 200 -90 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 0 0 0 {name=N1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=SELB}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=SEL}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {1 fin: static select decode} 260 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 0 0 0 {name=N2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=SELB}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=SEL}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VSS}
T {1 fin: static} 660 -20 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 0 0 0 {name=N3 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=PDSELB}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=PDSEL}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDD}
T {1 fin: static select decode} 1060 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 0 0 0 {name=N4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l13 lab=PDSELB}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=PDSEL}
C {lab_pin.sym} 1420 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=VSS}
T {1 fin: static} 1460 -20 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 0 0 0 {name=N5 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 lab=SWAPB}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=SWAP}
C {lab_pin.sym} 1820 30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=VDD}
T {1 fin: static swap decode} 1860 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 0 0 0 {name=N6 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2220 -30 0 0 {name=l21 lab=SWAPB}
C {lab_pin.sym} 2180 0 0 0 {name=l22 lab=SWAP}
C {lab_pin.sym} 2220 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2220 0 0 0 {name=l24 lab=VSS}
T {1 fin: static} 2260 -20 0 0 0.15 0.15 {}
T {ZQ select: SEL high and PDSEL low} 200 110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 200 0 0 {name=N7 model=pmos_rvt nfin=2}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=NZQ}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=SELB}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=VDD}
T {2 fins: NOR2 series pull-up, doubled for the stack} 260 180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 200 0 0 {name=N8 model=pmos_rvt nfin=2}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=SELZQ}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=PDSEL}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=NZQ}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VDD}
T {2 fins: same stack} 660 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 200 0 0 {name=N9 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1020 170 0 0 {name=l33 lab=SELZQ}
C {lab_pin.sym} 980 200 0 0 {name=l34 lab=SELB}
C {lab_pin.sym} 1020 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l36 lab=VSS}
T {1 fin: static NOR2} 1060 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 200 0 0 {name=N10 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1420 170 0 0 {name=l37 lab=SELZQ}
C {lab_pin.sym} 1380 200 0 0 {name=l38 lab=PDSEL}
C {lab_pin.sym} 1420 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l40 lab=VSS}
T {1 fin: static NOR2} 1460 180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 200 0 0 {name=N11 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1820 170 0 0 {name=l41 lab=SELZQB}
C {lab_pin.sym} 1780 200 0 0 {name=l42 lab=SELZQ}
C {lab_pin.sym} 1820 230 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1820 200 0 0 {name=l44 lab=VDD}
T {1 fin: static select decode} 1860 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 200 0 0 {name=N12 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2220 170 0 0 {name=l45 lab=SELZQB}
C {lab_pin.sym} 2180 200 0 0 {name=l46 lab=SELZQ}
C {lab_pin.sym} 2220 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2220 200 0 0 {name=l48 lab=VSS}
T {1 fin: static} 2260 180 0 0 0.15 0.15 {}
T {ZQPD select: SEL and PDSEL high} 200 310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 400 0 0 {name=N13 model=pmos_rvt nfin=2}
C {lab_pin.sym} 220 370 0 0 {name=l49 lab=NPD}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=SELB}
C {lab_pin.sym} 220 430 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l52 lab=VDD}
T {2 fins: NOR2 series pull-up, doubled for the stack} 260 380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 400 0 0 {name=N14 model=pmos_rvt nfin=2}
C {lab_pin.sym} 620 370 0 0 {name=l53 lab=SELPD}
C {lab_pin.sym} 580 400 0 0 {name=l54 lab=PDSELB}
C {lab_pin.sym} 620 430 0 0 {name=l55 lab=NPD}
C {lab_pin.sym} 620 400 0 0 {name=l56 lab=VDD}
T {2 fins: same stack} 660 380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 400 0 0 {name=N15 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1020 370 0 0 {name=l57 lab=SELPD}
C {lab_pin.sym} 980 400 0 0 {name=l58 lab=SELB}
C {lab_pin.sym} 1020 430 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l60 lab=VSS}
T {1 fin: static NOR2} 1060 380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 400 0 0 {name=N16 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1420 370 0 0 {name=l61 lab=SELPD}
C {lab_pin.sym} 1380 400 0 0 {name=l62 lab=PDSELB}
C {lab_pin.sym} 1420 430 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l64 lab=VSS}
T {1 fin: static NOR2} 1460 380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 400 0 0 {name=N17 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1820 370 0 0 {name=l65 lab=SELPDB}
C {lab_pin.sym} 1780 400 0 0 {name=l66 lab=SELPD}
C {lab_pin.sym} 1820 430 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1820 400 0 0 {name=l68 lab=VDD}
T {1 fin: static select decode} 1860 380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 400 0 0 {name=N18 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2220 370 0 0 {name=l69 lab=SELPDB}
C {lab_pin.sym} 2180 400 0 0 {name=l70 lab=SELPD}
C {lab_pin.sym} 2220 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2220 400 0 0 {name=l72 lab=VSS}
T {1 fin: static} 2260 380 0 0 0.15 0.15 {}
T {input select onto SIG, and the reference's always-on gate onto REFX} 200 510 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 600 0 0 {name=N19 model=nmos_lvt nfin=8}
C {lab_pin.sym} 220 570 0 0 {name=l73 lab=PAD}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=SELB}
C {lab_pin.sym} 220 630 0 0 {name=l75 lab=SIG}
C {lab_pin.sym} 220 600 0 0 {name=l76 lab=VSS}
T {8 fins: LVT pass near mid-rail, about 1 kohm, so the reference settles in 0.2 ns} 260 580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 600 0 0 {name=N20 model=pmos_lvt nfin=8}
C {lab_pin.sym} 620 570 0 0 {name=l77 lab=PAD}
C {lab_pin.sym} 580 600 0 0 {name=l78 lab=SEL}
C {lab_pin.sym} 620 630 0 0 {name=l79 lab=SIG}
C {lab_pin.sym} 620 600 0 0 {name=l80 lab=VDD}
T {8 fins: same, P half of the gate} 660 580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 600 0 0 {name=N21 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1020 570 0 0 {name=l81 lab=ZQ}
C {lab_pin.sym} 980 600 0 0 {name=l82 lab=SELZQ}
C {lab_pin.sym} 1020 630 0 0 {name=l83 lab=SIG}
C {lab_pin.sym} 1020 600 0 0 {name=l84 lab=VSS}
T {8 fins: same as the PAD gate} 1060 580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 600 0 0 {name=N22 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1420 570 0 0 {name=l85 lab=ZQ}
C {lab_pin.sym} 1380 600 0 0 {name=l86 lab=SELZQB}
C {lab_pin.sym} 1420 630 0 0 {name=l87 lab=SIG}
C {lab_pin.sym} 1420 600 0 0 {name=l88 lab=VDD}
T {8 fins: same as the PAD gate} 1460 580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 600 0 0 {name=N23 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1820 570 0 0 {name=l89 lab=ZQPD}
C {lab_pin.sym} 1780 600 0 0 {name=l90 lab=SELPD}
C {lab_pin.sym} 1820 630 0 0 {name=l91 lab=SIG}
C {lab_pin.sym} 1820 600 0 0 {name=l92 lab=VSS}
T {8 fins: same as the PAD gate} 1860 580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2200 600 0 0 {name=N24 model=pmos_lvt nfin=8}
C {lab_pin.sym} 2220 570 0 0 {name=l93 lab=ZQPD}
C {lab_pin.sym} 2180 600 0 0 {name=l94 lab=SELPDB}
C {lab_pin.sym} 2220 630 0 0 {name=l95 lab=SIG}
C {lab_pin.sym} 2220 600 0 0 {name=l96 lab=VDD}
T {8 fins: same as the PAD gate} 2260 580 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2600 600 0 0 {name=N25 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2620 570 0 0 {name=l97 lab=VREF}
C {lab_pin.sym} 2580 600 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 2620 630 0 0 {name=l99 lab=REFX}
C {lab_pin.sym} 2620 600 0 0 {name=l100 lab=VSS}
T {8 fins: always on, matches the select gate in the signal path} 2660 580 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3000 600 0 0 {name=N26 model=pmos_lvt nfin=8}
C {lab_pin.sym} 3020 570 0 0 {name=l101 lab=VREF}
C {lab_pin.sym} 2980 600 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 3020 630 0 0 {name=l103 lab=REFX}
C {lab_pin.sym} 3020 600 0 0 {name=l104 lab=VDD}
T {8 fins: always on, same} 3060 580 0 0 0.15 0.15 {}
T {swap: SIG and REFX onto INP and INN, or crossed with SWAP high} 200 710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 800 0 0 {name=N27 model=nmos_lvt nfin=8}
C {lab_pin.sym} 220 770 0 0 {name=l105 lab=SIG}
C {lab_pin.sym} 180 800 0 0 {name=l106 lab=SWAPB}
C {lab_pin.sym} 220 830 0 0 {name=l107 lab=INP}
C {lab_pin.sym} 220 800 0 0 {name=l108 lab=VSS}
T {8 fins: same gate on every path, so both inputs see equal switches} 260 780 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 800 0 0 {name=N28 model=pmos_lvt nfin=8}
C {lab_pin.sym} 620 770 0 0 {name=l109 lab=SIG}
C {lab_pin.sym} 580 800 0 0 {name=l110 lab=SWAP}
C {lab_pin.sym} 620 830 0 0 {name=l111 lab=INP}
C {lab_pin.sym} 620 800 0 0 {name=l112 lab=VDD}
T {8 fins: same} 660 780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 800 0 0 {name=N29 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1020 770 0 0 {name=l113 lab=REFX}
C {lab_pin.sym} 980 800 0 0 {name=l114 lab=SWAPB}
C {lab_pin.sym} 1020 830 0 0 {name=l115 lab=INN}
C {lab_pin.sym} 1020 800 0 0 {name=l116 lab=VSS}
T {8 fins: same} 1060 780 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 800 0 0 {name=N30 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1420 770 0 0 {name=l117 lab=REFX}
C {lab_pin.sym} 1380 800 0 0 {name=l118 lab=SWAP}
C {lab_pin.sym} 1420 830 0 0 {name=l119 lab=INN}
C {lab_pin.sym} 1420 800 0 0 {name=l120 lab=VDD}
T {8 fins: same} 1460 780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 800 0 0 {name=N31 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1820 770 0 0 {name=l121 lab=SIG}
C {lab_pin.sym} 1780 800 0 0 {name=l122 lab=SWAP}
C {lab_pin.sym} 1820 830 0 0 {name=l123 lab=INN}
C {lab_pin.sym} 1820 800 0 0 {name=l124 lab=VSS}
T {8 fins: same} 1860 780 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2200 800 0 0 {name=N32 model=pmos_lvt nfin=8}
C {lab_pin.sym} 2220 770 0 0 {name=l125 lab=SIG}
C {lab_pin.sym} 2180 800 0 0 {name=l126 lab=SWAPB}
C {lab_pin.sym} 2220 830 0 0 {name=l127 lab=INN}
C {lab_pin.sym} 2220 800 0 0 {name=l128 lab=VDD}
T {8 fins: same} 2260 780 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2600 800 0 0 {name=N33 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2620 770 0 0 {name=l129 lab=REFX}
C {lab_pin.sym} 2580 800 0 0 {name=l130 lab=SWAP}
C {lab_pin.sym} 2620 830 0 0 {name=l131 lab=INP}
C {lab_pin.sym} 2620 800 0 0 {name=l132 lab=VSS}
T {8 fins: same} 2660 780 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3000 800 0 0 {name=N34 model=pmos_lvt nfin=8}
C {lab_pin.sym} 3020 770 0 0 {name=l133 lab=REFX}
C {lab_pin.sym} 2980 800 0 0 {name=l134 lab=SWAPB}
C {lab_pin.sym} 3020 830 0 0 {name=l135 lab=INP}
C {lab_pin.sym} 3020 800 0 0 {name=l136 lab=VDD}
T {8 fins: same} 3060 780 0 0 0.15 0.15 {}
T {hold capacitors against the comparator's kickback} 200 910 0 0 0.2 0.2 {}
C {capa.sym} 200 1000 0 0 {name=C1 value='20f*cscale' m=1}
C {lab_pin.sym} 200 970 0 0 {name=l137 lab=INP}
C {lab_pin.sym} 200 1030 0 0 {name=l138 lab=VSS}
T {20 fF: holds INP within a few mV of its source through the gates during the kick} 260 980 0 0 0.15 0.15 {}
C {capa.sym} 600 1000 0 0 {name=C2 value='20f*cscale' m=1}
C {lab_pin.sym} 600 970 0 0 {name=l139 lab=INN}
C {lab_pin.sym} 600 1030 0 0 {name=l140 lab=VSS}
T {20 fF: same for INN} 660 980 0 0 0.15 0.15 {}
