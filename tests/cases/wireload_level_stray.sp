* ------------------------------------------------------------------------------
* wireload_level_stray.sp  a level whose load is not a wire load
* ------------------------------------------------------------------------------

.subckt pair VDD VSS A Y
xbit0 VDD VSS A Y unit weight=1
Cwire_a A VSS {0.15f*cscale}
Cload   Y VSS {0.15f*cscale}
.ends pair
