* ------------------------------------------------------------------------------
* bench_drivers.sp  bench-side buffers for sources into the IP
* ------------------------------------------------------------------------------
* Bench stimuli reach the IP through these, so that every input sees a real
* source impedance and a transistor edge. They sit on the bench supply VBENCH,
* which the energy figure leaves out.

.subckt bench_buf VBENCH VSS A Y
N1 MID A VBENCH VBENCH pmos_rvt nfin=3
N2 MID A VSS    VSS    nmos_rvt nfin=2
N3 Y   MID VBENCH VBENCH pmos_rvt nfin=6
N4 Y   MID VSS    VSS    nmos_rvt nfin=4
.ends bench_buf

.subckt bench_buf_strong VBENCH VSS A Y
N1 MID A VBENCH VBENCH pmos_rvt nfin=4
N2 MID A VSS    VSS    nmos_rvt nfin=3
N3 Y   MID VBENCH VBENCH pmos_rvt nfin=15
N4 Y   MID VSS    VSS    nmos_rvt nfin=10
.ends bench_buf_strong

* 100 uA reference into the IP through a bench PMOS mirror, so that the
* output has a real compliance and output resistance.
.subckt bench_iref VBENCH VSS OUT
Iset DIODE VSS 100u
N1 DIODE DIODE VBENCH VBENCH pmos_rvt nfin=20
N2 OUT   DIODE VBENCH VBENCH pmos_rvt nfin=20
.ends bench_iref
