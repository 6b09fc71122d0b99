cm_ripple
* ------------------------------------------------------------------------------
* cm_ripple.sp  current-stage bias ripple under PAM4 traffic
* ------------------------------------------------------------------------------

.include spice/bench_drivers.sp
.include spice/cm_boost.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd     VDD     0  {vdd}
vddq    VDDQ    0  {vdd}
vbench  VBENCH  0  {vdd}
* reference through the bench mirror, as in the lane
xiref   VBENCH  0  IREF  bench_iref
.option rshunt=1e9 klu
ven     ENSRC   0  {vdd}
xen     VBENCH  0  ENSRC  EN  bench_buf
xbias   VDD  0  IREF  EN  VBN  VBP  cm_bias

* ------------------------------------------------------------------------------
* Symbols
* ------------------------------------------------------------------------------

* The bias settles within 51 symbols of traffic at tt (window ripple within
* 0.001 mV of the next period's), so 57 symbols of warm-up, the first count
* above 51 that starts on a step from level 0 to 3, precede the measured
* period.
.include spice/ripple_stimulus.sp
xm  VBENCH  0  MSRC  M  bench_buf
xl  VBENCH  0  LSRC  L  bench_buf

* ------------------------------------------------------------------------------
* Current stage and pad load
* ------------------------------------------------------------------------------

* Branch codes -18, -20 and +10, tied to the rails as in the lane: sinks of
* 28 and 10 LSB at levels 0 and 1, and a push of 10 LSB at level 2, so that
* the push sources on VBP switch too.
xboost  VDD  VDDQ  0  M  L  EN  VBN  VBP
+ 0    VDD  0    0    VDD  0    0
+ 0    0    VDD  0    VDD  0    0
+ 0    VDD  0    VDD  0    0    VDD
+ PAD  cm_boost

* driver and termination equivalent
rlow    PAD  0     50
rhigh   PAD  VDDQ  50
cpad    PAD  0     200f

.tran 1p 12.06n

.control
set noaskquit
run

* level 0 held
let held = -1
meas tran held avg v(PAD) from=0.1n to=0.45n

* bias ripple, measured period
let vbn_worst = 0
let vbp_worst = 0
let windows = 0
foreach start 4.0625 5.1964 6.3304 7.4643 8.5982 9.7321 10.8661
  let from = $start * 1e-9
  let to = from + 1.1339e-09
  let ppn = -1
  let ppp = -1
  meas tran ppn pp v(VBN) from=$&from to=$&to
  meas tran ppp pp v(VBP) from=$&from to=$&to
  if ppn >= 0 & ppp >= 0
    let windows = windows + 1
    if ppn > vbn_worst
      let vbn_worst = ppn
    end
    if ppp > vbp_worst
      let vbp_worst = ppp
    end
  end
end

* The pad lags the source edges by about one UI, so every level-0 window is
* placed by the delay measured on the first step from level 0 to level 3.
let top = -1
meas tran top avg v(VDDQ) from=0.1n to=0.45n
let middle = (held + top / 2) / 2
let crossing = -1
meas tran crossing when v(PAD)=$&middle rise=1 from=0.5n
let delay = crossing - 0.5e-09
let stage_delay_ps = delay * 1e12

* level 0 in traffic, measured period
let level0_sum = 0
let level0_count = 0
foreach index 0 1 2 4 5 7 8 11 14 16 19 28 29 32 35 45 54 56 64 65 67 68 71 74 79 87 92 95 97 109 112
  let from = 4.0625e-09 + ($index + 0.35) * 6.2500e-11 + delay
  let to = from + 1.8750e-11
  let lvl = -1
  meas tran lvl avg v(PAD) from=$&from to=$&to
  if lvl > 0
    let level0_sum = level0_sum + lvl
    let level0_count = level0_count + 1
  end
end

if windows > 0
  let vbn_ripple_mv = vbn_worst * 1000
  let vbp_ripple_mv = vbp_worst * 1000
  echo "vbn_ripple_mv = $&vbn_ripple_mv"
  echo "vbp_ripple_mv = $&vbp_ripple_mv"
end
echo "ripple_windows = $&windows"
if held > 0 & crossing > 0 & level0_count > 0
  let level0_traffic_shift_mv = (level0_sum / level0_count - held) * 1000
  echo "level0_traffic_shift_mv = $&level0_traffic_shift_mv"
  echo "stage_delay_ps = $&stage_delay_ps"
end
echo "level0_symbols = $&level0_count"
.endc

.end
