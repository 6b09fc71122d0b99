* two-device cell for the mismatch copy
.subckt pair VDD VSS A B Y
N1 Y A VSS VSS nmos_lvt nfin=4
N2 Y B VDD VDD pmos_lvt
+ nfin=1
R1 Y VSS 1k
.ends pair
