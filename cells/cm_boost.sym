v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 590 {}
T {@symname} -55 600 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
T {drawn by tools/draw_symbol.py} -55 615 0 0 0.12 0.12 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=VDDQ dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
B 5 -82.5 67.5 -77.5 72.5 {name=M dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=L dir=in}
B 5 -82.5 107.5 -77.5 112.5 {name=EN dir=in}
B 5 -82.5 127.5 -77.5 132.5 {name=VBN dir=in}
B 5 -82.5 147.5 -77.5 152.5 {name=VBP dir=in}
B 5 -82.5 167.5 -77.5 172.5 {name=B0_0 dir=in}
B 5 -82.5 187.5 -77.5 192.5 {name=B0_1 dir=in}
B 5 -82.5 207.5 -77.5 212.5 {name=B0_2 dir=in}
B 5 -82.5 227.5 -77.5 232.5 {name=B0_3 dir=in}
B 5 -82.5 247.5 -77.5 252.5 {name=B0_4 dir=in}
B 5 -82.5 267.5 -77.5 272.5 {name=B0_5 dir=in}
B 5 -82.5 287.5 -77.5 292.5 {name=B0_6 dir=in}
B 5 -82.5 307.5 -77.5 312.5 {name=B1_0 dir=in}
B 5 -82.5 327.5 -77.5 332.5 {name=B1_1 dir=in}
B 5 -82.5 347.5 -77.5 352.5 {name=B1_2 dir=in}
B 5 -82.5 367.5 -77.5 372.5 {name=B1_3 dir=in}
B 5 -82.5 387.5 -77.5 392.5 {name=B1_4 dir=in}
B 5 -82.5 407.5 -77.5 412.5 {name=B1_5 dir=in}
B 5 -82.5 427.5 -77.5 432.5 {name=B1_6 dir=in}
B 5 -82.5 447.5 -77.5 452.5 {name=B2_0 dir=in}
B 5 -82.5 467.5 -77.5 472.5 {name=B2_1 dir=in}
B 5 -82.5 487.5 -77.5 492.5 {name=B2_2 dir=in}
B 5 -82.5 507.5 -77.5 512.5 {name=B2_3 dir=in}
B 5 -82.5 527.5 -77.5 532.5 {name=B2_4 dir=in}
B 5 -82.5 547.5 -77.5 552.5 {name=B2_5 dir=in}
B 5 -82.5 567.5 -77.5 572.5 {name=B2_6 dir=in}
B 5 77.5 7.5 82.5 12.5 {name=PAD dir=inout}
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
T {VBN} -55 124 0 0 0.15 0.15 {}
L 4 -80 150 -60 150 {}
T {VBP} -55 144 0 0 0.15 0.15 {}
L 4 -80 170 -60 170 {}
T {B0_0} -55 164 0 0 0.15 0.15 {}
L 4 -80 190 -60 190 {}
T {B0_1} -55 184 0 0 0.15 0.15 {}
L 4 -80 210 -60 210 {}
T {B0_2} -55 204 0 0 0.15 0.15 {}
L 4 -80 230 -60 230 {}
T {B0_3} -55 224 0 0 0.15 0.15 {}
L 4 -80 250 -60 250 {}
T {B0_4} -55 244 0 0 0.15 0.15 {}
L 4 -80 270 -60 270 {}
T {B0_5} -55 264 0 0 0.15 0.15 {}
L 4 -80 290 -60 290 {}
T {B0_6} -55 284 0 0 0.15 0.15 {}
L 4 -80 310 -60 310 {}
T {B1_0} -55 304 0 0 0.15 0.15 {}
L 4 -80 330 -60 330 {}
T {B1_1} -55 324 0 0 0.15 0.15 {}
L 4 -80 350 -60 350 {}
T {B1_2} -55 344 0 0 0.15 0.15 {}
L 4 -80 370 -60 370 {}
T {B1_3} -55 364 0 0 0.15 0.15 {}
L 4 -80 390 -60 390 {}
T {B1_4} -55 384 0 0 0.15 0.15 {}
L 4 -80 410 -60 410 {}
T {B1_5} -55 404 0 0 0.15 0.15 {}
L 4 -80 430 -60 430 {}
T {B1_6} -55 424 0 0 0.15 0.15 {}
L 4 -80 450 -60 450 {}
T {B2_0} -55 444 0 0 0.15 0.15 {}
L 4 -80 470 -60 470 {}
T {B2_1} -55 464 0 0 0.15 0.15 {}
L 4 -80 490 -60 490 {}
T {B2_2} -55 484 0 0 0.15 0.15 {}
L 4 -80 510 -60 510 {}
T {B2_3} -55 504 0 0 0.15 0.15 {}
L 4 -80 530 -60 530 {}
T {B2_4} -55 524 0 0 0.15 0.15 {}
L 4 -80 550 -60 550 {}
T {B2_5} -55 544 0 0 0.15 0.15 {}
L 4 -80 570 -60 570 {}
T {B2_6} -55 564 0 0 0.15 0.15 {}
L 4 80 10 60 10 {}
T {PAD} 55 4 0 1 0.15 0.15 {}
