* the same two legs as a unit leg placed with its weight
.subckt leg A B OUT VSS weight=1
N1 X A VSS VSS nmos_lvt nfin='2*weight'
N2 OUT B X VSS nmos_lvt nfin='8*weight'
* wire loads
Cwire_0 X VSS {0.15f*cscale}
Cwire_1 A VSS {0.15f*cscale}
Cwire_2 OUT VSS {0.15f*cscale}
Cwire_3 B VSS {0.15f*cscale}
.ends leg

.subckt stage A B OUT VDD VSS
xleg0 A B OUT VSS leg weight=1
xleg1 A B OUT VSS leg weight=2
R1 OUT VDD '3600/2*rscale' m=1
C1 OUT VSS '10f*cscale' m=2
.ends stage
