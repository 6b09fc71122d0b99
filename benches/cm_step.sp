cm_step
* ------------------------------------------------------------------------------
* cm_step.sp  current-stage step per code at level 0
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
* Symbol and codes
* ------------------------------------------------------------------------------

* level 0 held
vm  MSRC  0  0
vl  LSRC  0  0
xm  VBENCH  0  MSRC  M  bench_buf
xl  VBENCH  0  LSRC  L  bench_buf

* codes, C0 set by the sweep
vc0_0  CS0_0  0  0
xc0_0  VBENCH  0  CS0_0  C0_0  bench_buf
vc0_1  CS0_1  0  0
xc0_1  VBENCH  0  CS0_1  C0_1  bench_buf
vc0_2  CS0_2  0  0
xc0_2  VBENCH  0  CS0_2  C0_2  bench_buf
vc0_3  CS0_3  0  0
xc0_3  VBENCH  0  CS0_3  C0_3  bench_buf
vc0_4  CS0_4  0  0
xc0_4  VBENCH  0  CS0_4  C0_4  bench_buf
vc0_5  CS0_5  0  0
xc0_5  VBENCH  0  CS0_5  C0_5  bench_buf
vc0_6  CS0_6  0  0
xc0_6  VBENCH  0  CS0_6  C0_6  bench_buf
vc1_0  CS1_0  0  0
xc1_0  VBENCH  0  CS1_0  C1_0  bench_buf
vc1_1  CS1_1  0  0
xc1_1  VBENCH  0  CS1_1  C1_1  bench_buf
vc1_2  CS1_2  0  0
xc1_2  VBENCH  0  CS1_2  C1_2  bench_buf
vc1_3  CS1_3  0  0
xc1_3  VBENCH  0  CS1_3  C1_3  bench_buf
vc1_4  CS1_4  0  0
xc1_4  VBENCH  0  CS1_4  C1_4  bench_buf
vc1_5  CS1_5  0  0
xc1_5  VBENCH  0  CS1_5  C1_5  bench_buf
vc1_6  CS1_6  0  0
xc1_6  VBENCH  0  CS1_6  C1_6  bench_buf
vc2_0  CS2_0  0  0
xc2_0  VBENCH  0  CS2_0  C2_0  bench_buf
vc2_1  CS2_1  0  0
xc2_1  VBENCH  0  CS2_1  C2_1  bench_buf
vc2_2  CS2_2  0  0
xc2_2  VBENCH  0  CS2_2  C2_2  bench_buf
vc2_3  CS2_3  0  0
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
* Current stage and pad
* ------------------------------------------------------------------------------

xboost  VDD  VDDQ  0  M  L  EN  VBN  VBP
+ C0_0 C0_1 C0_2 C0_3 C0_4 C0_5 C0_6
+ C1_0 C1_1 C1_2 C1_3 C1_4 C1_5 C1_6
+ C2_0 C2_1 C2_2 C2_3 C2_4 C2_5 C2_6
+ C3_0 C3_1 C3_2 C3_3 C3_4 C3_5 C3_6
+ PAD  cm_boost

* driver and termination equivalent
rlow    PAD    0     50
rhigh   PAD    VDDQ  50
cpad    PAD    0     200f

* forcing path, open until the full-scale runs
rforce  PAD    FORCE 1e12
vforce  FORCE  0     0.245

.control
set noaskquit
op
let supply = v(VDD)
set high = "$&supply"

* C0 magnitude sweep
set swept = 0
set step_min = 1e9
set step_max = -1e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let rest = $code
  foreach bit 0 1 2 3 4 5
    let drive = (rest - 2 * floor(rest / 2)) * $high
    alter vc0_$bit dc = $&drive
    let rest = floor(rest / 2)
  end
  destroy all
  op
  let level = v(PAD)
  if $code > 0
    let step = ($previous - level) * 1000
    set step_$code = "$&step"
    if step < $step_min
      set step_min = "$&step"
    end
    if step > $step_max
      set step_max = "$&step"
    end
  end
  set previous = "$&level"
  let counter = $swept + 1
  set swept = "$&counter"
end

echo "step_code1_mv = $step_1"
echo "step_code32_mv = $step_32"
echo "step_code63_mv = $step_63"
echo "step_min_mv = $step_min"
echo "step_max_mv = $step_max"
echo "level0_code63_v = $previous"
echo "codes_swept = $swept"

* full scale and output resistance, pad forced
alter rlow 1e12
alter rhigh 1e12
alter rforce 0.1
set forced = 0
foreach force 0.235 0.255 0.245
  alter vforce dc = $force
  destroy all
  op
  let current = -i(vforce)
  let pad = v(PAD)
  set current_$force = "$&current"
  set pad_$force = "$&pad"
  let counter = $forced + 1
  set forced = "$&counter"
end
let full_scale_ma = $current_0.245 * 1000
let rout_level0_ohm = ($pad_0.255 - $pad_0.235) / ($current_0.255 - $current_0.235)
echo "full_scale_ma = $&full_scale_ma"
echo "full_scale_pad_v = $pad_0.245"
echo "rout_level0_ohm = $&rout_level0_ohm"
echo "forced_points = $forced"
.endc

.end
