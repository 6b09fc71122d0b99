phase_dly bench: delay against code at 4 GHz
* ------------------------------------------------------------------------------
* phase_dly.sp  delay, range and step of one phase_dly
* ------------------------------------------------------------------------------

.include spice/bench_drivers.sp

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
VDD     VDD     0   {vdd}
VBENCH  VBENCH  0   {vdd}
VHALF   HALF    0   {vdd/2}
VCLK    CLK     0   pulse(0 {vdd} 0 20p 20p 105p 250p)
XDRIVE  VBENCH  0   CLK  A  bench_buf

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
XDUT    VDD 0 A T0 T1 T2 T3 T4 T5 Y phase_dly

* Three slicers, inputs held near a reference
VINP    SLP     0   {vdd-0.15}
VINN    SLN     0   {vdd-0.16}
XSL0    VDD 0 Y SLP SLN SO0 SN0 strongarm
XSL1    VDD 0 Y SLP SLN SO1 SN1 strongarm
XSL2    VDD 0 Y SLP SLN SO2 SN2 strongarm

* code bits
VT0     T0      0   {vdd*b0}
VT1     T1      0   {vdd*b1}
VT2     T2      0   {vdd*b2}
VT3     T3      0   {vdd*b3}
VT4     T4      0   {vdd*b4}
VT5     T5      0   {vdd*b5}

* ------------------------------------------------------------------------------
* Sweep of all 64 codes
* ------------------------------------------------------------------------------
.control
set num_threads=1
let code = 0
let measured = 0
let step_max = -1e6
let step_min = 1e6
let duty_max = 0
let duty_min = 100
let previous = -1
let first = -1
let last = -1
setplot const
let delays = vector(64)*0 - 1

while code lt 64
  let rest = code
  let bit = rest - 2*floor(rest/2)
  alterparam b0 = $&bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alterparam b1 = $&bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alterparam b2 = $&bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alterparam b3 = $&bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alterparam b4 = $&bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alterparam b5 = $&bit
  reset
  tran 0.5p 1.1n

  * The third edge is timed, after the switched loads have settled. The Y edge
  * is counted from the start so that a delay beyond one period is kept.
  let t_in = -1
  let t_out = -1
  let t_fall = -1
  meas tran t_in when v(a)=v(half) rise=3
  meas tran t_out when v(y)=v(half) rise=3
  meas tran t_fall when v(y)=v(half) fall=3
  if t_in gt 0 & t_out gt t_in & t_fall gt t_out
    let delay = (t_out - t_in)*1e12
    let duty = (t_fall - t_out)/250e-12*100
    let const.delays[const.code] = delay
    let const.measured = const.measured + 1
    echo delay_code{$&const.code}_ps = $&delay
    if duty gt const.duty_max
      let const.duty_max = duty
    end
    if duty lt const.duty_min
      let const.duty_min = duty
    end
    if const.previous ge 0
      let step = delay - const.previous
      if step gt const.step_max
        let const.step_max = step
      end
      if step lt const.step_min
        let const.step_min = step
      end
    end
    let const.previous = delay
  else
    echo code $&const.code not measured
    let const.previous = -1
  end
  setplot const
  let code = code + 1
end

let delay_code0_ps = delays[0]
let range_ps = delays[63] - delays[0]
echo codes_measured = $&measured
echo delay_code0_ps = $&delay_code0_ps
echo range_ps = $&range_ps
echo step_max_ps = $&step_max
echo step_min_ps = $&step_min
echo duty_min_pct = $&duty_min
echo duty_max_pct = $&duty_max
.endc

.end
