cm_ripple
* ------------------------------------------------------------------------------
* cm_ripple.sp  current-stage bias ripple under PAM4 traffic
* ------------------------------------------------------------------------------

.include spice/bench_drivers.sp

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
* Codes
* ------------------------------------------------------------------------------

* Branch codes -18, -20 and +10: sinks of 28 and 10 LSB at levels 0 and 1,
* and a push of 10 LSB at level 2, so that the push sources on VBP switch too.
vb0_0  BS0_0  0  0
xb0_0  VBENCH  0  BS0_0  B0_0  bench_buf
vb0_1  BS0_1  0  {vdd}
xb0_1  VBENCH  0  BS0_1  B0_1  bench_buf
vb0_2  BS0_2  0  0
xb0_2  VBENCH  0  BS0_2  B0_2  bench_buf
vb0_3  BS0_3  0  0
xb0_3  VBENCH  0  BS0_3  B0_3  bench_buf
vb0_4  BS0_4  0  {vdd}
xb0_4  VBENCH  0  BS0_4  B0_4  bench_buf
vb0_5  BS0_5  0  0
xb0_5  VBENCH  0  BS0_5  B0_5  bench_buf
vb0_6  BS0_6  0  0
xb0_6  VBENCH  0  BS0_6  B0_6  bench_buf
vb1_0  BS1_0  0  0
xb1_0  VBENCH  0  BS1_0  B1_0  bench_buf
vb1_1  BS1_1  0  0
xb1_1  VBENCH  0  BS1_1  B1_1  bench_buf
vb1_2  BS1_2  0  {vdd}
xb1_2  VBENCH  0  BS1_2  B1_2  bench_buf
vb1_3  BS1_3  0  0
xb1_3  VBENCH  0  BS1_3  B1_3  bench_buf
vb1_4  BS1_4  0  {vdd}
xb1_4  VBENCH  0  BS1_4  B1_4  bench_buf
vb1_5  BS1_5  0  0
xb1_5  VBENCH  0  BS1_5  B1_5  bench_buf
vb1_6  BS1_6  0  0
xb1_6  VBENCH  0  BS1_6  B1_6  bench_buf
vb2_0  BS2_0  0  0
xb2_0  VBENCH  0  BS2_0  B2_0  bench_buf
vb2_1  BS2_1  0  {vdd}
xb2_1  VBENCH  0  BS2_1  B2_1  bench_buf
vb2_2  BS2_2  0  0
xb2_2  VBENCH  0  BS2_2  B2_2  bench_buf
vb2_3  BS2_3  0  {vdd}
xb2_3  VBENCH  0  BS2_3  B2_3  bench_buf
vb2_4  BS2_4  0  0
xb2_4  VBENCH  0  BS2_4  B2_4  bench_buf
vb2_5  BS2_5  0  0
xb2_5  VBENCH  0  BS2_5  B2_5  bench_buf
vb2_6  BS2_6  0  {vdd}
xb2_6  VBENCH  0  BS2_6  B2_6  bench_buf

* ------------------------------------------------------------------------------
* Symbols
* ------------------------------------------------------------------------------

* PRBS7, Gray mapped, two periods from 3.1875 ns after 3 ns of level 0
vm MSRC 0 pwl(
+ 0 0  3187.5p 0  3197.5p {vdd}  3250.0p {vdd}  3260.0p 0  3375.0p 0
+ 3385.0p {vdd}  3437.5p {vdd}  3447.5p 0  3562.5p 0  3572.5p {vdd}  3687.5p {vdd}
+ 3697.5p 0  3750.0p 0  3760.0p {vdd}  3875.0p {vdd}  3885.0p 0  3937.5p 0
+ 3947.5p {vdd}  4000.0p {vdd}  4010.0p 0  4062.5p 0  4072.5p {vdd}  4187.5p {vdd}
+ 4197.5p 0  4250.0p 0  4260.0p {vdd}  4500.0p {vdd}  4510.0p 0  4562.5p 0
+ 4572.5p {vdd}  4687.5p {vdd}  4697.5p 0  4875.0p 0  4885.0p {vdd}  5000.0p {vdd}
+ 5010.0p 0  5062.5p 0  5072.5p {vdd}  5125.0p {vdd}  5135.0p 0  5250.0p 0
+ 5260.0p {vdd}  5312.5p {vdd}  5322.5p 0  5375.0p 0  5385.0p {vdd}  5562.5p {vdd}
+ 5572.5p 0  5625.0p 0  5635.0p {vdd}  5812.5p {vdd}  5822.5p 0  5937.5p 0
+ 5947.5p {vdd}  6062.5p {vdd}  6072.5p 0  6187.5p 0  6197.5p {vdd}  6250.0p {vdd}
+ 6260.0p 0  6312.5p 0  6322.5p {vdd}  6375.0p {vdd}  6385.0p 0  6437.5p 0
+ 6447.5p {vdd}  6500.0p {vdd}  6510.0p 0  6562.5p 0  6572.5p {vdd}  7000.0p {vdd}
+ 7010.0p 0  7375.0p 0  7385.0p {vdd}  7437.5p {vdd}  7447.5p 0  7750.0p 0
+ 7760.0p {vdd}  7875.0p {vdd}  7885.0p 0  8125.0p 0  8135.0p {vdd}  8187.5p {vdd}
+ 8197.5p 0  8250.0p 0  8260.0p {vdd}  8312.5p {vdd}  8322.5p 0  8500.0p 0
+ 8510.0p {vdd}  8750.0p {vdd}  8760.0p 0  8875.0p 0  8885.0p {vdd}  8937.5p {vdd}
+ 8947.5p 0  9125.0p 0  9135.0p {vdd}  9187.5p {vdd}  9197.5p 0  9250.0p 0
+ 9260.0p {vdd}  9375.0p {vdd}  9385.0p 0  9500.0p 0  9510.0p {vdd}  9687.5p {vdd}
+ 9697.5p 0  9750.0p 0  9760.0p {vdd}  9812.5p {vdd}  9822.5p 0  9875.0p 0
+ 9885.0p {vdd}  9937.5p {vdd}  9947.5p 0  10062.5p 0  10072.5p {vdd}  10375.0p {vdd}
+ 10385.0p 0  10437.5p 0  10447.5p {vdd}  10500.0p {vdd}  10510.0p 0  10750.0p 0
+ 10760.0p {vdd}  10937.5p {vdd}  10947.5p 0  11125.0p 0  11135.0p {vdd}  11187.5p {vdd}
+ 11197.5p 0  11312.5p 0  11322.5p {vdd}  11375.0p {vdd}  11385.0p 0  11500.0p 0
+ 11510.0p {vdd}  11625.0p {vdd}  11635.0p 0  11687.5p 0  11697.5p {vdd}  11812.5p {vdd}
+ 11822.5p 0  11875.0p 0  11885.0p {vdd}  11937.5p {vdd}  11947.5p 0  12000.0p 0
+ 12010.0p {vdd}  12125.0p {vdd}  12135.0p 0  12187.5p 0  12197.5p {vdd}  12437.5p {vdd}
+ 12447.5p 0  12500.0p 0  12510.0p {vdd}  12625.0p {vdd}  12635.0p 0  12812.5p 0
+ 12822.5p {vdd}  12937.5p {vdd}  12947.5p 0  13000.0p 0  13010.0p {vdd}  13062.5p {vdd}
+ 13072.5p 0  13187.5p 0  13197.5p {vdd}  13250.0p {vdd}  13260.0p 0  13312.5p 0
+ 13322.5p {vdd}  13500.0p {vdd}  13510.0p 0  13562.5p 0  13572.5p {vdd}  13750.0p {vdd}
+ 13760.0p 0  13875.0p 0  13885.0p {vdd}  14000.0p {vdd}  14010.0p 0  14125.0p 0
+ 14135.0p {vdd}  14187.5p {vdd}  14197.5p 0  14250.0p 0  14260.0p {vdd}  14312.5p {vdd}
+ 14322.5p 0  14375.0p 0  14385.0p {vdd}  14437.5p {vdd}  14447.5p 0  14500.0p 0
+ 14510.0p {vdd}  14937.5p {vdd}  14947.5p 0  15312.5p 0  15322.5p {vdd}  15375.0p {vdd}
+ 15385.0p 0  15687.5p 0  15697.5p {vdd}  15812.5p {vdd}  15822.5p 0  16062.5p 0
+ 16072.5p {vdd}  16125.0p {vdd}  16135.0p 0  16187.5p 0  16197.5p {vdd}  16250.0p {vdd}
+ 16260.0p 0  16437.5p 0  16447.5p {vdd}  16687.5p {vdd}  16697.5p 0  16812.5p 0
+ 16822.5p {vdd}  16875.0p {vdd}  16885.0p 0  17062.5p 0  17072.5p {vdd}  17125.0p {vdd}
+ 17135.0p 0  17187.5p 0  17197.5p {vdd}  17312.5p {vdd}  17322.5p 0  17437.5p 0
+ 17447.5p {vdd}  17625.0p {vdd}  17635.0p 0  17687.5p 0  17697.5p {vdd}  17750.0p {vdd}
+ 17760.0p 0  17812.5p 0  17822.5p {vdd}  17875.0p {vdd}  17885.0p 0  18000.0p 0
+ 18010.0p {vdd}  18312.5p {vdd}  18322.5p 0  18375.0p 0  18385.0p {vdd}  18437.5p {vdd}
+ 18447.5p 0  18687.5p 0  18697.5p {vdd}
+ )
vl LSRC 0 pwl(
+ 0 0  3187.5p 0  3197.5p {vdd}  3250.0p {vdd}  3260.0p 0  3562.5p 0
+ 3572.5p {vdd}  3687.5p {vdd}  3697.5p 0  3937.5p 0  3947.5p {vdd}  4000.0p {vdd}
+ 4010.0p 0  4062.5p 0  4072.5p {vdd}  4125.0p {vdd}  4135.0p 0  4312.5p 0
+ 4322.5p {vdd}  4562.5p {vdd}  4572.5p 0  4687.5p 0  4697.5p {vdd}  4750.0p {vdd}
+ 4760.0p 0  4937.5p 0  4947.5p {vdd}  5000.0p {vdd}  5010.0p 0  5062.5p 0
+ 5072.5p {vdd}  5187.5p {vdd}  5197.5p 0  5312.5p 0  5322.5p {vdd}  5500.0p {vdd}
+ 5510.0p 0  5562.5p 0  5572.5p {vdd}  5625.0p {vdd}  5635.0p 0  5687.5p 0
+ 5697.5p {vdd}  5750.0p {vdd}  5760.0p 0  5875.0p 0  5885.0p {vdd}  6187.5p {vdd}
+ 6197.5p 0  6250.0p 0  6260.0p {vdd}  6312.5p {vdd}  6322.5p 0  6562.5p 0
+ 6572.5p {vdd}  6750.0p {vdd}  6760.0p 0  6937.5p 0  6947.5p {vdd}  7000.0p {vdd}
+ 7010.0p 0  7125.0p 0  7135.0p {vdd}  7187.5p {vdd}  7197.5p 0  7312.5p 0
+ 7322.5p {vdd}  7437.5p {vdd}  7447.5p 0  7500.0p 0  7510.0p {vdd}  7625.0p {vdd}
+ 7635.0p 0  7687.5p 0  7697.5p {vdd}  7750.0p {vdd}  7760.0p 0  7812.5p 0
+ 7822.5p {vdd}  7937.5p {vdd}  7947.5p 0  8000.0p 0  8010.0p {vdd}  8250.0p {vdd}
+ 8260.0p 0  8312.5p 0  8322.5p {vdd}  8437.5p {vdd}  8447.5p 0  8625.0p 0
+ 8635.0p {vdd}  8750.0p {vdd}  8760.0p 0  8812.5p 0  8822.5p {vdd}  8875.0p {vdd}
+ 8885.0p 0  9000.0p 0  9010.0p {vdd}  9062.5p {vdd}  9072.5p 0  9125.0p 0
+ 9135.0p {vdd}  9312.5p {vdd}  9322.5p 0  9375.0p 0  9385.0p {vdd}  9562.5p {vdd}
+ 9572.5p 0  9687.5p 0  9697.5p {vdd}  9812.5p {vdd}  9822.5p 0  9937.5p 0
+ 9947.5p {vdd}  10000.0p {vdd}  10010.0p 0  10062.5p 0  10072.5p {vdd}  10125.0p {vdd}
+ 10135.0p 0  10187.5p 0  10197.5p {vdd}  10250.0p {vdd}  10260.0p 0  10312.5p 0
+ 10322.5p {vdd}  10750.0p {vdd}  10760.0p 0  11125.0p 0  11135.0p {vdd}  11187.5p {vdd}
+ 11197.5p 0  11500.0p 0  11510.0p {vdd}  11625.0p {vdd}  11635.0p 0  11875.0p 0
+ 11885.0p {vdd}  11937.5p {vdd}  11947.5p 0  12000.0p 0  12010.0p {vdd}  12062.5p {vdd}
+ 12072.5p 0  12250.0p 0  12260.0p {vdd}  12500.0p {vdd}  12510.0p 0  12625.0p 0
+ 12635.0p {vdd}  12687.5p {vdd}  12697.5p 0  12875.0p 0  12885.0p {vdd}  12937.5p {vdd}
+ 12947.5p 0  13000.0p 0  13010.0p {vdd}  13125.0p {vdd}  13135.0p 0  13250.0p 0
+ 13260.0p {vdd}  13437.5p {vdd}  13447.5p 0  13500.0p 0  13510.0p {vdd}  13562.5p {vdd}
+ 13572.5p 0  13625.0p 0  13635.0p {vdd}  13687.5p {vdd}  13697.5p 0  13812.5p 0
+ 13822.5p {vdd}  14125.0p {vdd}  14135.0p 0  14187.5p 0  14197.5p {vdd}  14250.0p {vdd}
+ 14260.0p 0  14500.0p 0  14510.0p {vdd}  14687.5p {vdd}  14697.5p 0  14875.0p 0
+ 14885.0p {vdd}  14937.5p {vdd}  14947.5p 0  15062.5p 0  15072.5p {vdd}  15125.0p {vdd}
+ 15135.0p 0  15250.0p 0  15260.0p {vdd}  15375.0p {vdd}  15385.0p 0  15437.5p 0
+ 15447.5p {vdd}  15562.5p {vdd}  15572.5p 0  15625.0p 0  15635.0p {vdd}  15687.5p {vdd}
+ 15697.5p 0  15750.0p 0  15760.0p {vdd}  15875.0p {vdd}  15885.0p 0  15937.5p 0
+ 15947.5p {vdd}  16187.5p {vdd}  16197.5p 0  16250.0p 0  16260.0p {vdd}  16375.0p {vdd}
+ 16385.0p 0  16562.5p 0  16572.5p {vdd}  16687.5p {vdd}  16697.5p 0  16750.0p 0
+ 16760.0p {vdd}  16812.5p {vdd}  16822.5p 0  16937.5p 0  16947.5p {vdd}  17000.0p {vdd}
+ 17010.0p 0  17062.5p 0  17072.5p {vdd}  17250.0p {vdd}  17260.0p 0  17312.5p 0
+ 17322.5p {vdd}  17500.0p {vdd}  17510.0p 0  17625.0p 0  17635.0p {vdd}  17750.0p {vdd}
+ 17760.0p 0  17875.0p 0  17885.0p {vdd}  17937.5p {vdd}  17947.5p 0  18000.0p 0
+ 18010.0p {vdd}  18062.5p {vdd}  18072.5p 0  18125.0p 0  18135.0p {vdd}  18187.5p {vdd}
+ 18197.5p 0  18250.0p 0  18260.0p {vdd}  18687.5p {vdd}  18697.5p 0
+ )
xm  VBENCH  0  MSRC  M  bench_buf
xl  VBENCH  0  LSRC  L  bench_buf

* ------------------------------------------------------------------------------
* Current stage and pad load
* ------------------------------------------------------------------------------

xboost  VDD  VDDQ  0  M  L  EN  VBN  VBP
+ B0_0 B0_1 B0_2 B0_3 B0_4 B0_5 B0_6
+ B1_0 B1_1 B1_2 B1_3 B1_4 B1_5 B1_6
+ B2_0 B2_1 B2_2 B2_3 B2_4 B2_5 B2_6
+ PAD  cm_boost

* driver and termination equivalent
rlow    PAD  0     50
rhigh   PAD  VDDQ  50
cpad    PAD  0     200f

.tran 1p 19.375n

.control
set noaskquit
run

* level 0 held
let held = -1
meas tran held avg v(PAD) from=1.5n to=2.9n

* bias ripple, second period
let vbn_worst = 0
let vbp_worst = 0
let windows = 0
foreach start 10.9375 12.0714 13.2054 14.3393 15.4732 16.6071 17.7411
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
meas tran top avg v(VDDQ) from=1.5n to=2.9n
let middle = (held + top / 2) / 2
let crossing = -1
meas tran crossing when v(PAD)=$&middle rise=1 from=3.1875n
let delay = crossing - 3.18750e-09
let stage_delay_ps = delay * 1e12

* level 0 in traffic, second period
let level0_sum = 0
let level0_count = 0
foreach index 0 1 2 4 5 7 8 11 14 16 19 28 29 32 35 45 54 56 64 65 67 68 71 74 79 87 92 95 97 109 112
  let from = 1.093750e-08 + ($index + 0.35) * 6.2500e-11 + delay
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
