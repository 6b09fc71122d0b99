strobe bench: forwarded strobe to four trimmed phases
* ------------------------------------------------------------------------------
* strobe.sp  phase spacing of the strobe path, before and after trim
* ------------------------------------------------------------------------------

.include spice/bench_drivers.sp
.include spice/channel.sp

.param code0=32 code1=32 code2=32 code3=32

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDD     VDD     0   {vdd}
VBENCH  VBENCH  0   {vdd}
VHALF   HALF    0   {vdd/2}

* ------------------------------------------------------------------------------
* Strobe source
* ------------------------------------------------------------------------------
* A POD-like bench driver: bench_buf edges into a wide inverter and 40 ohm, so
* that each line leaves the source at about 50 ohm and swings from about
* 0.35 V to VDD against the 50 ohm termination in strobe_rx.
VCKT    CKT     0   pulse(0 {vdd} 0 20p 20p 105p 250p)
VCKC    CKC     0   pulse({vdd} 0 0 20p 20p 105p 250p)
XBT1    VBENCH  0   CKT     PRET1   bench_buf
XBT2    VBENCH  0   PRET1   PRET2   bench_buf_strong
NPT     DRVT    PRET2   VBENCH  VBENCH  pmos_rvt nfin=600
NNT     DRVT    PRET2   0       0       nmos_rvt nfin=400
RST     DRVT    WCK_T   40
XBC1    VBENCH  0   CKC     PREC1   bench_buf
XBC2    VBENCH  0   PREC1   PREC2   bench_buf_strong
NPC     DRVC    PREC2   VBENCH  VBENCH  pmos_rvt nfin=600
NNC     DRVC    PREC2   0       0       nmos_rvt nfin=400
RSC     DRVC    WCK_C   40

* Strobe trace of the channel model, 200 fF pads at both ends
CPADT1  WCK_T   0   200f
CPADC1  WCK_C   0   200f
XTRACE  WCK_T   WCK_C   WCKT_RX WCKC_RX 0   wck_trace
CPADT2  WCKT_RX 0   200f
CPADC2  WCKC_RX 0   200f

* ------------------------------------------------------------------------------
* Strobe path
* ------------------------------------------------------------------------------
XRX     VDD 0 WCKT_RX WCKC_RX STP STN strobe_rx
XQGEN   VDD 0 STP STN P0 P1 P2 P3 strobe_qgen

XDLY0   VDD 0 P0 A0_0 A0_1 A0_2 A0_3 A0_4 A0_5 CK0 phase_dly
XDLY1   VDD 0 P1 A1_0 A1_1 A1_2 A1_3 A1_4 A1_5 CK1 phase_dly
XDLY2   VDD 0 P2 A2_0 A2_1 A2_2 A2_3 A2_4 A2_5 CK2 phase_dly
XDLY3   VDD 0 P3 A3_0 A3_1 A3_2 A3_3 A3_4 A3_5 CK3 phase_dly

* Three slicers on each phase, inputs held near a reference
VINP    SLP     0   {vdd-0.15}
VINN    SLN     0   {vdd-0.16}
XSL00   VDD 0 CK0 SLP SLN SO00 SN00 strongarm
XSL01   VDD 0 CK0 SLP SLN SO01 SN01 strongarm
XSL02   VDD 0 CK0 SLP SLN SO02 SN02 strongarm
XSL10   VDD 0 CK1 SLP SLN SO10 SN10 strongarm
XSL11   VDD 0 CK1 SLP SLN SO11 SN11 strongarm
XSL12   VDD 0 CK1 SLP SLN SO12 SN12 strongarm
XSL20   VDD 0 CK2 SLP SLN SO20 SN20 strongarm
XSL21   VDD 0 CK2 SLP SLN SO21 SN21 strongarm
XSL22   VDD 0 CK2 SLP SLN SO22 SN22 strongarm
XSL30   VDD 0 CK3 SLP SLN SO30 SN30 strongarm
XSL31   VDD 0 CK3 SLP SLN SO31 SN31 strongarm
XSL32   VDD 0 CK3 SLP SLN SO32 SN32 strongarm

* ------------------------------------------------------------------------------
* Delay codes, bit k of code q on A q_k
* ------------------------------------------------------------------------------
VA0_0   A0_0    0   {vdd*(floor(code0/1)-2*floor(code0/2))}
VA0_1   A0_1    0   {vdd*(floor(code0/2)-2*floor(code0/4))}
VA0_2   A0_2    0   {vdd*(floor(code0/4)-2*floor(code0/8))}
VA0_3   A0_3    0   {vdd*(floor(code0/8)-2*floor(code0/16))}
VA0_4   A0_4    0   {vdd*(floor(code0/16)-2*floor(code0/32))}
VA0_5   A0_5    0   {vdd*(floor(code0/32)-2*floor(code0/64))}
VA1_0   A1_0    0   {vdd*(floor(code1/1)-2*floor(code1/2))}
VA1_1   A1_1    0   {vdd*(floor(code1/2)-2*floor(code1/4))}
VA1_2   A1_2    0   {vdd*(floor(code1/4)-2*floor(code1/8))}
VA1_3   A1_3    0   {vdd*(floor(code1/8)-2*floor(code1/16))}
VA1_4   A1_4    0   {vdd*(floor(code1/16)-2*floor(code1/32))}
VA1_5   A1_5    0   {vdd*(floor(code1/32)-2*floor(code1/64))}
VA2_0   A2_0    0   {vdd*(floor(code2/1)-2*floor(code2/2))}
VA2_1   A2_1    0   {vdd*(floor(code2/2)-2*floor(code2/4))}
VA2_2   A2_2    0   {vdd*(floor(code2/4)-2*floor(code2/8))}
VA2_3   A2_3    0   {vdd*(floor(code2/8)-2*floor(code2/16))}
VA2_4   A2_4    0   {vdd*(floor(code2/16)-2*floor(code2/32))}
VA2_5   A2_5    0   {vdd*(floor(code2/32)-2*floor(code2/64))}
VA3_0   A3_0    0   {vdd*(floor(code3/1)-2*floor(code3/2))}
VA3_1   A3_1    0   {vdd*(floor(code3/2)-2*floor(code3/4))}
VA3_2   A3_2    0   {vdd*(floor(code3/4)-2*floor(code3/8))}
VA3_3   A3_3    0   {vdd*(floor(code3/8)-2*floor(code3/16))}
VA3_4   A3_4    0   {vdd*(floor(code3/16)-2*floor(code3/32))}
VA3_5   A3_5    0   {vdd*(floor(code3/32)-2*floor(code3/64))}

* ------------------------------------------------------------------------------
* Runs: codes at 32, all at 40 for the step, trim, and one refinement
* ------------------------------------------------------------------------------
.control
set num_threads=1
let period = 250e-12
let target = 62.5e-12
setplot const
let codes = vector(4)*0 + 32
let spacing = vector(4)
let errors = vector(4)
let edges = vector(4)
let edges_ref = vector(4)
let counted = 0
let run = 0
let best_abs = vector(4)*0 + 1
let best_codes = vector(4)*0 + 32

while run lt 5
  if run eq 1
    let codes = vector(4)*0 + 40
  end
  let c0 = codes[0]
  let c1 = codes[1]
  let c2 = codes[2]
  let c3 = codes[3]
  alterparam code0 = $&c0
  alterparam code1 = $&c1
  alterparam code2 = $&c2
  alterparam code3 = $&c3
  reset
  tran 0.5p 4.3n

  * Rising edges after 3.5 ns, once the self-biased limiters have settled
  let t0 = -1
  let t1 = -1
  let t2 = -1
  let t3 = -1
  meas tran t0 when v(ck0)=v(half) rise=1 td=3.5n
  meas tran t1 when v(ck1)=v(half) rise=1 td=3.5n
  meas tran t2 when v(ck2)=v(half) rise=1 td=3.5n
  meas tran t3 when v(ck3)=v(half) rise=1 td=3.5n
  let found = (t0 gt 0) + (t1 gt 0) + (t2 gt 0) + (t3 gt 0)
  let const.counted = const.counted + found
  let const.edges[0] = t0
  let const.edges[1] = t1
  let const.edges[2] = t2
  let const.edges[3] = t3
  echo run $&const.run found $&found edges $&const.edges
  setplot const

  * Spacing q is from phase q to phase q+1, wrapped into one period
  let q = 0
  while q lt 4
    let next = q + 1 - 4*floor((q + 1)/4)
    let gap = edges[next] - edges[q]
    let spacing[q] = gap - period*floor(gap/period)
    let errors[q] = spacing[q] - target
    let q = q + 1
  end
  echo run $&run errors $&errors codes $&codes

  * Best code of each phase so far, by its position against phase 0
  if run ne 1
    let q = 1
    while q lt 4
      let offset = edges[q] - edges[0] - q*target
      let offset = offset - period*floor((offset + period/2)/period)
      if abs(offset) lt best_abs[q]
        let best_abs[q] = abs(offset)
        let best_codes[q] = codes[q]
      end
      let q = q + 1
    end
  end

  if run eq 0
    let before = errors
    let before_spacing = spacing
    let edges_ref = edges
    let before_edges = edges
  end

  * Step: the mean delay change from code 32 to 40, over eight codes
  if run eq 1
    let shift = edges - edges_ref
    let shift = shift - period*floor((shift + period/2)/period)
    let step = mean(shift)/8
    let codes = vector(4)*0 + 32
    let edges = before_edges
  end

  * Phase 0 stays put, every other phase moves to q x 62.5 ps after it
  if run gt 0 & run lt 3
    let q = 1
    while q lt 4
      let offset = edges[q] - edges[0] - q*target
      let offset = offset - period*floor((offset + period/2)/period)
      let codes[q] = codes[q] - floor(offset/step + 0.5)
      let codes[q] = codes[q]*(codes[q] ge 0)*(codes[q] le 63) + 63*(codes[q] gt 63)
      let q = q + 1
    end
  end
  * The last run takes the best code found for each phase
  if run eq 3
    let codes = best_codes
  end
  let run = run + 1
end

let errors_abs = abs(errors)
let before_abs = abs(before)
echo edges_counted = $&counted
let s01 = before_spacing[0]*1e12
let s12 = before_spacing[1]*1e12
let s23 = before_spacing[2]*1e12
let s30 = before_spacing[3]*1e12
echo spacing01_ps = $&s01
echo spacing12_ps = $&s12
echo spacing23_ps = $&s23
echo spacing30_ps = $&s30
let value = vecmax(before_abs)*1e12
echo spacing_error_max_ps = $&value
let value = step*1e12
echo step_ps = $&value
let c0 = codes[0]
let c1 = codes[1]
let c2 = codes[2]
let c3 = codes[3]
echo trim_code0 = $&c0
echo trim_code1 = $&c1
echo trim_code2 = $&c2
echo trim_code3 = $&c3
let value = vecmax(errors_abs)*1e12
echo trimmed_spacing_error_max_ps = $&value
.endc

.end
