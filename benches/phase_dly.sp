phase_dly bench: delay, step and clock edge over all 128 codes
* ------------------------------------------------------------------------------
* phase_dly.sp  delay against code of one phase_dly under three slicers
* ------------------------------------------------------------------------------

.include spice/bench_drivers.sp

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
VDD     VDD     0   {vdd}
VBENCH  VBENCH  0   {vdd}
XDRIVE  VBENCH  0   CLK  A  bench_buf

* ------------------------------------------------------------------------------
* Device under test and its lane load
* ------------------------------------------------------------------------------
* In the lane each phase_dly output is one net to three slicer clock pins and
* nothing else, so the same three slicers load it here.
XDUT    VDD 0 A T0 T1 T2 T3 T4 T5 T6 Y phase_dly

VINP    SLP     0   {vdd-0.15}
VINN    SLN     0   {vdd-0.16}
* The three slicers see the same clock and inputs, so one unit of weight 3
* stands for them (build/units.sp, written by make cells). ngspice passes a
* weight on the subcircuit call to its resistors and capacitors but not to
* its FinFETs, so the unit carries the weight on every element.
.include build/units.sp
XSL     VDD 0 Y SLP SLN SO SN strongarm_unit weight=3

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------
* Each code is held for one clock edge pair: the clock idles high, falls, and
* its rising edge 125 ps later, launched 40 ps after the change (A at half
* swing), is the timed one. So every timed edge follows a 125 ps low pulse as
* at 4 GHz in the lane. All bits move on the same 10 ps edge, as a register
* output would. Two probe slots of 250 ps, at codes 0 and 127, come first. A
* short run times them, and the sweep's slots then follow the corner's own
* delay: slot j is the probes' change-to-Y time (to 90 %) interpolated at code
* j plus 20 ps, and never under one 4 GHz period. This relies on the delay
* rising nearly in a straight line with the code (within 0.7 ps at tt); a
* timed edge that does not reach 90 % before the next change is not counted
* and fails the rows.
.param t0=1000p least=250p a=500p b=0 k=0
.func start(c) {t0 + least*min(c,k) + (c - min(c,k))*a + b*(c*(c-1) - min(c,k)*(min(c,k)-1))/2}
.include spice/phase_dly_stimulus.sp

* The step limit stays at 1 ps: at 2 ps the run can stop at the first clock
* fall with a time step too small.
.control
set num_threads=1

* ------------------------------------------------------------------------------
* Probes and slot schedule
* ------------------------------------------------------------------------------
tran 1p 1n
let half = v(VDD)[0]/2
let high = v(VDD)[0]*0.9
let probe_low = -1
let probe_high = -1
meas tran probe_low when v(y)=$&high rise=1
meas tran probe_high when v(y)=$&high rise=2
let need_low = probe_low - 230e-12
let need_high = probe_high - 480e-12
if probe_low gt 250e-12 & probe_high gt 500e-12 & probe_high lt 1e-9
  let margin = 20e-12
  let least = 250e-12
  let rate = (need_high - need_low)/127
  let base = need_low + margin
  if rate le 0
    let rate = 0
    let base = need_high + margin
  end
  let floored = 0
  if base lt least
    let floored = 128
    if rate gt 0
      let floored = ceil((least - base)/rate)
    end
    if floored gt 128
      let floored = 128
    end
  end
  alterparam a = $&base
  alterparam b = $&rate
  alterparam k = $&floored
  set slot_a = "$&base"
  set slot_b = "$&rate"
  set slot_k = "$&floored"
else
  echo error: probe edges not found, codes 0 and 127 ($&probe_low, $&probe_high)
  set slot_a = "500e-12"
  set slot_b = "0"
  set slot_k = "0"
end

* End of the sweep, start(128)
let base = $slot_a
let rate = $slot_b
let floored = $slot_k
let m = 128
if floored lt 128
  let m = floored
end
let stop = 1e-9 + 250e-12*m + (128 - m)*base + rate*(128*127 - m*(m - 1))/2
set stop_time = "$&stop"

reset
tran 1p $stop_time

* ------------------------------------------------------------------------------
* Delay of each code
* ------------------------------------------------------------------------------
* Rising edge c+3 of A is the one timed for code c, after the two probes. Y
* starts high and keeps the polarity of A, so its rising edge c+3 belongs to
* the same clock edge. An edge launched before its change or finished after
* the next one means a lost or extra edge and is not counted.

* Slot starts of codes 0 to 127 and the end of the sweep, as start(c)
let base = $slot_a
let rate = $slot_b
let floored = $slot_k
let changes = vector(129)
let c = 0
while c le 128
  let m = c
  if c gt floored
    let m = floored
  end
  let changes[c] = 1e-9 + 250e-12*m + (c - m)*base + rate*(c*(c - 1) - m*(m - 1))/2
  let c = c + 1
end
let slot_first = (changes[1] - changes[0])*1e12
let slot_last = (changes[128] - changes[127])*1e12
let sweep = (changes[128] - changes[0])*1e9
echo slot_first_ps = $&slot_first
echo slot_last_ps = $&slot_last
echo sweep_ns = $&sweep

let half = v(VDD)[0]/2
let low = v(VDD)[0]*0.1
let high = v(VDD)[0]*0.9
let delays = vector(128)*0 - 1
let measured = 0
let edge_max = 0
let edges = 0
let code = 0
while code lt 128
  let n = code + 3
  let change = changes[code]
  let next_change = changes[code + 1]
  let t_in = -1
  let t_out = -1
  let t_low = -1
  let t_high = -1
  meas tran t_in when v(a)=$&half rise=$&n
  meas tran t_out when v(y)=$&half rise=$&n
  meas tran t_low when v(y)=$&low rise=$&n
  meas tran t_high when v(y)=$&high rise=$&n
  let delay = (t_out - t_in)*1e12
  if t_in gt change & t_out gt t_in & t_high gt t_out & t_high lt next_change
    let delays[code] = delay
    let measured = measured + 1
    echo delay_code{$&code}_ps = $&delay
  else
    echo error: code $&code not measured
  end
  if t_low gt change & t_high gt t_low & t_high lt next_change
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
