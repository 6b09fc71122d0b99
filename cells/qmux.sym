v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 230 {}
T {@symname} -55 240 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
T {drawn by tools/draw_symbol.py} -55 255 0 0 0.12 0.12 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=Q0 dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=Q1 dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=Q2 dir=in}
B 5 -82.5 107.5 -77.5 112.5 {name=Q3 dir=in}
B 5 -82.5 127.5 -77.5 132.5 {name=TAPEN dir=in}
B 5 -82.5 147.5 -77.5 152.5 {name=D0 dir=in}
B 5 -82.5 167.5 -77.5 172.5 {name=D1 dir=in}
B 5 -82.5 187.5 -77.5 192.5 {name=D2 dir=in}
B 5 -82.5 207.5 -77.5 212.5 {name=D3 dir=in}
B 5 77.5 7.5 82.5 12.5 {name=MAIN dir=out}
B 5 77.5 27.5 82.5 32.5 {name=POST dir=out}
L 4 -80 10 -60 10 {}
T {VDD} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {Q0} -55 44 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
T {Q1} -55 64 0 0 0.15 0.15 {}
L 4 -80 90 -60 90 {}
T {Q2} -55 84 0 0 0.15 0.15 {}
L 4 -80 110 -60 110 {}
T {Q3} -55 104 0 0 0.15 0.15 {}
L 4 -80 130 -60 130 {}
T {TAPEN} -55 124 0 0 0.15 0.15 {}
L 4 -80 150 -60 150 {}
T {D0} -55 144 0 0 0.15 0.15 {}
L 4 -80 170 -60 170 {}
T {D1} -55 164 0 0 0.15 0.15 {}
L 4 -80 190 -60 190 {}
T {D2} -55 184 0 0 0.15 0.15 {}
L 4 -80 210 -60 210 {}
T {D3} -55 204 0 0 0.15 0.15 {}
L 4 80 10 60 10 {}
T {MAIN} 55 4 0 1 0.15 0.15 {}
L 4 80 30 60 30 {}
T {POST} 55 24 0 1 0.15 0.15 {}
