v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_term: binary POD termination legs to VDDQ} -200 -300 0 0 0.3 0.3 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=VDDQ}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=N0}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=N1}
C {ipin.sym} -200 -160 0 0 {name=p5 lab=N2}
C {ipin.sym} -200 -140 0 0 {name=p6 lab=N3}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=N4}
C {ipin.sym} -200 -100 0 0 {name=p8 lab=N5}
C {iopin.sym} -200 -80 0 0 {name=p9 lab=PAD}
C {asap7/pfet.sym} 100 100 0 0 {name=N1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=GATE0}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=N0}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=VDDQ}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDDQ}
T {1 fin: static gate driver, holds GATE0 against pad coupling} 140 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 100 0 0 {name=N2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=GATE0}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=N0}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=VSS}
T {1 fin: static gate driver, holds GATE0 against pad coupling} 500 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 820 100 0 0 {name=N3 model=pmos_rvt nfin=16}
C {lab_pin.sym} 840 70 0 0 {name=l9 lab=LEG0}
C {lab_pin.sym} 800 100 0 0 {name=l10 lab=GATE0}
C {lab_pin.sym} 840 130 0 0 {name=l11 lab=VDDQ}
C {lab_pin.sym} 840 100 0 0 {name=l12 lab=VDDQ}
T {16 fins: 1 unit slice pull-up switch} 860 80 0 0 0.15 0.15 {}
C {res.sym} 1180 100 0 0 {name=R1 value='1800*rscale' m=1}
C {lab_pin.sym} 1180 70 0 0 {name=l13 lab=LEG0}
C {lab_pin.sym} 1180 130 0 0 {name=l14 lab=PAD}
T {1800/1 ohm: 1 unit slice resistor} 1220 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1540 100 0 0 {name=N4 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1560 70 0 0 {name=l15 lab=GATE1}
C {lab_pin.sym} 1520 100 0 0 {name=l16 lab=N1}
C {lab_pin.sym} 1560 130 0 0 {name=l17 lab=VDDQ}
C {lab_pin.sym} 1560 100 0 0 {name=l18 lab=VDDQ}
T {1 fin: static gate driver, holds GATE1 against pad coupling} 1580 80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 100 0 0 {name=N5 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1920 70 0 0 {name=l19 lab=GATE1}
C {lab_pin.sym} 1880 100 0 0 {name=l20 lab=N1}
C {lab_pin.sym} 1920 130 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1920 100 0 0 {name=l22 lab=VSS}
T {1 fin: static gate driver, holds GATE1 against pad coupling} 1940 80 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 300 0 0 {name=N6 model=pmos_rvt nfin=32}
C {lab_pin.sym} 120 270 0 0 {name=l23 lab=LEG1}
C {lab_pin.sym} 80 300 0 0 {name=l24 lab=GATE1}
C {lab_pin.sym} 120 330 0 0 {name=l25 lab=VDDQ}
C {lab_pin.sym} 120 300 0 0 {name=l26 lab=VDDQ}
T {32 fins: 2 unit slice pull-up switches} 140 280 0 0 0.15 0.15 {}
C {res.sym} 460 300 0 0 {name=R2 value='900*rscale' m=1}
C {lab_pin.sym} 460 270 0 0 {name=l27 lab=LEG1}
C {lab_pin.sym} 460 330 0 0 {name=l28 lab=PAD}
T {1800/2 ohm: 2 unit slice resistors} 500 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 820 300 0 0 {name=N7 model=pmos_rvt nfin=2}
C {lab_pin.sym} 840 270 0 0 {name=l29 lab=GATE2}
C {lab_pin.sym} 800 300 0 0 {name=l30 lab=N2}
C {lab_pin.sym} 840 330 0 0 {name=l31 lab=VDDQ}
C {lab_pin.sym} 840 300 0 0 {name=l32 lab=VDDQ}
T {2 fins: static gate driver, holds GATE2 against pad coupling} 860 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1180 300 0 0 {name=N8 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1200 270 0 0 {name=l33 lab=GATE2}
C {lab_pin.sym} 1160 300 0 0 {name=l34 lab=N2}
C {lab_pin.sym} 1200 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1200 300 0 0 {name=l36 lab=VSS}
T {2 fins: static gate driver, holds GATE2 against pad coupling} 1220 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1540 300 0 0 {name=N9 model=pmos_rvt nfin=64}
C {lab_pin.sym} 1560 270 0 0 {name=l37 lab=LEG2}
C {lab_pin.sym} 1520 300 0 0 {name=l38 lab=GATE2}
C {lab_pin.sym} 1560 330 0 0 {name=l39 lab=VDDQ}
C {lab_pin.sym} 1560 300 0 0 {name=l40 lab=VDDQ}
T {64 fins: 4 unit slice pull-up switches} 1580 280 0 0 0.15 0.15 {}
C {res.sym} 1900 300 0 0 {name=R3 value='450*rscale' m=1}
C {lab_pin.sym} 1900 270 0 0 {name=l41 lab=LEG2}
C {lab_pin.sym} 1900 330 0 0 {name=l42 lab=PAD}
T {1800/4 ohm: 4 unit slice resistors} 1940 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 500 0 0 {name=N10 model=pmos_rvt nfin=4}
C {lab_pin.sym} 120 470 0 0 {name=l43 lab=GATE3}
C {lab_pin.sym} 80 500 0 0 {name=l44 lab=N3}
C {lab_pin.sym} 120 530 0 0 {name=l45 lab=VDDQ}
C {lab_pin.sym} 120 500 0 0 {name=l46 lab=VDDQ}
T {4 fins: static gate driver, holds GATE3 against pad coupling} 140 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 500 0 0 {name=N11 model=nmos_rvt nfin=4}
C {lab_pin.sym} 480 470 0 0 {name=l47 lab=GATE3}
C {lab_pin.sym} 440 500 0 0 {name=l48 lab=N3}
C {lab_pin.sym} 480 530 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 480 500 0 0 {name=l50 lab=VSS}
T {4 fins: static gate driver, holds GATE3 against pad coupling} 500 480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 820 500 0 0 {name=N12 model=pmos_rvt nfin=128}
C {lab_pin.sym} 840 470 0 0 {name=l51 lab=LEG3}
C {lab_pin.sym} 800 500 0 0 {name=l52 lab=GATE3}
C {lab_pin.sym} 840 530 0 0 {name=l53 lab=VDDQ}
C {lab_pin.sym} 840 500 0 0 {name=l54 lab=VDDQ}
T {128 fins: 8 unit slice pull-up switches} 860 480 0 0 0.15 0.15 {}
C {res.sym} 1180 500 0 0 {name=R4 value='225*rscale' m=1}
C {lab_pin.sym} 1180 470 0 0 {name=l55 lab=LEG3}
C {lab_pin.sym} 1180 530 0 0 {name=l56 lab=PAD}
T {1800/8 ohm: 8 unit slice resistors} 1220 480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1540 500 0 0 {name=N13 model=pmos_rvt nfin=8}
C {lab_pin.sym} 1560 470 0 0 {name=l57 lab=GATE4}
C {lab_pin.sym} 1520 500 0 0 {name=l58 lab=N4}
C {lab_pin.sym} 1560 530 0 0 {name=l59 lab=VDDQ}
C {lab_pin.sym} 1560 500 0 0 {name=l60 lab=VDDQ}
T {8 fins: static gate driver, holds GATE4 against pad coupling} 1580 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 500 0 0 {name=N14 model=nmos_rvt nfin=8}
C {lab_pin.sym} 1920 470 0 0 {name=l61 lab=GATE4}
C {lab_pin.sym} 1880 500 0 0 {name=l62 lab=N4}
C {lab_pin.sym} 1920 530 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1920 500 0 0 {name=l64 lab=VSS}
T {8 fins: static gate driver, holds GATE4 against pad coupling} 1940 480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 700 0 0 {name=N15 model=pmos_rvt nfin=256}
C {lab_pin.sym} 120 670 0 0 {name=l65 lab=LEG4}
C {lab_pin.sym} 80 700 0 0 {name=l66 lab=GATE4}
C {lab_pin.sym} 120 730 0 0 {name=l67 lab=VDDQ}
C {lab_pin.sym} 120 700 0 0 {name=l68 lab=VDDQ}
T {256 fins: 16 unit slice pull-up switches} 140 680 0 0 0.15 0.15 {}
C {res.sym} 460 700 0 0 {name=R5 value='112.5*rscale' m=1}
C {lab_pin.sym} 460 670 0 0 {name=l69 lab=LEG4}
C {lab_pin.sym} 460 730 0 0 {name=l70 lab=PAD}
T {1800/16 ohm: 16 unit slice resistors} 500 680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 820 700 0 0 {name=N16 model=pmos_rvt nfin=16}
C {lab_pin.sym} 840 670 0 0 {name=l71 lab=GATE5}
C {lab_pin.sym} 800 700 0 0 {name=l72 lab=N5}
C {lab_pin.sym} 840 730 0 0 {name=l73 lab=VDDQ}
C {lab_pin.sym} 840 700 0 0 {name=l74 lab=VDDQ}
T {16 fins: static gate driver, holds GATE5 against pad coupling} 860 680 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1180 700 0 0 {name=N17 model=nmos_rvt nfin=16}
C {lab_pin.sym} 1200 670 0 0 {name=l75 lab=GATE5}
C {lab_pin.sym} 1160 700 0 0 {name=l76 lab=N5}
C {lab_pin.sym} 1200 730 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1200 700 0 0 {name=l78 lab=VSS}
T {16 fins: static gate driver, holds GATE5 against pad coupling} 1220 680 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1540 700 0 0 {name=N18 model=pmos_rvt nfin=512}
C {lab_pin.sym} 1560 670 0 0 {name=l79 lab=LEG5}
C {lab_pin.sym} 1520 700 0 0 {name=l80 lab=GATE5}
C {lab_pin.sym} 1560 730 0 0 {name=l81 lab=VDDQ}
C {lab_pin.sym} 1560 700 0 0 {name=l82 lab=VDDQ}
T {512 fins: 32 unit slice pull-up switches} 1580 680 0 0 0.15 0.15 {}
C {res.sym} 1900 700 0 0 {name=R6 value='56.25*rscale' m=1}
C {lab_pin.sym} 1900 670 0 0 {name=l83 lab=LEG5}
C {lab_pin.sym} 1900 730 0 0 {name=l84 lab=PAD}
T {1800/32 ohm: 32 unit slice resistors} 1940 680 0 0 0.15 0.15 {}
