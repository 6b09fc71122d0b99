v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 310 {}
T {@symname} -55 320 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
T {drawn by tools/draw_symbol.py} -55 335 0 0 0.12 0.12 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDDQ dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=EN dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=U0 dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=U1 dir=in}
B 5 -82.5 107.5 -77.5 112.5 {name=U2 dir=in}
B 5 -82.5 127.5 -77.5 132.5 {name=U3 dir=in}
B 5 -82.5 147.5 -77.5 152.5 {name=U4 dir=in}
B 5 -82.5 167.5 -77.5 172.5 {name=U5 dir=in}
B 5 -82.5 187.5 -77.5 192.5 {name=D0 dir=in}
B 5 -82.5 207.5 -77.5 212.5 {name=D1 dir=in}
B 5 -82.5 227.5 -77.5 232.5 {name=D2 dir=in}
B 5 -82.5 247.5 -77.5 252.5 {name=D3 dir=in}
B 5 -82.5 267.5 -77.5 272.5 {name=D4 dir=in}
B 5 -82.5 287.5 -77.5 292.5 {name=D5 dir=in}
B 5 77.5 7.5 82.5 12.5 {name=ZQ dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=ZQPD dir=inout}
L 4 -80 10 -60 10 {}
T {VDDQ} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {EN} -55 44 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
T {U0} -55 64 0 0 0.15 0.15 {}
L 4 -80 90 -60 90 {}
T {U1} -55 84 0 0 0.15 0.15 {}
L 4 -80 110 -60 110 {}
T {U2} -55 104 0 0 0.15 0.15 {}
L 4 -80 130 -60 130 {}
T {U3} -55 124 0 0 0.15 0.15 {}
L 4 -80 150 -60 150 {}
T {U4} -55 144 0 0 0.15 0.15 {}
L 4 -80 170 -60 170 {}
T {U5} -55 164 0 0 0.15 0.15 {}
L 4 -80 190 -60 190 {}
T {D0} -55 184 0 0 0.15 0.15 {}
L 4 -80 210 -60 210 {}
T {D1} -55 204 0 0 0.15 0.15 {}
L 4 -80 230 -60 230 {}
T {D2} -55 224 0 0 0.15 0.15 {}
L 4 -80 250 -60 250 {}
T {D3} -55 244 0 0 0.15 0.15 {}
L 4 -80 270 -60 270 {}
T {D4} -55 264 0 0 0.15 0.15 {}
L 4 -80 290 -60 290 {}
T {D5} -55 284 0 0 0.15 0.15 {}
L 4 80 10 60 10 {}
T {ZQ} 55 4 0 1 0.15 0.15 {}
L 4 80 30 60 30 {}
T {ZQPD} 55 24 0 1 0.15 0.15 {}
