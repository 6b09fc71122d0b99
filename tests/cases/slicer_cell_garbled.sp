.subckt pair VDD VSS A B Y
N1 Y A VSS VSS nmos_lvt nfin=two
.ends pair
