v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 190 {}
T {@symname} -55 200 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
T {drawn by tools/draw_symbol.py} -55 215 0 0 0.12 0.12 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=VDDQ dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
B 5 -82.5 67.5 -77.5 72.5 {name=M dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=L dir=in}
B 5 -82.5 107.5 -77.5 112.5 {name=EN dir=in}
B 5 -82.5 127.5 -77.5 132.5 {name=B0_6 dir=in}
B 5 -82.5 147.5 -77.5 152.5 {name=B1_6 dir=in}
B 5 -82.5 167.5 -77.5 172.5 {name=B2_6 dir=in}
B 5 77.5 7.5 82.5 12.5 {name=SELB0 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=SELB1 dir=out}
B 5 77.5 47.5 82.5 52.5 {name=SELB2 dir=out}
B 5 77.5 67.5 82.5 72.5 {name=PX0 dir=inout}
B 5 77.5 87.5 82.5 92.5 {name=PX1 dir=inout}
B 5 77.5 107.5 82.5 112.5 {name=PX2 dir=inout}
B 5 77.5 127.5 82.5 132.5 {name=PAD dir=inout}
L 4 -80 10 -60 10 {}
T {VDD} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {VDDQ} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {VSS} -55 44 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
T {M} -55 64 0 0 0.15 0.15 {}
L 4 -80 90 -60 90 {}
T {L} -55 84 0 0 0.15 0.15 {}
L 4 -80 110 -60 110 {}
T {EN} -55 104 0 0 0.15 0.15 {}
L 4 -80 130 -60 130 {}
T {B0_6} -55 124 0 0 0.15 0.15 {}
L 4 -80 150 -60 150 {}
T {B1_6} -55 144 0 0 0.15 0.15 {}
L 4 -80 170 -60 170 {}
T {B2_6} -55 164 0 0 0.15 0.15 {}
L 4 80 10 60 10 {}
T {SELB0} 55 4 0 1 0.15 0.15 {}
L 4 80 30 60 30 {}
T {SELB1} 55 24 0 1 0.15 0.15 {}
L 4 80 50 60 50 {}
T {SELB2} 55 44 0 1 0.15 0.15 {}
L 4 80 70 60 70 {}
T {PX0} 55 64 0 1 0.15 0.15 {}
L 4 80 90 60 90 {}
T {PX1} 55 84 0 1 0.15 0.15 {}
L 4 80 110 60 110 {}
T {PX2} 55 104 0 1 0.15 0.15 {}
L 4 80 130 60 130 {}
T {PAD} 55 124 0 1 0.15 0.15 {}
