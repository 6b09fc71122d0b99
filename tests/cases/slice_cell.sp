* slice-like cell for the weighted unit copy
.subckt sst_slice VDDQ VSS D ENPU ENPD PAD
N1 PUX D VDDQ VDDQ pmos_rvt nfin=16
R1 PUX PAD '1800*rscale' m=1
N2 PDX ENPD VSS VSS nmos_rvt
+ nfin=12
R2 PAD PDX 900 m=2
* wire loads
Cwire_0 PUX VSS {0.15f*cscale}
Cwire_1 ENPU VSS {0.15f*cscale}
.ends sst_slice
