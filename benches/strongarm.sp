strongarm bench: decisions, clock-to-Q and reference kickback on the lane's clock path
* ------------------------------------------------------------------------------
* strongarm.sp  slicer against a vref_dac reference, clocked through phase_dly
* ------------------------------------------------------------------------------

.include spice/bench_drivers.sp

* Pad level around which the overdrive steps, set from the quiet reference in
* an operating point run before the transient
.param vmid=0.45

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDD    VDD    0  {vdd}
VDDQ   VDDQ   0  {vdd}
VBENCH VBENCH 0  {vdd}
VSS    VSS    0  0
VHIGH  HIGH   0  {vdd}
.option klu

* ------------------------------------------------------------------------------
* Clock path of one phase: 4 GHz source, phase_dly at mid code, three slicers
* ------------------------------------------------------------------------------
* The source rises at 160 ps + 250 ps n. With the phase_dly delay of 170 to
* 280 ps over the corners at code 64, clock rise n lands 70 to 180 ps into
* pad bit n.
VCKSRC CKSRC 0 PULSE(0 {vdd} 152p 15p 15p 110p 250p)
XCKBUF VBENCH VSS CKSRC CKIN bench_buf
XDLY   VDD VSS CKIN VSS VSS VSS VSS VSS VSS CODE7 CK phase_dly

* ------------------------------------------------------------------------------
* References: the slicer's own at code 128, a quiet copy and the end codes
* ------------------------------------------------------------------------------
XB0   VBENCH VSS VSS  CODE0 bench_buf
XB7   VBENCH VSS HIGH CODE7 bench_buf
XDAC  VDDQ VSS CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE7 VREF    vref_dac
XCOPY VDDQ VSS CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE7 QUIET   vref_dac
XLOW  VDDQ VSS CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 VREF0   vref_dac
XTOP  VDDQ VSS CODE7 CODE7 CODE7 CODE7 CODE7 CODE7 CODE7 CODE7 VREF255 vref_dac

* ------------------------------------------------------------------------------
* Pad: overdrive steps around vmid, 25 ohm and 200 fF
* ------------------------------------------------------------------------------
* Bit n spans 250 ps n + 10 ps to 250 ps (n + 1) + 10 ps; bit 0 is a lead-in.
VPAD   PADSRC 0 PWL(
+ 0p    {vmid-0.010}  250p  {vmid-0.010}  260p  {vmid+0.010}  500p  {vmid+0.010}
+ 510p  {vmid-0.010}  750p  {vmid-0.010}  760p  {vmid+0.010}  1000p {vmid+0.010}
+ 1010p {vmid-0.002}   1250p {vmid-0.002}   1260p {vmid+0.002}   1500p {vmid+0.002}
+ 1510p {vmid-0.010}  1750p {vmid-0.010}  1760p {vmid+0.002}   2000p {vmid+0.002}
+ 2010p {vmid-0.002}   2250p {vmid-0.002}   2260p {vmid+0.010}  2500p {vmid+0.010}
+ 2510p {vmid-0.002}   2750p {vmid-0.002}   2760p {vmid+0.002}   3000p {vmid+0.002}
+ 3010p {vmid-0.010}  3250p {vmid-0.010}  3260p {vmid+0.010}  3500p {vmid+0.010}
+ 3510p {vmid-0.002}   3750p {vmid-0.002}   3760p {vmid-0.002}   4000p {vmid-0.002}
+ 4010p {vmid+0.002}   4250p {vmid+0.002}   4260p {vmid+0.002} )
RPAD   PADSRC INP 25
CPAD   INP    0   200f

* ------------------------------------------------------------------------------
* Slicers of the phase, each on the pad against its own reference
* ------------------------------------------------------------------------------
XSA   VDD VSS CK INP VREF    OUTP OUTN strongarm
XSB   VDD VSS CK INP VREF0   OBP  OBN  strongarm
XSC   VDD VSS CK INP VREF255 OCP  OCN  strongarm
XLDP  VBENCH VSS OUTP LOADP bench_buf
XLDN  VBENCH VSS OUTN LOADN bench_buf

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point: the pad steps around the quiet reference
* ------------------------------------------------------------------------------
op
let middle = v(QUIET)
echo vref_code128_v = $&middle
let code0 = v(VREF0)
let code255 = v(VREF255)
echo vref_code0_v = $&code0
echo vref_code255_v = $&code255
alterparam vmid = $&middle
reset
* the last decision is read 150 ps after clock rise 16, at 4.35 ns at ss_hot
tran 1p 4.45n

* ------------------------------------------------------------------------------
* Decisions, 150 ps after each clock rise
* ------------------------------------------------------------------------------
* Clock rise n takes pad bit n. Each decision is read 150 ps after its clock
* edge, when the slicer is already in reset, so a late decision or a lost
* hold counts as wrong.
let half = v(VDD)[0] / 2
let low = v(VDD)[0] * 0.1
let high = v(VDD)[0] * 0.9
compose positive values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1
let cycles = length(positive)
let correct = 0
let sampled = 0
let edge_max = 0
let edges = 0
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
  let t_low = -1
  let t_high = -1
  meas tran t_low when v(CK)=$&low rise=$n
  meas tran t_high when v(CK)=$&high rise=$n
  if t_low > 0 & t_high > t_low
    let edges = edges + 1
    let edge_max = max(edge_max, (t_high - t_low)*1e12)
  end
end
echo "decisions_correct = $&correct"
echo "decisions_total = $&cycles"
echo "decisions_sampled = $&sampled"
echo "ck_edges_measured = $&edges"
if edges = 16
  echo "ck_edge_ps = $&edge_max"
else
  echo "error: ck_edge_ps not measured"
end

* ------------------------------------------------------------------------------
* Clock to OUTP rising, worst case of each overdrive
* ------------------------------------------------------------------------------
* OUTP rises at +10 mV on clocks 3, 9 and 13 and at +2 mV on clocks 5 and 11.
* A figure is printed only when every one of its edges was found, because a
* missing edge would otherwise leave a short delay in place. An edge later
* than 200 ps belongs to the next cycle and is not counted.
let delay = 0
let found = 0
foreach n 3 9 13
  let tck = -1
  meas tran tck when v(CK)=$&half rise=$n
  let tq = -1
  if tck > 0
    let tstart = tck - 20p
    meas tran tq trig v(CK) val=$&half rise=1 td=$&tstart targ v(OUTP) val=$&half rise=1 td=$&tstart
  end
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
foreach n 5 11
  let tck = -1
  meas tran tck when v(CK)=$&half rise=$n
  let tq = -1
  if tck > 0
    let tstart = tck - 20p
    meas tran tq trig v(CK) val=$&half rise=1 td=$&tstart targ v(OUTP) val=$&half rise=1 td=$&tstart
  end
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
* Kickback
* ------------------------------------------------------------------------------
let kick = abs(v(VREF) - v(QUIET))
let kickmv = vecmax(kick) * 1e3
echo "vref_kickback_mv = $&kickmv"
echo strongarm_done
.endc
.end
