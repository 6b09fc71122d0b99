strongarm bench: decisions, clock-to-Q and reference kickback at 4 GHz
* ------------------------------------------------------------------------------
* strongarm.sp  slicer against a vref_dac reference at 4 GHz
* ------------------------------------------------------------------------------

.include spice/bench_drivers.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDD    VDD    0  {vdd}
VDDQ   VDDQ   0  {vdd}
VBENCH VBENCH 0  {vdd}
VSS    VSS    0  0

* ------------------------------------------------------------------------------
* Clock, 4 GHz, rising at 100 ps + 250 ps n
* ------------------------------------------------------------------------------
VCKSRC CKSRC 0 PULSE(0 {vdd} 92p 15p 15p 110p 250p)
XCKBUF VBENCH VSS CKSRC CK bench_buf

* ------------------------------------------------------------------------------
* Reference at code 128 and a quiet copy
* ------------------------------------------------------------------------------
VHIGH HIGH 0 {vdd}
XB0 VBENCH VSS VSS  CODE0 bench_buf
XB7 VBENCH VSS HIGH CODE7 bench_buf
XDAC  VDDQ VSS CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE7 VREF  vref_dac
XCOPY VDDQ VSS CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE7 QUIET vref_dac

* end codes
XLOW  VDDQ VSS CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 VREF0   vref_dac
XTOP  VDDQ VSS CODE7 CODE7 CODE7 CODE7 CODE7 CODE7 CODE7 CODE7 VREF255 vref_dac

* ------------------------------------------------------------------------------
* Pad: quiet reference plus overdrive, 25 ohm and 200 fF
* ------------------------------------------------------------------------------
* The pad follows the unloaded copy of the reference, so any shift of VREF
* from kickback shows up as lost overdrive instead of being tracked.
ECOPY  PADMID 0 QUIET 0 1
VSTEP  PADSRC PADMID PWL(
+ 0p    -10m   250p  -10m   260p   10m   500p   10m
+ 510p   -2m   750p   -2m   760p    2m  1000p    2m
+ 1010p -10m  1250p  -10m  1260p    2m  1500p    2m
+ 1510p  -2m  1750p   -2m  1760p   10m  2000p   10m
+ 2010p  -2m  2250p   -2m  2260p    2m  2500p    2m
+ 2510p -10m  2750p  -10m  2760p   10m  3000p   10m
+ 3010p  -2m  3250p   -2m  3260p   -2m  3500p   -2m
+ 3510p   2m  3750p    2m  3760p    2m )
RPAD   PADSRC INP 25
CPAD   INP    0   200f

* ------------------------------------------------------------------------------
* Slicer and its output loads
* ------------------------------------------------------------------------------
XSA   VDD VSS CK INP VREF OUTP OUTN strongarm
XLDP  VBENCH VSS OUTP LOADP bench_buf
XLDN  VBENCH VSS OUTN LOADN bench_buf

.tran 0.5p 4.1n 0 1p

.control
run

* ------------------------------------------------------------------------------
* Decisions, 150 ps after each clock rise
* ------------------------------------------------------------------------------
* Each decision is read 150 ps after its clock edge, when the slicer is
* already in reset, so a late decision or a lost hold counts as wrong.
let half = v(VDD)[0] / 2
compose positive values 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 1
let cycles = length(positive)
let correct = 0
let sampled = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let tck = -1
  meas tran tck when v(CK)=$&half rise=$n
  if tck > 0
    let tsample = tck + 150p
    let vout = -1
    meas tran vout find v(OUTP) at=$&tsample
    if vout > -1
      let sampled = sampled + 1
      let k = $n - 1
      let got = vout gt half
      let correct = correct + (positive[k] eq got)
    end
  end
end
echo "decisions_correct = $&correct"
echo "decisions_total = $&cycles"
echo "decisions_sampled = $&sampled"

* ------------------------------------------------------------------------------
* Clock to OUTP rising, worst case of each overdrive
* ------------------------------------------------------------------------------
* OUTP rises at +10 mV in cycles 2, 8 and 12 and at +2 mV in cycles 4 and 6.
* A figure is printed only when every one of its edges was found, because a
* missing edge would otherwise leave a short delay in place. An edge later
* than 200 ps belongs to the next cycle and is not counted.
let delay = 0
let found = 0
foreach n 2 8 12
  let tstart = ($n - 1) * 250p + 40p
  let tq = -1
  meas tran tq trig v(CK) val=$&half rise=1 td=$&tstart targ v(OUTP) val=$&half rise=1 td=$&tstart
  if tq > 0
    if tq < 200p
      let delay = max(delay, tq)
      let found = found + 1
    end
  end
end
echo "clk_to_q_10mv_count = $&found"
if found = 3
  let delayps = delay * 1e12
  echo "clk_to_q_10mv_ps = $&delayps"
else
  echo "error: clk_to_q_10mv_ps not measured"
end

let delay = 0
let found = 0
foreach n 4 6
  let tstart = ($n - 1) * 250p + 40p
  let tq = -1
  meas tran tq trig v(CK) val=$&half rise=1 td=$&tstart targ v(OUTP) val=$&half rise=1 td=$&tstart
  if tq > 0
    if tq < 200p
      let delay = max(delay, tq)
      let found = found + 1
    end
  end
end
echo "clk_to_q_2mv_count = $&found"
if found = 2
  let delayps = delay * 1e12
  echo "clk_to_q_2mv_ps = $&delayps"
else
  echo "error: clk_to_q_2mv_ps not measured"
end

* ------------------------------------------------------------------------------
* Kickback and end codes
* ------------------------------------------------------------------------------
let kick = abs(v(VREF) - v(QUIET))
let kickmv = vecmax(kick) * 1e3
echo "vref_kickback_mv = $&kickmv"

let code0 = v(VREF0)[0]
let code255 = v(VREF255)[0]
echo "vref_code0_v = $&code0"
echo "vref_code255_v = $&code255"
.endc
.end
