phase_dly bench: delay, step and clock edge over all 128 codes at 4 GHz
* ------------------------------------------------------------------------------
* phase_dly.sp  delay against code of one phase_dly under three slicers
* ------------------------------------------------------------------------------

.include spice/bench_drivers.sp

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
VDD     VDD     0   {vdd}
VBENCH  VBENCH  0   {vdd}
VCLK    CLK     0   pulse(0 {vdd} 0 20p 20p 105p 250p)
XDRIVE  VBENCH  0   CLK  A  bench_buf

* ------------------------------------------------------------------------------
* Device under test and its lane load
* ------------------------------------------------------------------------------
* In the lane each phase_dly output is one net to three slicer clock pins and
* nothing else, so the same three slicers load it here.
XDUT    VDD 0 A T0 T1 T2 T3 T4 T5 T6 Y phase_dly

VINP    SLP     0   {vdd-0.15}
VINN    SLN     0   {vdd-0.16}
XSL0    VDD 0 Y SLP SLN SO0 SN0 strongarm
XSL1    VDD 0 Y SLP SLN SO1 SN1 strongarm
XSL2    VDD 0 Y SLP SLN SO2 SN2 strongarm

* ------------------------------------------------------------------------------
* Code ramp
* ------------------------------------------------------------------------------
* Code c is held from 230 ps + c x 500 ps for two clock periods. Its first
* rising clock edge is launched 40 ps after the change and leaves Y before
* the next change, so every timed edge sees one settled code. All bits move
* on the same 10 ps edge, as a register output would.
VT0     T0      0   pulse(0 {vdd} 720p   10p 10p 490p   1000p)
VT1     T1      0   pulse(0 {vdd} 1220p  10p 10p 990p   2000p)
VT2     T2      0   pulse(0 {vdd} 2220p  10p 10p 1990p  4000p)
VT3     T3      0   pulse(0 {vdd} 4220p  10p 10p 3990p  8000p)
VT4     T4      0   pulse(0 {vdd} 8220p  10p 10p 7990p  16000p)
VT5     T5      0   pulse(0 {vdd} 16220p 10p 10p 15990p 32000p)
VT6     T6      0   pulse(0 {vdd} 32220p 10p 10p 31990p 64000p)

* The step limit stays at 1 ps: at 2 ps the run can stop at the first clock
* fall with a time step too small.
.control
set num_threads=1
tran 1p 64.2n

* ------------------------------------------------------------------------------
* Delay of each code
* ------------------------------------------------------------------------------
* Rising edge 2c+2 of A is the one timed for code c. Y starts low and keeps
* the polarity of A, so its rising edge 2c+2 belongs to the same clock edge;
* a delay outside 0 to 460 ps means a lost or extra edge and is not counted.
let half = v(VDD)[0]/2
let low = v(VDD)[0]*0.1
let high = v(VDD)[0]*0.9
let delays = vector(128)*0 - 1
let measured = 0
let edge_max = 0
let edges = 0
let code = 0
while code lt 128
  let n = 2*code + 2
  let t_in = -1
  let t_out = -1
  let t_low = -1
  let t_high = -1
  meas tran t_in when v(a)=$&half rise=$&n
  meas tran t_out when v(y)=$&half rise=$&n
  meas tran t_low when v(y)=$&low rise=$&n
  meas tran t_high when v(y)=$&high rise=$&n
  let delay = (t_out - t_in)*1e12
  if t_in gt 0 & t_out gt t_in & delay lt 460
    let delays[code] = delay
    let measured = measured + 1
    echo delay_code{$&code}_ps = $&delay
  else
    echo error: code $&code not measured
  end
  if t_low gt 0 & t_high gt t_low & t_high lt t_out + 100e-12
    let edge = (t_high - t_low)*1e12
    let edges = edges + 1
    if edge gt edge_max
      let edge_max = edge
    end
  end
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Figures, printed only from a complete sweep
* ------------------------------------------------------------------------------
echo codes_measured = $&measured
echo edges_measured = $&edges
if measured eq 128
  let step = delays[1,127] - delays[0,126]
  let step_min = vecmin(step)
  let step_max = vecmax(step)
  let range = delays[127] - delays[0]
  let first = delays[0]
  echo delay_min_ps = $&first
  echo range_ps = $&range
  echo step_min_ps = $&step_min
  echo step_max_ps = $&step_max
else
  echo error: range and steps need all 128 codes
end
if edges eq 128
  echo edge_ps = $&edge_max
else
  echo error: edge_ps needs the Y edge of all 128 codes
end
echo phase_dly_done
.endc

.end
