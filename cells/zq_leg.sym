v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname weight=@weight"
template="name=x1 weight=1"
}
V {}
S {}
E {}
B 4 -60 -10 60 110 {}
T {@symname} -55 120 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
T {drawn by tools/draw_symbol.py} -55 135 0 0 0.12 0.12 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDDQ dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=EN dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=U dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=D dir=in}
B 5 77.5 7.5 82.5 12.5 {name=ZQ dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=ZQPD dir=inout}
L 4 -80 10 -60 10 {}
T {VDDQ} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {EN} -55 44 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
T {U} -55 64 0 0 0.15 0.15 {}
L 4 -80 90 -60 90 {}
T {D} -55 84 0 0 0.15 0.15 {}
L 4 80 10 60 10 {}
T {ZQ} 55 4 0 1 0.15 0.15 {}
L 4 80 30 60 30 {}
T {ZQPD} 55 24 0 1 0.15 0.15 {}
