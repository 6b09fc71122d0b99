v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname weight=@weight"
template="name=x1 weight=1"
}
V {}
S {}
E {}
T {zq_leg: one leg of the ZQ replica, weight 1 is a quarter unit slice} -200 -300 0 0 0.3 0.3 {}
T {Switches and resistors scale with the weight, so weight 4 copies one sst_slice unit and a count N gives four times the driver's impedance. The count gates are static and keep 1 fin.} -200 -270 0 0 0.2 0.2 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=VDDQ}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=U}
C {ipin.sym} -200 -160 0 0 {name=p5 lab=D}
C {iopin.sym} -200 -140 0 0 {name=p6 lab=ZQ}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=ZQPD}
T {pull-up count gate, shared by both pull-up copies} 100 10 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 100 0 0 {name=N1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=GPU}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=U}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=VDDQ}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDDQ}
T {1 fin: static count gate, ZQ is read at DC} 140 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 460 100 0 0 {name=N2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=GPU}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=VDDQ}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=VDDQ}
T {1 fin: static NAND2} 500 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 820 100 0 0 {name=N3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 840 70 0 0 {name=l9 lab=GPU}
C {lab_pin.sym} 800 100 0 0 {name=l10 lab=U}
C {lab_pin.sym} 840 130 0 0 {name=l11 lab=NPU}
C {lab_pin.sym} 840 100 0 0 {name=l12 lab=VSS}
T {1 fin: static NAND2} 860 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1180 100 0 0 {name=N4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1200 70 0 0 {name=l13 lab=NPU}
C {lab_pin.sym} 1160 100 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 1200 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1200 100 0 0 {name=l16 lab=VSS}
T {1 fin: static NAND2} 1220 80 0 0 0.15 0.15 {}
T {pull-up copies, one against RZQ at ZQ and one against the pull-down legs at ZQPD} 100 210 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 300 0 0 {name=N5 model=pmos_rvt nfin='4*weight'}
C {lab_pin.sym} 120 270 0 0 {name=l17 lab=PUZ}
C {lab_pin.sym} 80 300 0 0 {name=l18 lab=GPU}
C {lab_pin.sym} 120 330 0 0 {name=l19 lab=VDDQ}
C {lab_pin.sym} 120 300 0 0 {name=l20 lab=VDDQ}
T {4 fins a weight: a quarter of the unit slice's 16-fin pull-up switch} 140 280 0 0 0.15 0.15 {}
C {res.sym} 460 300 0 0 {name=R1 value='7200/weight*rscale' m=1}
C {lab_pin.sym} 460 270 0 0 {name=l21 lab=PUZ}
C {lab_pin.sym} 460 330 0 0 {name=l22 lab=ZQ}
T {7200 ohm over the weight: the unit slice's 1800 ohm at a quarter} 500 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 820 300 0 0 {name=N6 model=pmos_rvt nfin='4*weight'}
C {lab_pin.sym} 840 270 0 0 {name=l23 lab=PUD}
C {lab_pin.sym} 800 300 0 0 {name=l24 lab=GPU}
C {lab_pin.sym} 840 330 0 0 {name=l25 lab=VDDQ}
C {lab_pin.sym} 840 300 0 0 {name=l26 lab=VDDQ}
T {4 fins a weight: second copy of the pull-up switch} 860 280 0 0 0.15 0.15 {}
C {res.sym} 1180 300 0 0 {name=R2 value='7200/weight*rscale' m=1}
C {lab_pin.sym} 1180 270 0 0 {name=l27 lab=PUD}
C {lab_pin.sym} 1180 330 0 0 {name=l28 lab=ZQPD}
T {7200 ohm over the weight: same resistor} 1220 280 0 0 0.15 0.15 {}
T {pull-down count gate, driver and leg} 100 410 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 500 0 0 {name=N7 model=pmos_rvt nfin=1}
C {lab_pin.sym} 120 470 0 0 {name=l29 lab=NPD}
C {lab_pin.sym} 80 500 0 0 {name=l30 lab=D}
C {lab_pin.sym} 120 530 0 0 {name=l31 lab=VDDQ}
C {lab_pin.sym} 120 500 0 0 {name=l32 lab=VDDQ}
T {1 fin: static count gate} 140 480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 460 500 0 0 {name=N8 model=pmos_rvt nfin=1}
C {lab_pin.sym} 480 470 0 0 {name=l33 lab=NPD}
C {lab_pin.sym} 440 500 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 480 530 0 0 {name=l35 lab=VDDQ}
C {lab_pin.sym} 480 500 0 0 {name=l36 lab=VDDQ}
T {1 fin: static NAND2} 500 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 820 500 0 0 {name=N9 model=nmos_rvt nfin=1}
C {lab_pin.sym} 840 470 0 0 {name=l37 lab=NPD}
C {lab_pin.sym} 800 500 0 0 {name=l38 lab=D}
C {lab_pin.sym} 840 530 0 0 {name=l39 lab=MPD}
C {lab_pin.sym} 840 500 0 0 {name=l40 lab=VSS}
T {1 fin: static NAND2} 860 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1180 500 0 0 {name=N10 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1200 470 0 0 {name=l41 lab=MPD}
C {lab_pin.sym} 1160 500 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 1200 530 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1200 500 0 0 {name=l44 lab=VSS}
T {1 fin: static NAND2} 1220 480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1540 500 0 0 {name=N11 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1560 470 0 0 {name=l45 lab=GPD}
C {lab_pin.sym} 1520 500 0 0 {name=l46 lab=NPD}
C {lab_pin.sym} 1560 530 0 0 {name=l47 lab=VDDQ}
C {lab_pin.sym} 1560 500 0 0 {name=l48 lab=VDDQ}
T {1 fin: static gate driver} 1580 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 500 0 0 {name=N12 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1920 470 0 0 {name=l49 lab=GPD}
C {lab_pin.sym} 1880 500 0 0 {name=l50 lab=NPD}
C {lab_pin.sym} 1920 530 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1920 500 0 0 {name=l52 lab=VSS}
T {1 fin: static gate driver} 1940 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 700 0 0 {name=N13 model=nmos_rvt nfin='3*weight'}
C {lab_pin.sym} 120 670 0 0 {name=l53 lab=PDX}
C {lab_pin.sym} 80 700 0 0 {name=l54 lab=GPD}
C {lab_pin.sym} 120 730 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 120 700 0 0 {name=l56 lab=VSS}
T {3 fins a weight: a quarter of the unit slice's 12-fin pull-down switch} 140 680 0 0 0.15 0.15 {}
C {res.sym} 460 700 0 0 {name=R3 value='7200/weight*rscale' m=1}
C {lab_pin.sym} 460 670 0 0 {name=l57 lab=ZQPD}
C {lab_pin.sym} 460 730 0 0 {name=l58 lab=PDX}
T {7200 ohm over the weight: same resistor} 500 680 0 0 0.15 0.15 {}
