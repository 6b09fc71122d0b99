* ------------------------------------------------------------------------------
* wireload_level.sp  a level with two wire loads, for the doubling tests
* ------------------------------------------------------------------------------
* The bits load their own inner nets, and the level loads A and B.

.subckt pair VDD VSS A B Y
xbit0 VDD VSS A Y unit weight=1
xbit1 VDD VSS B Y unit weight=2
Cwire_a A VSS {0.15f*cscale}
Cwire_b B VSS {0.15f*cscale}
.ends pair
