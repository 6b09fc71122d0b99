strobe bench: forwarded strobe to four trimmed phases
* ------------------------------------------------------------------------------
* strobe.sp  phase spacing of the strobe path, before and after trim
* ------------------------------------------------------------------------------

.include spice/bench_drivers.sp
.include spice/channel.sp

* With no differential input the limiters sit at their trip points, and the
* operating point at ff_cold failed without a 1 Gohm shunt on every node,
* which draws under 1 nA.
.option rshunt=1e9

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDD     VDD     0   {vdd}
VBENCH  VBENCH  0   {vdd}

* ------------------------------------------------------------------------------
* Strobe source
* ------------------------------------------------------------------------------
* A POD-like bench driver: bench_buf edges into a wide inverter and 40 ohm, so
* that each line leaves the source at about 50 ohm and swings from about
* 0.35 V to VDD against the 50 ohm termination in strobe_rx. Both lines start
* high at the POD idle level, so the operating point sees no differential
* input. The true line starts toggling at once and the complement 125 ps
* later.
VCKT    CKT     0   pulse(0 {vdd} 0p   20p 20p 105p 250p)
VCKC    CKC     0   pulse(0 {vdd} 125p 20p 20p 105p 250p)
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

XDLY0   VDD 0 P0 A0_0 A0_1 A0_2 A0_3 A0_4 A0_5 A0_6 CK0 phase_dly
XDLY1   VDD 0 P1 A1_0 A1_1 A1_2 A1_3 A1_4 A1_5 A1_6 CK1 phase_dly
XDLY2   VDD 0 P2 A2_0 A2_1 A2_2 A2_3 A2_4 A2_5 A2_6 CK2 phase_dly
XDLY3   VDD 0 P3 A3_0 A3_1 A3_2 A3_3 A3_4 A3_5 A3_6 CK3 phase_dly

* Three slicers on each phase, inputs held near a reference
VINP    SLP     0   {vdd-0.15}
VINN    SLN     0   {vdd-0.16}
* The three slicers of a phase see the same clock and inputs, so one unit of
* weight 3 stands for them (build/units.sp, as in the phase_dly bench).
.include build/units.sp
XSL0    VDD 0 CK0 SLP SLN SO0 SN0 strongarm_unit weight=3
XSL1    VDD 0 CK1 SLP SLN SO1 SN1 strongarm_unit weight=3
XSL2    VDD 0 CK2 SLP SLN SO2 SN2 strongarm_unit weight=3
XSL3    VDD 0 CK3 SLP SLN SO3 SN3 strongarm_unit weight=3

* ------------------------------------------------------------------------------
* Delay codes, bit k of phase q on A q_k, all phases at 64 to start
* ------------------------------------------------------------------------------
VA0_0   A0_0    0   0
VA0_1   A0_1    0   0
VA0_2   A0_2    0   0
VA0_3   A0_3    0   0
VA0_4   A0_4    0   0
VA0_5   A0_5    0   0
VA0_6   A0_6    0   {vdd}
VA1_0   A1_0    0   0
VA1_1   A1_1    0   0
VA1_2   A1_2    0   0
VA1_3   A1_3    0   0
VA1_4   A1_4    0   0
VA1_5   A1_5    0   0
VA1_6   A1_6    0   {vdd}
VA2_0   A2_0    0   0
VA2_1   A2_1    0   0
VA2_2   A2_2    0   0
VA2_3   A2_3    0   0
VA2_4   A2_4    0   0
VA2_5   A2_5    0   0
VA2_6   A2_6    0   {vdd}
VA3_0   A3_0    0   0
VA3_1   A3_1    0   0
VA3_2   A3_2    0   0
VA3_3   A3_3    0   0
VA3_4   A3_4    0   0
VA3_5   A3_5    0   0
VA3_6   A3_6    0   {vdd}

* ------------------------------------------------------------------------------
* One transient in three segments: codes at 64, a first trim, a second trim
* ------------------------------------------------------------------------------
* Each segment ends with the rising edge of every phase in its last 250 ps.
* A code change is made at a segment end, and the next segment's edges are
* launched into phase_dly at least 40 ps after it, so no timed edge crosses a
* change. Phase 0 stays at 64; each other phase q is moved to q x 62.5 ps
* after it. The first trim assumes 1 ps a code; the second takes each phase's
* own step from the first move.
*
* The first segment is mostly lead-in. Once the lines leave the idle level,
* the spacings settle with a time constant of about 250 ps. At tt they are
* still 0.2 ps from their final values at its end, so a shorter lead-in would
* trim on unsettled offsets.
.control
set num_threads=1
let period = 250e-12
let target = 62.5e-12
let ends = vector(3)
let ends[0] = 2.15e-9
let ends[1] = 2.85e-9
let ends[2] = 3.55e-9
let e0 = ends[0]
let e2 = ends[2]
stop when time ge $&e0
tran 1p $&e2

let half = v(VDD)[0]/2
let codes = vector(4)*0 + 64
let first_codes = codes
let spacing = vector(4)
let errors = vector(4)
let edges = vector(4)
let offsets = vector(4)
let first_offsets = vector(4)
let steps = vector(4)*0 + 1e-12
let counted = 0
let complete = 1
let segment = 0

while segment lt 3
  * Rising edges of the four phases in the last period of the segment
  let stop_time = ends[segment]
  let from = stop_time - period
  let t0 = -1
  let t1 = -1
  let t2 = -1
  let t3 = -1
  meas tran t0 when v(ck0)=$&half rise=1 td=$&from
  meas tran t1 when v(ck1)=$&half rise=1 td=$&from
  meas tran t2 when v(ck2)=$&half rise=1 td=$&from
  meas tran t3 when v(ck3)=$&half rise=1 td=$&from
  let found = (t0 gt from) + (t1 gt from) + (t2 gt from) + (t3 gt from)
  let counted = counted + found
  if found lt 4
    let complete = 0
    echo error: segment $&segment found $&found of 4 phase edges
  end
  let edges[0] = t0
  let edges[1] = t1
  let edges[2] = t2
  let edges[3] = t3

  * Spacing q is from phase q to phase q+1, wrapped into one period
  let q = 0
  while q lt 4
    let next = q + 1 - 4*floor((q + 1)/4)
    let gap = edges[next] - edges[q]
    let spacing[q] = gap - period*floor(gap/period)
    let errors[q] = spacing[q] - target
    let offset = edges[q] - edges[0] - q*target
    let offsets[q] = offset - period*floor((offset + period/2)/period)
    let q = q + 1
  end
  echo segment $&segment codes $&codes edges $&edges

  if segment eq 0
    let before = spacing
  end

  * Each phase's own step from the first move, where it moved
  if segment eq 1
    let q = 1
    while q lt 4
      let moved = codes[q] - first_codes[q]
      if abs(moved) gt 0
        let shift = offsets[q] - first_offsets[q]
        let steps[q] = shift/moved
      end
      let q = q + 1
    end
  end

  * Next codes from the offsets, kept within 0..127
  if segment lt 2 & complete eq 1
    let first_codes = codes
    let first_offsets = offsets
    let q = 1
    while q lt 4
      let step = steps[q]
      if step lt 0.2e-12
        let step = 1e-12
      end
      let code = codes[q] - floor(offsets[q]/step + 0.5)
      let codes[q] = code*(code ge 0)*(code le 127) + 127*(code gt 127)
      let bit = 0
      let rest = codes[q]
      while bit lt 7
        let level = (rest - 2*floor(rest/2))*v(VDD)[0]
        alter va{$&q}_{$&bit} dc = $&level
        let rest = floor(rest/2)
        let bit = bit + 1
      end
      let q = q + 1
    end
  end

  * A stop stays armed once met, so each segment arms the next one alone
  if segment lt 2
    let next_end = ends[segment + 1]
    delete all
    stop when time ge $&next_end
    resume
  end
  let segment = segment + 1
end

* ------------------------------------------------------------------------------
* Figures, printed only when every edge was found
* ------------------------------------------------------------------------------
echo edges_measured = $&counted
if complete eq 1
  let value = before[0]*1e12
  echo spacing01_ps = $&value
  let value = before[1]*1e12
  echo spacing12_ps = $&value
  let value = before[2]*1e12
  echo spacing23_ps = $&value
  let value = before[3]*1e12
  echo spacing30_ps = $&value
  let value = vecmax(abs(before - target))*1e12
  echo spacing_error_max_ps = $&value
  let value = spacing[0]*1e12
  echo trimmed_spacing01_ps = $&value
  let value = spacing[1]*1e12
  echo trimmed_spacing12_ps = $&value
  let value = spacing[2]*1e12
  echo trimmed_spacing23_ps = $&value
  let value = spacing[3]*1e12
  echo trimmed_spacing30_ps = $&value
  let value = vecmax(abs(errors))*1e12
  echo trimmed_spacing_error_max_ps = $&value
  let c1 = codes[1]
  let c2 = codes[2]
  let c3 = codes[3]
  echo trim_code0 = 64
  echo trim_code1 = $&c1
  echo trim_code2 = $&c2
  echo trim_code3 = $&c3
else
  echo error: spacings need all twelve edges
end
echo strobe_done
.endc

.end
