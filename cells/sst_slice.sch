v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sst_slice: SST unit slice, gated pull-up and pull-down} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDDQ}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=D}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=ENPU}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=ENPD}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=PAD}
C {asap7/pfet.sym} 200 0 0 0 {name=N1 model=pmos_rvt nfin=16}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=PUX}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=GPU}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VDDQ}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDDQ}
T {16 fins: about 570 ohm, same unit as rx_term} 260 -20 0 0 0.15 0.15 {}
C {res.sym} 600 0 0 0 {name=R1 value='1800*rscale' m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=PUX}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=PAD}
T {1800 ohm: Rext/Rsw = 3} 660 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 0 0 0 {name=N2 model=nmos_rvt nfin=12}
C {lab_pin.sym} 1020 -30 0 0 {name=l7 lab=PDX}
C {lab_pin.sym} 980 0 0 0 {name=l8 lab=GPD}
C {lab_pin.sym} 1020 30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=VSS}
T {12 fins: equals the pull-up at 0.45 V} 1060 -20 0 0 0.15 0.15 {}
C {res.sym} 1400 0 0 0 {name=R2 value='1800*rscale' m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l11 lab=PAD}
C {lab_pin.sym} 1400 30 0 0 {name=l12 lab=PDX}
T {1800 ohm: Rext/Rsw = 3} 1460 -20 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 0 0 0 {name=N3 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=GPU}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=D}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=VDDQ}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=VDDQ}
T {1 fin: turn-off edge, keeps the D load low} 1860 -20 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2200 0 0 0 {name=N4 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2220 -30 0 0 {name=l17 lab=GPU}
C {lab_pin.sym} 2180 0 0 0 {name=l18 lab=ENPU}
C {lab_pin.sym} 2220 30 0 0 {name=l19 lab=VDDQ}
C {lab_pin.sym} 2220 0 0 0 {name=l20 lab=VDDQ}
T {1 fin: static enable} 2260 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 200 0 0 {name=N5 model=nmos_rvt nfin=2}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=GPU}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=D}
C {lab_pin.sym} 220 230 0 0 {name=l23 lab=NANDX}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=VSS}
T {2 fins: stacked turn-on of 16 fins, D at the output} 260 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 200 0 0 {name=N6 model=nmos_rvt nfin=2}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=NANDX}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=ENPU}
C {lab_pin.sym} 620 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=VSS}
T {2 fins: static enable at the foot} 660 180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 200 0 0 {name=N7 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1020 170 0 0 {name=l29 lab=NORX}
C {lab_pin.sym} 980 200 0 0 {name=l30 lab=ENPDB}
C {lab_pin.sym} 1020 230 0 0 {name=l31 lab=VDDQ}
C {lab_pin.sym} 1020 200 0 0 {name=l32 lab=VDDQ}
T {3 fins: static enable at the head} 1060 180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 200 0 0 {name=N8 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1420 170 0 0 {name=l33 lab=GPD}
C {lab_pin.sym} 1380 200 0 0 {name=l34 lab=D}
C {lab_pin.sym} 1420 230 0 0 {name=l35 lab=NORX}
C {lab_pin.sym} 1420 200 0 0 {name=l36 lab=VDDQ}
T {3 fins: stacked turn-on of 12 fins, D at the output} 1460 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 200 0 0 {name=N9 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1820 170 0 0 {name=l37 lab=GPD}
C {lab_pin.sym} 1780 200 0 0 {name=l38 lab=D}
C {lab_pin.sym} 1820 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l40 lab=VSS}
T {1 fin: turn-off edge} 1860 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 200 0 0 {name=N10 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2220 170 0 0 {name=l41 lab=GPD}
C {lab_pin.sym} 2180 200 0 0 {name=l42 lab=ENPDB}
C {lab_pin.sym} 2220 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 2220 200 0 0 {name=l44 lab=VSS}
T {1 fin: holds the pull-down off} 2260 180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 400 0 0 {name=N11 model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 370 0 0 {name=l45 lab=ENPDB}
C {lab_pin.sym} 180 400 0 0 {name=l46 lab=ENPD}
C {lab_pin.sym} 220 430 0 0 {name=l47 lab=VDDQ}
C {lab_pin.sym} 220 400 0 0 {name=l48 lab=VDDQ}
T {1 fin: static} 260 380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 400 0 0 {name=N12 model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 370 0 0 {name=l49 lab=ENPDB}
C {lab_pin.sym} 580 400 0 0 {name=l50 lab=ENPD}
C {lab_pin.sym} 620 430 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l52 lab=VSS}
T {1 fin: static} 660 380 0 0 0.15 0.15 {}
