* the noise stand-ins with the input pair split onto two sources, which must fail
.subckt strobe_qgen VDD VSS INP INN P0 P1 P2 P3
C1 INP AC0 5f
R1 STA0 AC0 400k
N1 STA0 AC0 VDD VDD pmos_lvt nfin=2
N2 STA0 AC0 VSS VSS nmos_lvt nfin=2
N3 P0 STA0 VDD VDD pmos_lvt nfin=6
N4 P0 STA0 VSS VSS nmos_lvt nfin=4
C2 INN AC1 5f
N5 STA1 AC1 VDD VDD pmos_lvt nfin=2
N6 STA1 AC1 VSS VSS nmos_lvt nfin=2
N7 P1 STA1 VDD VDD pmos_lvt nfin=6
N8 P1 STA1 VSS VSS nmos_lvt nfin=4
C3 INP AC2 5f
N9 STA2 AC2 VDD VDD pmos_lvt nfin=2
N10 STA2 AC2 VSS VSS nmos_lvt nfin=2
N11 P2 STA2 VDD VDD pmos_lvt nfin=6
N12 P2 STA2 VSS VSS nmos_lvt nfin=4
C4 INN AC3 5f
N13 STA3 AC3 VDD VDD pmos_lvt nfin=2
N14 STA3 AC3 VSS VSS nmos_lvt nfin=2
N15 P3 STA3 VDD VDD pmos_lvt nfin=6
N16 P3 STA3 VSS VSS nmos_lvt nfin=4
.ends strobe_qgen

.subckt phase_dly VDD VSS A T0 T1 T2 T3 T4 T5 T6 Y
N1 IN A VDD VDD pmos_lvt nfin=3
N2 IN A VSS VSS nmos_lvt nfin=2
N3 D0 IN VDD VDD pmos_lvt nfin=5
N4 D0 IN VSS VSS nmos_lvt nfin=4
N5 ST0 D0 T6 VDD pmos_slvt nfin=80
N6 Y D0 VDD VDD pmos_lvt nfin=15
N7 Y D0 VSS VSS nmos_lvt nfin=12
.ends phase_dly

.subckt strongarm VDD VSS CK INP INN OUTP OUTN
N1 TAIL CK VSS VSS nmos_lvt nfin=12
N2 DIFFP INP OTHER VSS nmos_lvt nfin=10
N3 DIFFN INN TAIL VSS nmos_lvt nfin=10
N4 LATCHP LATCHN DIFFP VSS nmos_lvt nfin=8
N5 LATCHN LATCHP DIFFN VSS nmos_lvt nfin=8
N6 LATCHP LATCHN VDD VDD pmos_lvt nfin=6
N7 LATCHN LATCHP VDD VDD pmos_lvt nfin=6
N8 OUTP LATCHP VDD VDD pmos_rvt nfin=2
N9 OUTN LATCHN VDD VDD pmos_rvt nfin=2
.ends strongarm
