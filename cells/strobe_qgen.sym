v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 90 {}
T {@symname} -55 100 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
T {drawn by tools/draw_symbol.py} -55 115 0 0 0.12 0.12 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=INP dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=INN dir=in}
B 5 77.5 7.5 82.5 12.5 {name=P0 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=P1 dir=out}
B 5 77.5 47.5 82.5 52.5 {name=P2 dir=out}
B 5 77.5 67.5 82.5 72.5 {name=P3 dir=out}
L 4 -80 10 -60 10 {}
T {VDD} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {INP} -55 44 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
T {INN} -55 64 0 0 0.15 0.15 {}
L 4 80 10 60 10 {}
T {P0} 55 4 0 1 0.15 0.15 {}
L 4 80 30 60 30 {}
T {P1} 55 24 0 1 0.15 0.15 {}
L 4 80 50 60 50 {}
T {P2} 55 44 0 1 0.15 0.15 {}
L 4 80 70 60 70 {}
T {P3} 55 64 0 1 0.15 0.15 {}
