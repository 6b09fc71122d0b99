v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strobe_rx: band-limited linear receiver for the WCK strobe} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=WCKT}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=WCKC}
C {opin.sym} -200 -120 0 0 {name=p5 lab=OUTP}
C {opin.sym} -200 -100 0 0 {name=p6 lab=OUTN}
C {res.sym} 0 60 0 0 {name=R1 value='25*rscale' m=1}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 90 0 0 {name=l2 lab=TAPT}
T {upper half of the 50 ohm POD termination} 60 40 0 0 0.15 0.15 {}
C {res.sym} 300 60 0 0 {name=R10 value='25*rscale' m=1}
C {lab_pin.sym} 300 30 0 0 {name=l3 lab=TAPT}
C {lab_pin.sym} 300 90 0 0 {name=l4 lab=WCKT}
T {lower half, the tap takes half the swing} 360 40 0 0 0.15 0.15 {}
C {res.sym} 600 60 0 0 {name=R2 value='25*rscale' m=1}
C {lab_pin.sym} 600 30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 600 90 0 0 {name=l6 lab=TAPC}
T {upper half of the 50 ohm POD termination} 660 40 0 0 0.15 0.15 {}
C {res.sym} 900 60 0 0 {name=R11 value='25*rscale' m=1}
C {lab_pin.sym} 900 30 0 0 {name=l7 lab=TAPC}
C {lab_pin.sym} 900 90 0 0 {name=l8 lab=WCKC}
T {lower half} 960 40 0 0 0.15 0.15 {}
C {res.sym} 1200 60 0 0 {name=R12 value='1000*rscale' m=1}
C {lab_pin.sym} 1200 30 0 0 {name=l9 lab=TAPT}
C {lab_pin.sym} 1200 90 0 0 {name=l10 lab=GATET}
T {pole near 7 GHz with the gate load} 1260 40 0 0 0.15 0.15 {}
C {capa.sym} 1500 60 0 0 {name=C5 value='21f*cscale' m=1}
C {lab_pin.sym} 1500 30 0 0 {name=l11 lab=GATET}
C {lab_pin.sym} 1500 90 0 0 {name=l12 lab=VSS}
T {pole near 7 GHz with the gate load} 1560 40 0 0 0.15 0.15 {}
C {res.sym} 0 260 0 0 {name=R13 value='1000*rscale' m=1}
C {lab_pin.sym} 0 230 0 0 {name=l13 lab=TAPC}
C {lab_pin.sym} 0 290 0 0 {name=l14 lab=GATEC}
T {pole near 7 GHz with the gate load} 60 240 0 0 0.15 0.15 {}
C {capa.sym} 300 260 0 0 {name=C6 value='21f*cscale' m=1}
C {lab_pin.sym} 300 230 0 0 {name=l15 lab=GATEC}
C {lab_pin.sym} 300 290 0 0 {name=l16 lab=VSS}
T {pole near 7 GHz with the gate load} 360 240 0 0 0.15 0.15 {}
C {res.sym} 600 260 0 0 {name=R3 value='5000*rscale' m=1}
C {lab_pin.sym} 600 230 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 600 290 0 0 {name=l18 lab=BIAS}
T {sets about 65 uA of reference current} 660 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 260 0 0 {name=N1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 920 230 0 0 {name=l19 lab=BIAS}
C {lab_pin.sym} 880 260 0 0 {name=l20 lab=BIAS}
C {lab_pin.sym} 920 290 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 920 260 0 0 {name=l22 lab=VSS}
T {reference diode, tails mirror it 3x and 5x} 960 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 260 0 0 {name=N2 model=nmos_slvt nfin=32}
C {lab_pin.sym} 1220 230 0 0 {name=l23 lab=MIDN}
C {lab_pin.sym} 1180 260 0 0 {name=l24 lab=GATET}
C {lab_pin.sym} 1220 290 0 0 {name=l25 lab=SRC1P}
C {lab_pin.sym} 1220 260 0 0 {name=l26 lab=VSS}
T {32 fins slvt, near weak inversion for gm at a 0.61 V gate} 1260 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 260 0 0 {name=N3 model=nmos_slvt nfin=32}
C {lab_pin.sym} 1520 230 0 0 {name=l27 lab=MIDP}
C {lab_pin.sym} 1480 260 0 0 {name=l28 lab=GATEC}
C {lab_pin.sym} 1520 290 0 0 {name=l29 lab=SRC1N}
C {lab_pin.sym} 1520 260 0 0 {name=l30 lab=VSS}
T {matches N2} 1560 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 460 0 0 {name=N4 model=nmos_lvt nfin=12}
C {lab_pin.sym} 20 430 0 0 {name=l31 lab=SRC1P}
C {lab_pin.sym} -20 460 0 0 {name=l32 lab=BIAS}
C {lab_pin.sym} 20 490 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 20 460 0 0 {name=l34 lab=VSS}
T {tail, 3x the reference} 60 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 460 0 0 {name=N5 model=nmos_lvt nfin=12}
C {lab_pin.sym} 320 430 0 0 {name=l35 lab=SRC1N}
C {lab_pin.sym} 280 460 0 0 {name=l36 lab=BIAS}
C {lab_pin.sym} 320 490 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 320 460 0 0 {name=l38 lab=VSS}
T {tail, 3x the reference} 360 440 0 0 0.15 0.15 {}
C {res.sym} 600 460 0 0 {name=R4 value='700*rscale' m=1}
C {lab_pin.sym} 600 430 0 0 {name=l39 lab=SRC1P}
C {lab_pin.sym} 600 490 0 0 {name=l40 lab=SRC1N}
T {degeneration keeps the full POD swing linear for H3} 660 440 0 0 0.15 0.15 {}
C {res.sym} 900 460 0 0 {name=R5 value='1200*rscale' m=1}
C {lab_pin.sym} 900 430 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 900 490 0 0 {name=l42 lab=MIDN}
T {1.2 kohm drops 0.2 V, keeps stage 2 tails saturated} 960 440 0 0 0.15 0.15 {}
C {res.sym} 1200 460 0 0 {name=R6 value='1200*rscale' m=1}
C {lab_pin.sym} 1200 430 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1200 490 0 0 {name=l44 lab=MIDP}
T {matches R5} 1260 440 0 0 0.15 0.15 {}
C {capa.sym} 1500 460 0 0 {name=C1 value='14.5f*cscale' m=1}
C {lab_pin.sym} 1500 430 0 0 {name=l45 lab=MIDN}
C {lab_pin.sym} 1500 490 0 0 {name=l46 lab=VSS}
T {pole near 7 GHz} 1560 440 0 0 0.15 0.15 {}
C {capa.sym} 0 660 0 0 {name=C2 value='14.5f*cscale' m=1}
C {lab_pin.sym} 0 630 0 0 {name=l47 lab=MIDP}
C {lab_pin.sym} 0 690 0 0 {name=l48 lab=VSS}
T {pole near 7 GHz} 60 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 660 0 0 {name=N6 model=nmos_slvt nfin=32}
C {lab_pin.sym} 320 630 0 0 {name=l49 lab=DRVP}
C {lab_pin.sym} 280 660 0 0 {name=l50 lab=MIDN}
C {lab_pin.sym} 320 690 0 0 {name=l51 lab=SRC2P}
C {lab_pin.sym} 320 660 0 0 {name=l52 lab=VSS}
T {32 fins slvt, same density as the first pair} 360 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 660 0 0 {name=N7 model=nmos_slvt nfin=32}
C {lab_pin.sym} 620 630 0 0 {name=l53 lab=DRVN}
C {lab_pin.sym} 580 660 0 0 {name=l54 lab=MIDP}
C {lab_pin.sym} 620 690 0 0 {name=l55 lab=SRC2N}
C {lab_pin.sym} 620 660 0 0 {name=l56 lab=VSS}
T {32 fins slvt, same density as the first pair} 660 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 660 0 0 {name=N8 model=nmos_lvt nfin=20}
C {lab_pin.sym} 920 630 0 0 {name=l57 lab=SRC2P}
C {lab_pin.sym} 880 660 0 0 {name=l58 lab=BIAS}
C {lab_pin.sym} 920 690 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 920 660 0 0 {name=l60 lab=VSS}
T {tail, 5x the reference} 960 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 660 0 0 {name=N9 model=nmos_lvt nfin=20}
C {lab_pin.sym} 1220 630 0 0 {name=l61 lab=SRC2N}
C {lab_pin.sym} 1180 660 0 0 {name=l62 lab=BIAS}
C {lab_pin.sym} 1220 690 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 660 0 0 {name=l64 lab=VSS}
T {tail, 5x the reference} 1260 640 0 0 0.15 0.15 {}
C {res.sym} 1500 660 0 0 {name=R7 value='800*rscale' m=1}
C {lab_pin.sym} 1500 630 0 0 {name=l65 lab=SRC2P}
C {lab_pin.sym} 1500 690 0 0 {name=l66 lab=SRC2N}
T {degeneration} 1560 640 0 0 0.15 0.15 {}
C {res.sym} 0 860 0 0 {name=R8 value='1000*rscale' m=1}
C {lab_pin.sym} 0 830 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 0 890 0 0 {name=l68 lab=DRVP}
T {1 kohm sets the output common mode near 0.47 V} 60 840 0 0 0.15 0.15 {}
C {res.sym} 300 860 0 0 {name=R9 value='1000*rscale' m=1}
C {lab_pin.sym} 300 830 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 300 890 0 0 {name=l70 lab=DRVN}
T {matches R8} 360 840 0 0 0.15 0.15 {}
C {capa.sym} 600 860 0 0 {name=C3 value='15.5f*cscale' m=1}
C {lab_pin.sym} 600 830 0 0 {name=l71 lab=DRVP}
C {lab_pin.sym} 600 890 0 0 {name=l72 lab=VSS}
T {pole near 7 GHz} 660 840 0 0 0.15 0.15 {}
C {capa.sym} 900 860 0 0 {name=C4 value='15.5f*cscale' m=1}
C {lab_pin.sym} 900 830 0 0 {name=l73 lab=DRVN}
C {lab_pin.sym} 900 890 0 0 {name=l74 lab=VSS}
T {pole near 7 GHz} 960 840 0 0 0.15 0.15 {}
C {res.sym} 1200 860 0 0 {name=R14 value='500*rscale' m=1}
C {lab_pin.sym} 1200 830 0 0 {name=l75 lab=DRVP}
C {lab_pin.sym} 1200 890 0 0 {name=l76 lab=OUTP}
T {fourth pole, isolates the quadrature network} 1260 840 0 0 0.15 0.15 {}
C {capa.sym} 1500 860 0 0 {name=C7 value='9f*cscale' m=1}
C {lab_pin.sym} 1500 830 0 0 {name=l77 lab=OUTP}
C {lab_pin.sym} 1500 890 0 0 {name=l78 lab=VSS}
T {pole with the quadrature network load} 1560 840 0 0 0.15 0.15 {}
C {res.sym} 0 1060 0 0 {name=R15 value='500*rscale' m=1}
C {lab_pin.sym} 0 1030 0 0 {name=l79 lab=DRVN}
C {lab_pin.sym} 0 1090 0 0 {name=l80 lab=OUTN}
T {pole with the quadrature network load} 60 1040 0 0 0.15 0.15 {}
C {capa.sym} 300 1060 0 0 {name=C8 value='9f*cscale' m=1}
C {lab_pin.sym} 300 1030 0 0 {name=l81 lab=OUTN}
C {lab_pin.sym} 300 1090 0 0 {name=l82 lab=VSS}
T {pole with the quadrature network load} 360 1040 0 0 0.15 0.15 {}
