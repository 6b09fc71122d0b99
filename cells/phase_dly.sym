v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 210 {}
T {@symname} -55 220 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
T {drawn by tools/draw_symbol.py} -55 235 0 0 0.12 0.12 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=A dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=T0 dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=T1 dir=in}
B 5 -82.5 107.5 -77.5 112.5 {name=T2 dir=in}
B 5 -82.5 127.5 -77.5 132.5 {name=T3 dir=in}
B 5 -82.5 147.5 -77.5 152.5 {name=T4 dir=in}
B 5 -82.5 167.5 -77.5 172.5 {name=T5 dir=in}
B 5 -82.5 187.5 -77.5 192.5 {name=T6 dir=in}
B 5 77.5 7.5 82.5 12.5 {name=Y dir=out}
L 4 -80 10 -60 10 {}
T {VDD} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {A} -55 44 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
T {T0} -55 64 0 0 0.15 0.15 {}
L 4 -80 90 -60 90 {}
T {T1} -55 84 0 0 0.15 0.15 {}
L 4 -80 110 -60 110 {}
T {T2} -55 104 0 0 0.15 0.15 {}
L 4 -80 130 -60 130 {}
T {T3} -55 124 0 0 0.15 0.15 {}
L 4 -80 150 -60 150 {}
T {T4} -55 144 0 0 0.15 0.15 {}
L 4 -80 170 -60 170 {}
T {T5} -55 164 0 0 0.15 0.15 {}
L 4 -80 190 -60 190 {}
T {T6} -55 184 0 0 0.15 0.15 {}
L 4 80 10 60 10 {}
T {Y} 55 4 0 1 0.15 0.15 {}
