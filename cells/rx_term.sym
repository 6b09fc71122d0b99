v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 170 {}
T {@symname} -55 180 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
T {drawn by tools/draw_symbol.py} -55 195 0 0 0.12 0.12 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDDQ dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=N0 dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=N1 dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=N2 dir=in}
B 5 -82.5 107.5 -77.5 112.5 {name=N3 dir=in}
B 5 -82.5 127.5 -77.5 132.5 {name=N4 dir=in}
B 5 -82.5 147.5 -77.5 152.5 {name=N5 dir=in}
B 5 77.5 7.5 82.5 12.5 {name=PAD dir=inout}
L 4 -80 10 -60 10 {}
T {VDDQ} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {N0} -55 44 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
T {N1} -55 64 0 0 0.15 0.15 {}
L 4 -80 90 -60 90 {}
T {N2} -55 84 0 0 0.15 0.15 {}
L 4 -80 110 -60 110 {}
T {N3} -55 104 0 0 0.15 0.15 {}
L 4 -80 130 -60 130 {}
T {N4} -55 124 0 0 0.15 0.15 {}
L 4 -80 150 -60 150 {}
T {N5} -55 144 0 0 0.15 0.15 {}
L 4 80 10 60 10 {}
T {PAD} 55 4 0 1 0.15 0.15 {}
