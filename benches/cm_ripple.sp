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
* Exact 100 uA with 1 Mohm of output resistance: the block's full scale and
* step are judged against this reference. The shunt on every node keeps the
* operating point from failing at the fast corner.
iref    VBENCH  IREF  100u
rref    IREF    0     1meg
.option rshunt=1e9
ven     ENSRC   0  {vdd}
xen     VBENCH  0  ENSRC  EN  bench_buf
xbias   VDD  0  IREF  EN  VBN  VBP  cm_bias

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------

* sinks of 28, 18, 10 and 0 LSB
vc0_0  CS0_0  0  0
xc0_0  VBENCH  0  CS0_0  C0_0  bench_buf
vc0_1  CS0_1  0  0
xc0_1  VBENCH  0  CS0_1  C0_1  bench_buf
vc0_2  CS0_2  0  {vdd}
xc0_2  VBENCH  0  CS0_2  C0_2  bench_buf
vc0_3  CS0_3  0  {vdd}
xc0_3  VBENCH  0  CS0_3  C0_3  bench_buf
vc0_4  CS0_4  0  {vdd}
xc0_4  VBENCH  0  CS0_4  C0_4  bench_buf
vc0_5  CS0_5  0  0
xc0_5  VBENCH  0  CS0_5  C0_5  bench_buf
vc0_6  CS0_6  0  0
xc0_6  VBENCH  0  CS0_6  C0_6  bench_buf
vc1_0  CS1_0  0  0
xc1_0  VBENCH  0  CS1_0  C1_0  bench_buf
vc1_1  CS1_1  0  {vdd}
xc1_1  VBENCH  0  CS1_1  C1_1  bench_buf
vc1_2  CS1_2  0  0
xc1_2  VBENCH  0  CS1_2  C1_2  bench_buf
vc1_3  CS1_3  0  0
xc1_3  VBENCH  0  CS1_3  C1_3  bench_buf
vc1_4  CS1_4  0  {vdd}
xc1_4  VBENCH  0  CS1_4  C1_4  bench_buf
vc1_5  CS1_5  0  0
xc1_5  VBENCH  0  CS1_5  C1_5  bench_buf
vc1_6  CS1_6  0  0
xc1_6  VBENCH  0  CS1_6  C1_6  bench_buf
vc2_0  CS2_0  0  0
xc2_0  VBENCH  0  CS2_0  C2_0  bench_buf
vc2_1  CS2_1  0  {vdd}
xc2_1  VBENCH  0  CS2_1  C2_1  bench_buf
vc2_2  CS2_2  0  0
xc2_2  VBENCH  0  CS2_2  C2_2  bench_buf
vc2_3  CS2_3  0  {vdd}
xc2_3  VBENCH  0  CS2_3  C2_3  bench_buf
vc2_4  CS2_4  0  0
xc2_4  VBENCH  0  CS2_4  C2_4  bench_buf
vc2_5  CS2_5  0  0
xc2_5  VBENCH  0  CS2_5  C2_5  bench_buf
vc2_6  CS2_6  0  0
xc2_6  VBENCH  0  CS2_6  C2_6  bench_buf
vc3_0  CS3_0  0  0
xc3_0  VBENCH  0  CS3_0  C3_0  bench_buf
vc3_1  CS3_1  0  0
xc3_1  VBENCH  0  CS3_1  C3_1  bench_buf
vc3_2  CS3_2  0  0
xc3_2  VBENCH  0  CS3_2  C3_2  bench_buf
vc3_3  CS3_3  0  0
xc3_3  VBENCH  0  CS3_3  C3_3  bench_buf
vc3_4  CS3_4  0  0
xc3_4  VBENCH  0  CS3_4  C3_4  bench_buf
vc3_5  CS3_5  0  0
xc3_5  VBENCH  0  CS3_5  C3_5  bench_buf
vc3_6  CS3_6  0  0
xc3_6  VBENCH  0  CS3_6  C3_6  bench_buf

* ------------------------------------------------------------------------------
* Symbols
* ------------------------------------------------------------------------------

* PRBS7, Gray mapped, two periods from 20 ns
vm MSRC 0 pwl(
+ 0 0  20187.5p 0  20197.5p {vdd}  20250.0p {vdd}  20260.0p 0  20375.0p 0
+ 20385.0p {vdd}  20437.5p {vdd}  20447.5p 0  20562.5p 0  20572.5p {vdd}  20687.5p {vdd}
+ 20697.5p 0  20750.0p 0  20760.0p {vdd}  20875.0p {vdd}  20885.0p 0  20937.5p 0
+ 20947.5p {vdd}  21000.0p {vdd}  21010.0p 0  21062.5p 0  21072.5p {vdd}  21187.5p {vdd}
+ 21197.5p 0  21250.0p 0  21260.0p {vdd}  21500.0p {vdd}  21510.0p 0  21562.5p 0
+ 21572.5p {vdd}  21687.5p {vdd}  21697.5p 0  21875.0p 0  21885.0p {vdd}  22000.0p {vdd}
+ 22010.0p 0  22062.5p 0  22072.5p {vdd}  22125.0p {vdd}  22135.0p 0  22250.0p 0
+ 22260.0p {vdd}  22312.5p {vdd}  22322.5p 0  22375.0p 0  22385.0p {vdd}  22562.5p {vdd}
+ 22572.5p 0  22625.0p 0  22635.0p {vdd}  22812.5p {vdd}  22822.5p 0  22937.5p 0
+ 22947.5p {vdd}  23062.5p {vdd}  23072.5p 0  23187.5p 0  23197.5p {vdd}  23250.0p {vdd}
+ 23260.0p 0  23312.5p 0  23322.5p {vdd}  23375.0p {vdd}  23385.0p 0  23437.5p 0
+ 23447.5p {vdd}  23500.0p {vdd}  23510.0p 0  23562.5p 0  23572.5p {vdd}  24000.0p {vdd}
+ 24010.0p 0  24375.0p 0  24385.0p {vdd}  24437.5p {vdd}  24447.5p 0  24750.0p 0
+ 24760.0p {vdd}  24875.0p {vdd}  24885.0p 0  25125.0p 0  25135.0p {vdd}  25187.5p {vdd}
+ 25197.5p 0  25250.0p 0  25260.0p {vdd}  25312.5p {vdd}  25322.5p 0  25500.0p 0
+ 25510.0p {vdd}  25750.0p {vdd}  25760.0p 0  25875.0p 0  25885.0p {vdd}  25937.5p {vdd}
+ 25947.5p 0  26125.0p 0  26135.0p {vdd}  26187.5p {vdd}  26197.5p 0  26250.0p 0
+ 26260.0p {vdd}  26375.0p {vdd}  26385.0p 0  26500.0p 0  26510.0p {vdd}  26687.5p {vdd}
+ 26697.5p 0  26750.0p 0  26760.0p {vdd}  26812.5p {vdd}  26822.5p 0  26875.0p 0
+ 26885.0p {vdd}  26937.5p {vdd}  26947.5p 0  27062.5p 0  27072.5p {vdd}  27375.0p {vdd}
+ 27385.0p 0  27437.5p 0  27447.5p {vdd}  27500.0p {vdd}  27510.0p 0  27750.0p 0
+ 27760.0p {vdd}  27937.5p {vdd}  27947.5p 0  28125.0p 0  28135.0p {vdd}  28187.5p {vdd}
+ 28197.5p 0  28312.5p 0  28322.5p {vdd}  28375.0p {vdd}  28385.0p 0  28500.0p 0
+ 28510.0p {vdd}  28625.0p {vdd}  28635.0p 0  28687.5p 0  28697.5p {vdd}  28812.5p {vdd}
+ 28822.5p 0  28875.0p 0  28885.0p {vdd}  28937.5p {vdd}  28947.5p 0  29000.0p 0
+ 29010.0p {vdd}  29125.0p {vdd}  29135.0p 0  29187.5p 0  29197.5p {vdd}  29437.5p {vdd}
+ 29447.5p 0  29500.0p 0  29510.0p {vdd}  29625.0p {vdd}  29635.0p 0  29812.5p 0
+ 29822.5p {vdd}  29937.5p {vdd}  29947.5p 0  30000.0p 0  30010.0p {vdd}  30062.5p {vdd}
+ 30072.5p 0  30187.5p 0  30197.5p {vdd}  30250.0p {vdd}  30260.0p 0  30312.5p 0
+ 30322.5p {vdd}  30500.0p {vdd}  30510.0p 0  30562.5p 0  30572.5p {vdd}  30750.0p {vdd}
+ 30760.0p 0  30875.0p 0  30885.0p {vdd}  31000.0p {vdd}  31010.0p 0  31125.0p 0
+ 31135.0p {vdd}  31187.5p {vdd}  31197.5p 0  31250.0p 0  31260.0p {vdd}  31312.5p {vdd}
+ 31322.5p 0  31375.0p 0  31385.0p {vdd}  31437.5p {vdd}  31447.5p 0  31500.0p 0
+ 31510.0p {vdd}  31937.5p {vdd}  31947.5p 0  32312.5p 0  32322.5p {vdd}  32375.0p {vdd}
+ 32385.0p 0  32687.5p 0  32697.5p {vdd}  32812.5p {vdd}  32822.5p 0  33062.5p 0
+ 33072.5p {vdd}  33125.0p {vdd}  33135.0p 0  33187.5p 0  33197.5p {vdd}  33250.0p {vdd}
+ 33260.0p 0  33437.5p 0  33447.5p {vdd}  33687.5p {vdd}  33697.5p 0  33812.5p 0
+ 33822.5p {vdd}  33875.0p {vdd}  33885.0p 0  34062.5p 0  34072.5p {vdd}  34125.0p {vdd}
+ 34135.0p 0  34187.5p 0  34197.5p {vdd}  34312.5p {vdd}  34322.5p 0  34437.5p 0
+ 34447.5p {vdd}  34625.0p {vdd}  34635.0p 0  34687.5p 0  34697.5p {vdd}  34750.0p {vdd}
+ 34760.0p 0  34812.5p 0  34822.5p {vdd}  34875.0p {vdd}  34885.0p 0  35000.0p 0
+ 35010.0p {vdd}  35312.5p {vdd}  35322.5p 0  35375.0p 0  35385.0p {vdd}  35437.5p {vdd}
+ 35447.5p 0  35687.5p 0  35697.5p {vdd}
+ )
vl LSRC 0 pwl(
+ 0 0  20187.5p 0  20197.5p {vdd}  20250.0p {vdd}  20260.0p 0  20562.5p 0
+ 20572.5p {vdd}  20687.5p {vdd}  20697.5p 0  20937.5p 0  20947.5p {vdd}  21000.0p {vdd}
+ 21010.0p 0  21062.5p 0  21072.5p {vdd}  21125.0p {vdd}  21135.0p 0  21312.5p 0
+ 21322.5p {vdd}  21562.5p {vdd}  21572.5p 0  21687.5p 0  21697.5p {vdd}  21750.0p {vdd}
+ 21760.0p 0  21937.5p 0  21947.5p {vdd}  22000.0p {vdd}  22010.0p 0  22062.5p 0
+ 22072.5p {vdd}  22187.5p {vdd}  22197.5p 0  22312.5p 0  22322.5p {vdd}  22500.0p {vdd}
+ 22510.0p 0  22562.5p 0  22572.5p {vdd}  22625.0p {vdd}  22635.0p 0  22687.5p 0
+ 22697.5p {vdd}  22750.0p {vdd}  22760.0p 0  22875.0p 0  22885.0p {vdd}  23187.5p {vdd}
+ 23197.5p 0  23250.0p 0  23260.0p {vdd}  23312.5p {vdd}  23322.5p 0  23562.5p 0
+ 23572.5p {vdd}  23750.0p {vdd}  23760.0p 0  23937.5p 0  23947.5p {vdd}  24000.0p {vdd}
+ 24010.0p 0  24125.0p 0  24135.0p {vdd}  24187.5p {vdd}  24197.5p 0  24312.5p 0
+ 24322.5p {vdd}  24437.5p {vdd}  24447.5p 0  24500.0p 0  24510.0p {vdd}  24625.0p {vdd}
+ 24635.0p 0  24687.5p 0  24697.5p {vdd}  24750.0p {vdd}  24760.0p 0  24812.5p 0
+ 24822.5p {vdd}  24937.5p {vdd}  24947.5p 0  25000.0p 0  25010.0p {vdd}  25250.0p {vdd}
+ 25260.0p 0  25312.5p 0  25322.5p {vdd}  25437.5p {vdd}  25447.5p 0  25625.0p 0
+ 25635.0p {vdd}  25750.0p {vdd}  25760.0p 0  25812.5p 0  25822.5p {vdd}  25875.0p {vdd}
+ 25885.0p 0  26000.0p 0  26010.0p {vdd}  26062.5p {vdd}  26072.5p 0  26125.0p 0
+ 26135.0p {vdd}  26312.5p {vdd}  26322.5p 0  26375.0p 0  26385.0p {vdd}  26562.5p {vdd}
+ 26572.5p 0  26687.5p 0  26697.5p {vdd}  26812.5p {vdd}  26822.5p 0  26937.5p 0
+ 26947.5p {vdd}  27000.0p {vdd}  27010.0p 0  27062.5p 0  27072.5p {vdd}  27125.0p {vdd}
+ 27135.0p 0  27187.5p 0  27197.5p {vdd}  27250.0p {vdd}  27260.0p 0  27312.5p 0
+ 27322.5p {vdd}  27750.0p {vdd}  27760.0p 0  28125.0p 0  28135.0p {vdd}  28187.5p {vdd}
+ 28197.5p 0  28500.0p 0  28510.0p {vdd}  28625.0p {vdd}  28635.0p 0  28875.0p 0
+ 28885.0p {vdd}  28937.5p {vdd}  28947.5p 0  29000.0p 0  29010.0p {vdd}  29062.5p {vdd}
+ 29072.5p 0  29250.0p 0  29260.0p {vdd}  29500.0p {vdd}  29510.0p 0  29625.0p 0
+ 29635.0p {vdd}  29687.5p {vdd}  29697.5p 0  29875.0p 0  29885.0p {vdd}  29937.5p {vdd}
+ 29947.5p 0  30000.0p 0  30010.0p {vdd}  30125.0p {vdd}  30135.0p 0  30250.0p 0
+ 30260.0p {vdd}  30437.5p {vdd}  30447.5p 0  30500.0p 0  30510.0p {vdd}  30562.5p {vdd}
+ 30572.5p 0  30625.0p 0  30635.0p {vdd}  30687.5p {vdd}  30697.5p 0  30812.5p 0
+ 30822.5p {vdd}  31125.0p {vdd}  31135.0p 0  31187.5p 0  31197.5p {vdd}  31250.0p {vdd}
+ 31260.0p 0  31500.0p 0  31510.0p {vdd}  31687.5p {vdd}  31697.5p 0  31875.0p 0
+ 31885.0p {vdd}  31937.5p {vdd}  31947.5p 0  32062.5p 0  32072.5p {vdd}  32125.0p {vdd}
+ 32135.0p 0  32250.0p 0  32260.0p {vdd}  32375.0p {vdd}  32385.0p 0  32437.5p 0
+ 32447.5p {vdd}  32562.5p {vdd}  32572.5p 0  32625.0p 0  32635.0p {vdd}  32687.5p {vdd}
+ 32697.5p 0  32750.0p 0  32760.0p {vdd}  32875.0p {vdd}  32885.0p 0  32937.5p 0
+ 32947.5p {vdd}  33187.5p {vdd}  33197.5p 0  33250.0p 0  33260.0p {vdd}  33375.0p {vdd}
+ 33385.0p 0  33562.5p 0  33572.5p {vdd}  33687.5p {vdd}  33697.5p 0  33750.0p 0
+ 33760.0p {vdd}  33812.5p {vdd}  33822.5p 0  33937.5p 0  33947.5p {vdd}  34000.0p {vdd}
+ 34010.0p 0  34062.5p 0  34072.5p {vdd}  34250.0p {vdd}  34260.0p 0  34312.5p 0
+ 34322.5p {vdd}  34500.0p {vdd}  34510.0p 0  34625.0p 0  34635.0p {vdd}  34750.0p {vdd}
+ 34760.0p 0  34875.0p 0  34885.0p {vdd}  34937.5p {vdd}  34947.5p 0  35000.0p 0
+ 35010.0p {vdd}  35062.5p {vdd}  35072.5p 0  35125.0p 0  35135.0p {vdd}  35187.5p {vdd}
+ 35197.5p 0  35250.0p 0  35260.0p {vdd}  35687.5p {vdd}  35697.5p 0
+ )
xm  VBENCH  0  MSRC  M  bench_buf
xl  VBENCH  0  LSRC  L  bench_buf

* ------------------------------------------------------------------------------
* Current stage and pad load
* ------------------------------------------------------------------------------

xboost  VDD  VDDQ  0  M  L  EN  VBN  VBP
+ C0_0 C0_1 C0_2 C0_3 C0_4 C0_5 C0_6
+ C1_0 C1_1 C1_2 C1_3 C1_4 C1_5 C1_6
+ C2_0 C2_1 C2_2 C2_3 C2_4 C2_5 C2_6
+ C3_0 C3_1 C3_2 C3_3 C3_4 C3_5 C3_6
+ PAD  cm_boost

* driver and termination equivalent
rlow    PAD  0     50
rhigh   PAD  VDDQ  50
cpad    PAD  0     200f

.tran 1p 36.375n

.control
set noaskquit
run

* level 0 held
let held = -1
meas tran held avg v(PAD) from=15n to=19.5n

* bias ripple, second period
let vbn_worst = 0
let vbp_worst = 0
let windows = 0
foreach start 27.9375 29.0714 30.2054 31.3393 32.4732 33.6071 34.7411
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
meas tran top avg v(VDDQ) from=15n to=19.5n
let middle = (held + top / 2) / 2
let crossing = -1
meas tran crossing when v(PAD)=$&middle rise=1 from=20.1875n
let delay = crossing - 2.018750e-08
let stage_delay_ps = delay * 1e12

* level 0 in traffic, second period
let level0_sum = 0
let level0_count = 0
foreach index 0 1 2 4 5 7 8 11 14 16 19 28 29 32 35 45 54 56 64 65 67 68 71 74 79 87 92 95 97 109 112
  let from = 2.793750e-08 + ($index + 0.35) * 6.2500e-11 + delay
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
