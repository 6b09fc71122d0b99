* slice-like cell holding a subcircuit call, which cannot be weighted
.subckt sst_slice VDDQ VSS D ENPU ENPD PAD
N1 PUX D VDDQ VDDQ pmos_rvt nfin=16
xinv VDDQ VSS ENPU ENPUB inv
R1 PUX PAD 1800
.ends sst_slice
