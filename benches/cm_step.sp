cm_step
* ------------------------------------------------------------------------------
* cm_step.sp  current-stage step per branch code at level 0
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
* Every operating point of this deck ends in gmin stepping, because the first
* Newton pass meets a singular matrix, so the direct pass is skipped.
.option rshunt=1e9 klu noopiter
ven     ENSRC   0  {vdd}
xen     VBENCH  0  ENSRC  EN  bench_buf
xbias   VDD  0  IREF  EN  VBN  VBP  cm_bias

* ------------------------------------------------------------------------------
* Symbol and codes
* ------------------------------------------------------------------------------

* level 0 held: every branch conducts
vm  MSRC  0  0
vl  LSRC  0  0
xm  VBENCH  0  MSRC  M  bench_buf
xl  VBENCH  0  LSRC  L  bench_buf

* Branch codes, set by the sweeps. Static codes go straight to the pins, as
* the lane ties them, because a buffer adds devices to every operating point
* and nothing at DC.
vb0_0  B0_0  0  0
vb0_1  B0_1  0  0
vb0_2  B0_2  0  0
vb0_3  B0_3  0  0
vb0_4  B0_4  0  0
vb0_5  B0_5  0  0
vb0_6  B0_6  0  0
vb1_0  B1_0  0  0
vb1_1  B1_1  0  0
vb1_2  B1_2  0  0
vb1_3  B1_3  0  0
vb1_4  B1_4  0  0
vb1_5  B1_5  0  0
vb1_6  B1_6  0  0
vb2_0  B2_0  0  0
vb2_1  B2_1  0  0
vb2_2  B2_2  0  0
vb2_3  B2_3  0  0
vb2_4  B2_4  0  0
vb2_5  B2_5  0  0
vb2_6  B2_6  0  0

* ------------------------------------------------------------------------------
* Current stage and pad
* ------------------------------------------------------------------------------

xboost  VDD  VDDQ  0  M  L  EN  VBN  VBP
+ B0_0 B0_1 B0_2 B0_3 B0_4 B0_5 B0_6
+ B1_0 B1_1 B1_2 B1_3 B1_4 B1_5 B1_6
+ B2_0 B2_1 B2_2 B2_3 B2_4 B2_5 B2_6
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
* every code at zero, the first point of all three branches
op
let supply = v(VDD)
set high = "$&supply"
let level = v(PAD)
set zero = "$&level"

* Branch 0 steps through all 64 sink codes. Branches 1 and 2 are the same
* cell, so they take the codes on both sides of every carry, where a binary
* stage makes its largest and smallest steps. A step is counted only
* between adjacent codes.
set swept = 0
set step_min = 1e9
set step_max = -1e9

* branch 0: codes 0 to 63
set previous = $zero
set next = 1
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let rest = $code
  let drive = (rest - 2 * floor(rest / 2)) * $high
  alter vb0_0 dc = $&drive
  let rest = floor(rest / 2)
  let drive = (rest - 2 * floor(rest / 2)) * $high
  alter vb0_1 dc = $&drive
  let rest = floor(rest / 2)
  let drive = (rest - 2 * floor(rest / 2)) * $high
  alter vb0_2 dc = $&drive
  let rest = floor(rest / 2)
  let drive = (rest - 2 * floor(rest / 2)) * $high
  alter vb0_3 dc = $&drive
  let rest = floor(rest / 2)
  let drive = (rest - 2 * floor(rest / 2)) * $high
  alter vb0_4 dc = $&drive
  let rest = floor(rest / 2)
  let drive = (rest - 2 * floor(rest / 2)) * $high
  alter vb0_5 dc = $&drive
  let rest = floor(rest / 2)
  op
  let level = v(PAD)
  if $code = $next
    let step = ($previous - level) * 1000
    if step < $step_min
      set step_min = "$&step"
    end
    if step > $step_max
      set step_max = "$&step"
    end
    let counter = $swept + 1
    set swept = "$&counter"
  end
  let following = $code + 1
  set next = "$&following"
  set previous = "$&level"
end
echo "branch0_code63_pad_v = $previous"
alter vb0_0 dc = 0
alter vb0_1 dc = 0
alter vb0_2 dc = 0
alter vb0_3 dc = 0
alter vb0_4 dc = 0
alter vb0_5 dc = 0

* branch 1: codes 0 1 2 3 4 7 8 15 16 31 32 62 63
set previous = $zero
set next = 1
foreach code 1 2 3 4 7 8 15 16 31 32 62 63
  let rest = $code
  let drive = (rest - 2 * floor(rest / 2)) * $high
  alter vb1_0 dc = $&drive
  let rest = floor(rest / 2)
  let drive = (rest - 2 * floor(rest / 2)) * $high
  alter vb1_1 dc = $&drive
  let rest = floor(rest / 2)
  let drive = (rest - 2 * floor(rest / 2)) * $high
  alter vb1_2 dc = $&drive
  let rest = floor(rest / 2)
  let drive = (rest - 2 * floor(rest / 2)) * $high
  alter vb1_3 dc = $&drive
  let rest = floor(rest / 2)
  let drive = (rest - 2 * floor(rest / 2)) * $high
  alter vb1_4 dc = $&drive
  let rest = floor(rest / 2)
  let drive = (rest - 2 * floor(rest / 2)) * $high
  alter vb1_5 dc = $&drive
  let rest = floor(rest / 2)
  op
  let level = v(PAD)
  if $code = $next
    let step = ($previous - level) * 1000
    if step < $step_min
      set step_min = "$&step"
    end
    if step > $step_max
      set step_max = "$&step"
    end
    let counter = $swept + 1
    set swept = "$&counter"
  end
  let following = $code + 1
  set next = "$&following"
  set previous = "$&level"
end
echo "branch1_code63_pad_v = $previous"
alter vb1_0 dc = 0
alter vb1_1 dc = 0
alter vb1_2 dc = 0
alter vb1_3 dc = 0
alter vb1_4 dc = 0
alter vb1_5 dc = 0

* branch 2: codes 0 1 2 3 4 7 8 15 16 31 32 62 63
set previous = $zero
set next = 1
foreach code 1 2 3 4 7 8 15 16 31 32 62 63
  let rest = $code
  let drive = (rest - 2 * floor(rest / 2)) * $high
  alter vb2_0 dc = $&drive
  let rest = floor(rest / 2)
  let drive = (rest - 2 * floor(rest / 2)) * $high
  alter vb2_1 dc = $&drive
  let rest = floor(rest / 2)
  let drive = (rest - 2 * floor(rest / 2)) * $high
  alter vb2_2 dc = $&drive
  let rest = floor(rest / 2)
  let drive = (rest - 2 * floor(rest / 2)) * $high
  alter vb2_3 dc = $&drive
  let rest = floor(rest / 2)
  let drive = (rest - 2 * floor(rest / 2)) * $high
  alter vb2_4 dc = $&drive
  let rest = floor(rest / 2)
  let drive = (rest - 2 * floor(rest / 2)) * $high
  alter vb2_5 dc = $&drive
  let rest = floor(rest / 2)
  op
  let level = v(PAD)
  if $code = $next
    let step = ($previous - level) * 1000
    if step < $step_min
      set step_min = "$&step"
    end
    if step > $step_max
      set step_max = "$&step"
    end
    let counter = $swept + 1
    set swept = "$&counter"
  end
  let following = $code + 1
  set next = "$&following"
  set previous = "$&level"
end
echo "branch2_code63_pad_v = $previous"
alter vb2_0 dc = 0
alter vb2_1 dc = 0
alter vb2_2 dc = 0
alter vb2_3 dc = 0
alter vb2_4 dc = 0
alter vb2_5 dc = 0

echo "step_min_mv = $step_min"
echo "step_max_mv = $step_max"
echo "steps_measured = $swept"

* full scale of each branch and output resistance, pad forced
alter rlow 1e12
alter rhigh 1e12
alter rforce 0.1
set forced = 0
set full_min = 1e9

alter vb0_0 dc = $high
alter vb0_1 dc = $high
alter vb0_2 dc = $high
alter vb0_3 dc = $high
alter vb0_4 dc = $high
alter vb0_5 dc = $high
foreach force 0.235 0.255 0.245
  alter vforce dc = $force
  op
  let current = -i(vforce)
  set current_$force = "$&current"
  let counter = $forced + 1
  set forced = "$&counter"
end
let full_ma = $current_0.245 * 1000
let rout_ohm = 0.02 / ($current_0.255 - $current_0.235)
echo "branch0_full_scale_ma = $&full_ma"
echo "branch0_rout_ohm = $&rout_ohm"
if full_ma < $full_min
  set full_min = "$&full_ma"
end
alter vb0_0 dc = 0
alter vb0_1 dc = 0
alter vb0_2 dc = 0
alter vb0_3 dc = 0
alter vb0_4 dc = 0
alter vb0_5 dc = 0

alter vb1_0 dc = $high
alter vb1_1 dc = $high
alter vb1_2 dc = $high
alter vb1_3 dc = $high
alter vb1_4 dc = $high
alter vb1_5 dc = $high
foreach force 0.235 0.255 0.245
  alter vforce dc = $force
  op
  let current = -i(vforce)
  set current_$force = "$&current"
  let counter = $forced + 1
  set forced = "$&counter"
end
let full_ma = $current_0.245 * 1000
let rout_ohm = 0.02 / ($current_0.255 - $current_0.235)
echo "branch1_full_scale_ma = $&full_ma"
echo "branch1_rout_ohm = $&rout_ohm"
if full_ma < $full_min
  set full_min = "$&full_ma"
end
alter vb1_0 dc = 0
alter vb1_1 dc = 0
alter vb1_2 dc = 0
alter vb1_3 dc = 0
alter vb1_4 dc = 0
alter vb1_5 dc = 0

alter vb2_0 dc = $high
alter vb2_1 dc = $high
alter vb2_2 dc = $high
alter vb2_3 dc = $high
alter vb2_4 dc = $high
alter vb2_5 dc = $high
foreach force 0.235 0.255 0.245
  alter vforce dc = $force
  op
  let current = -i(vforce)
  set current_$force = "$&current"
  let counter = $forced + 1
  set forced = "$&counter"
end
let full_ma = $current_0.245 * 1000
let rout_ohm = 0.02 / ($current_0.255 - $current_0.235)
echo "branch2_full_scale_ma = $&full_ma"
echo "branch2_rout_ohm = $&rout_ohm"
if full_ma < $full_min
  set full_min = "$&full_ma"
end
alter vb2_0 dc = 0
alter vb2_1 dc = 0
alter vb2_2 dc = 0
alter vb2_3 dc = 0
alter vb2_4 dc = 0
alter vb2_5 dc = 0

echo "full_scale_ma = $full_min"
echo "forced_points = $forced"
.endc

.end
