v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname weight=@weight"
template="name=x1 weight=1"
}
V {}
S {}
E {}
T {cm_bit: one code bit of a cm_boost branch, placed with its weight} -200 -260 0 0 0.3 0.3 {}
T {Sizes are per LSB and scale with the weight, except the static 1-fin devices. The NOR2 is rounded to whole fins.} -200 -230 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VDDQ}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=VBN}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=VBP}
C {ipin.sym} -200 -100 0 0 {name=p6 lab=SELB}
C {ipin.sym} -200 -80 0 0 {name=p7 lab=B}
C {iopin.sym} -200 -60 0 0 {name=p8 lab=PX}
C {iopin.sym} -200 -40 0 0 {name=p9 lab=PAD}
T {bit inverter and sink gate} 200 -90 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 0 0 0 {name=N1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=BN}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=B}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {1 fin: static bit inverter} 260 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 0 0 0 {name=N2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=BN}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=B}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VSS}
T {1 fin: static} 660 -20 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 0 0 0 {name=N3 model=pmos_lvt nfin='nint(4*weight/3)'}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=GNX}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=BN}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDD}
T {4/3 fin a LSB: static side of the NOR2 stack, always on for a set bit} 1060 -20 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 0 0 0 {name=N4 model=pmos_lvt nfin='nint(4*weight/3)'}
C {lab_pin.sym} 1420 -30 0 0 {name=l13 lab=GN}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=SELB}
C {lab_pin.sym} 1420 30 0 0 {name=l15 lab=GNX}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=VDD}
T {4/3 fin a LSB: data next to the output, FO8 like a slice's NOR} 1460 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 0 0 0 {name=N5 model=nmos_lvt nfin='nint(2*weight/3)'}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 lab=GN}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=SELB}
C {lab_pin.sym} 1820 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=VSS}
T {2/3 fin a LSB: turns the 8 switch fins a LSB off} 1860 -20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2200 0 0 0 {name=N6 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2220 -30 0 0 {name=l21 lab=GN}
C {lab_pin.sym} 2180 0 0 0 {name=l22 lab=BN}
C {lab_pin.sym} 2220 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2220 0 0 0 {name=l24 lab=VSS}
T {1 fin: holds a cleared bit off} 2260 -20 0 0 0.15 0.15 {}
T {sink and push legs at the pad} 200 110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 200 0 0 {name=N7 model=nmos_slvt nfin='8*weight'}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=PAD}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=GN}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=SX}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=VSS}
T {8 fins a LSB: sink switch, about 60 mV at full scale} 260 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 200 0 0 {name=N8 model=nmos_slvt nfin='32*weight'}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=SX}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VSS}
T {32 fins a LSB: 80 uA at constant VBN, 2.5 uA a fin} 660 180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 200 0 0 {name=N9 model=pmos_slvt nfin='8*weight'}
C {lab_pin.sym} 1020 170 0 0 {name=l33 lab=PX}
C {lab_pin.sym} 980 200 0 0 {name=l34 lab=BN}
C {lab_pin.sym} 1020 230 0 0 {name=l35 lab=PC}
C {lab_pin.sym} 1020 200 0 0 {name=l36 lab=VDDQ}
T {8 fins a LSB: static push code switch, drain side} 1060 180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 200 0 0 {name=N10 model=pmos_slvt nfin='16*weight'}
C {lab_pin.sym} 1420 170 0 0 {name=l37 lab=PC}
C {lab_pin.sym} 1380 200 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 1420 230 0 0 {name=l39 lab=VDDQ}
C {lab_pin.sym} 1420 200 0 0 {name=l40 lab=VDDQ}
T {16 fins a LSB: 80 uA at constant VBP, 5 uA a fin} 1460 180 0 0 0.15 0.15 {}
