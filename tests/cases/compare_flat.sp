* two binary legs drawn flat, for tests of tools/netlist_compare.py
.subckt stage A B OUT VDD VSS
N1 X0 A VSS VSS nmos_lvt nfin=2
N2 OUT B X0 VSS nmos_lvt nfin=8
N3 X1 A VSS VSS nmos_lvt nfin=4
N4 OUT B X1 VSS nmos_lvt nfin=16
R1 OUT VDD '1800*rscale' m=1
C1 OUT VSS '20f*cscale' m=1
* wire loads
Cwire_0 X0 VSS {0.15f*cscale}
Cwire_1 A VSS {0.15f*cscale}
Cwire_2 OUT VSS {0.15f*cscale}
Cwire_3 B VSS {0.15f*cscale}
Cwire_4 X1 VSS {0.15f*cscale}
.ends stage
