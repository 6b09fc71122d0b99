qmux block bench: MAIN and POST against TAPEN through predrv
* ------------------------------------------------------------------------------
* qmux.sp  qmux and predrv loads, MAIN and POST against the bits
* ------------------------------------------------------------------------------

.include spice/bench_drivers.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* The operating point of the two cells with a POST input that repeats its
* latch (the planted fault) failed at ss_cold without a 1 Gohm shunt on every
* node, which draws under 1 nA.
.option rshunt=1e9

VVDD    VDD    0 {vdd}
VBENCH  VBENCH 0 {vdd}

* ------------------------------------------------------------------------------
* Q phases, 4 GHz, one UI apart
* ------------------------------------------------------------------------------

* The clocks run from t = 0 with Q0 and Q3 high, so one slot pulse drives
* each output node in the operating point. With all four low, as the bench
* first started them, no branch drives MAIN_BAR or POST_BAR and the operating
* point failed at ss_hot. Every edge from 75 ps on is where it was.
VQ0 QSRC0 0 PULSE({vdd} 0 75p    12p 12p 113p 250p)
VQ1 QSRC1 0 PULSE(0 {vdd} 12.5p  12p 12p 113p 250p)
VQ2 QSRC2 0 PULSE(0 {vdd} 75p    12p 12p 113p 250p)
VQ3 QSRC3 0 PULSE({vdd} 0 12.5p  12p 12p 113p 250p)

XQBUF0 VBENCH 0 QSRC0 QBUF0 bench_buf
XQBUF1 VBENCH 0 QSRC1 QBUF1 bench_buf
XQBUF2 VBENCH 0 QSRC2 QBUF2 bench_buf
XQBUF3 VBENCH 0 QSRC3 QBUF3 bench_buf

XQCLK0 VDD 0 QBUF0 Q0 clkbuf
XQCLK1 VDD 0 QBUF1 Q1 clkbuf
XQCLK2 VDD 0 QBUF2 Q2 clkbuf
XQCLK3 VDD 0 QBUF3 Q3 clkbuf

* ------------------------------------------------------------------------------
* Data, PRBS7 dealt to four 4 GS/s streams
* ------------------------------------------------------------------------------

* Stream q carries bit 4n+q in word n, so MAIN reads the PRBS7 in order. Every
* word changes 31 ps ahead of the Q0 edge that opens its slot 0 at the qmux pins.
* Both qmux cells take the same words, one with TAPEN low and one with TAPEN
* high, so both TAPEN values see the same bits after the same history in one
* pass of 15 words.
VD0 DSRC0 0 PWL(0p 0 929.5p 0 944.5p {vdd} 1179.5p {vdd} 1194.5p 0 1429.5p 0 1444.5p {vdd} 1929.5p {vdd} 1944.5p 0 2429.5p 0 2444.5p {vdd} 3179.5p {vdd} 3194.5p 0 3429.5p 0 3444.5p {vdd} 3679.5p {vdd} 3694.5p 0)
VD1 DSRC1 0 PWL(0p 0 929.5p 0 944.5p {vdd} 1179.5p {vdd} 1194.5p 0 1679.5p 0 1694.5p {vdd} 1929.5p {vdd} 1944.5p 0 2429.5p 0 2444.5p {vdd} 2929.5p {vdd} 2944.5p 0 3179.5p 0 3194.5p {vdd} 3679.5p {vdd} 3694.5p 0)
VD2 DSRC2 0 PWL(0p 0 429.5p 0 444.5p {vdd} 679.5p {vdd} 694.5p 0 1179.5p 0 1194.5p {vdd} 1429.5p {vdd} 1444.5p 0 1679.5p 0 1694.5p {vdd} 2429.5p {vdd} 2444.5p 0 2679.5p 0 2694.5p {vdd} 3429.5p {vdd} 3444.5p 0)
VD3 DSRC3 0 PWL(0p 0 1679.5p 0 1694.5p {vdd} 1929.5p {vdd} 1944.5p 0 3179.5p 0 3194.5p {vdd} 3679.5p {vdd} 3694.5p 0)

XDBUF0 VBENCH 0 DSRC0 D0 bench_buf
XDBUF1 VBENCH 0 DSRC1 D1 bench_buf
XDBUF2 VBENCH 0 DSRC2 D2 bench_buf
XDBUF3 VBENCH 0 DSRC3 D3 bench_buf
XDBUF4 VBENCH 0 DSRC0 E0 bench_buf
XDBUF5 VBENCH 0 DSRC1 E1 bench_buf
XDBUF6 VBENCH 0 DSRC2 E2 bench_buf
XDBUF7 VBENCH 0 DSRC3 E3 bench_buf

* ------------------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------------------

* Each clkbuf drives two qmux cells in the lane, one for each plane. Here the
* second one takes the same data with TAPEN high, so that one pass times both
* TAPEN values. TAPEN is a static setting, tied to a rail as in the lane.
XDUT  VDD 0 Q0 Q1 Q2 Q3 0   D0 D1 D2 D3 MAIN POST qmux
XPAIR VDD 0 Q0 Q1 Q2 Q3 VDD E0 E1 E2 E3 MAIN_PAIR POST_PAIR qmux

XPREMAIN  VDD 0 MAIN      MAIN_BUS      predrv
XPREPOST  VDD 0 POST      POST_BUS      predrv
XPREMAIN2 VDD 0 MAIN_PAIR MAIN_BUS_PAIR predrv
XPREPOST2 VDD 0 POST_PAIR POST_BUS_PAIR predrv

* Bus load as a capacitor: 32 slice D inputs and one cm_boost input taken as
* 8 fins of gate each, 264 fins at 0.055 fF a fin (14.6 fF, measured at tt on
* a switching 4P/4N inverter), and 0.15 fF of wire for each of the 33 inputs.
CMAIN  MAIN_BUS      0 '14.6f + 5f*cscale'
CPOST  POST_BUS      0 '14.6f + 5f*cscale'
CMAIN2 MAIN_BUS_PAIR 0 '14.6f + 5f*cscale'
CPOST2 POST_BUS_PAIR 0 '14.6f + 5f*cscale'

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 0.5p 3.9n 0 1p

let vsup = v(vdd)[0]
let vhalf = vsup / 2
let ui = 62.5p
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0

* Run 0 reads the qmux with TAPEN low, run 1 the one with TAPEN high
let run = 0
while run lt 2
  if run = 0
    set main = main
    set main_bus = main_bus
    set post_bus = post_bus
  else
    set main = main_pair
    set main_bus = main_bus_pair
    set post_bus = post_bus_pair
  end

  * slot grid from the Q0 edge that opens word 0
  let failures = 0
  let tq0 = -1
  meas tran tq0 when v(q0)=$&vhalf rise=1
  if tq0 lt -0.5
    let failures = failures + 1
  end
  let first = 8
  let last = 56

  * delays from the first MAIN transition in the window
  let g = first + 1
  let found = 0
  while (g le last) and (found = 0)
    if bits[g] ne bits[g - 1]
      let found = g
    end
    let g = g + 1
  end
  let tslot = tq0 + found * ui
  let tmain = 0
  let tbus = 0
  meas tran tmain when v($main)=$&vhalf cross=1 td=$&tslot
  meas tran tbus when v($main_bus)=$&vhalf cross=1 td=$&tmain
  let qmux_delay = tmain - tslot
  let predrv_delay = tbus - tmain
  let delay = tbus - tslot
  let delay_valid = (qmux_delay gt 0) and (qmux_delay lt ui) and (predrv_delay gt 0) and (predrv_delay lt ui)

  * sample every UI centre at the predrv outputs against the bits sent
  let uis = 0
  let main_errors = 0
  let post_errors = 0
  let eye_windows = 0
  let high_min = vsup
  let low_max = 0
  let g = first
  while g le last
    let tsample = tq0 + g * ui + delay + ui / 2
    let vm = -1
    let vp = -1
    meas tran vm find v($main_bus) at=$&tsample
    meas tran vp find v($post_bus) at=$&tsample
    if (vm lt -0.5) or (vp lt -0.5)
      let failures = failures + 1
    end
    let main_bit = vm gt vhalf
    let post_bit = vp gt vhalf
    let from = tsample - ui / 8
    let to = tsample + ui / 8
    let window_min = -1
    let window_max = -1
    if bits[g] = 1
      meas tran window_min min v($main_bus) from=$&from to=$&to
      if window_min lt -0.5
        let failures = failures + 1
      end
      if window_min lt high_min
        let high_min = window_min
      end
    else
      meas tran window_max max v($main_bus) from=$&from to=$&to
      if window_max lt -0.5
        let failures = failures + 1
      end
      if window_max gt low_max
        let low_max = window_max
      end
    end
    let eye_windows = eye_windows + 1
    if g gt first
      let uis = uis + 1
      if main_bit ne bits[g]
        let main_errors = main_errors + 1
      end
      if run = 0
        let post_expected = bits[g]
      else
        let post_expected = 1 - bits[g - 1]
      end
      if post_bit ne post_expected
        let post_errors = post_errors + 1
      end
    end
    let g = g + 1
  end
  let eye = (high_min - low_max) / vsup

  * dips between equal symbols, where the slot enables hand over
  let dip = 0
  let dip_windows = 0
  let g = first + 1
  while g le last
    if bits[g] = bits[g - 1]
      let from = tq0 + g * ui + delay - ui / 4
      let to = from + ui / 2
      let window_min = -1
      let window_max = -1
      if bits[g] = 1
        meas tran window_min min v($main_bus) from=$&from to=$&to
        let excursion = vsup - window_min
        if window_min lt -0.5
          let failures = failures + 1
        end
      else
        meas tran window_max max v($main_bus) from=$&from to=$&to
        let excursion = window_max
        if window_max lt -0.5
          let failures = failures + 1
        end
      end
      let dip_windows = dip_windows + 1
      if excursion gt dip
        let dip = excursion
      end
    end
    let g = g + 1
  end
  let dip = dip / vsup

  * MAIN to POST skew where both should switch together
  let skew = 0
  let edges = 0
  let g = first + 1
  while g le last
    let main_switches = bits[g] ne bits[g - 1]
    if run = 0
      let post_switches = main_switches
    else
      let post_switches = bits[g - 1] ne bits[g - 2]
    end
    if main_switches and post_switches
      let tstart = tq0 + g * ui + delay - ui / 2
      let tm = 0
      let tp = 0
      meas tran tm when v($main_bus)=$&vhalf cross=1 td=$&tstart
      meas tran tp when v($post_bus)=$&vhalf cross=1 td=$&tstart
      if (tm gt tstart) and (tm lt tstart + ui) and (tp gt tstart) and (tp lt tstart + ui)
        let edges = edges + 1
        if abs(tp - tm) gt skew
          let skew = abs(tp - tm)
        end
      end
    end
    let g = g + 1
  end

  * A clock-to-output delay outside one UI or a failed measure leaves the
  * figures meaningless, so every compared UI is then counted as an error.
  if (delay_valid = 0) or (failures gt 0)
    let main_errors = uis
    let post_errors = uis
  end

  let qmux_ps = qmux_delay / 1p
  let predrv_ps = predrv_delay / 1p
  let skew_ps = skew / 1p
  if edges = 0
    let skew_ps = ui / 1p
  end
  if run = 0
    echo "main_tapen0_errors = $&main_errors"
    echo "main_tapen0_uis = $&uis"
    echo "post_tapen0_errors = $&post_errors"
    echo "post_tapen0_uis = $&uis"
    echo "main_post_skew_tapen0_ps = $&skew_ps"
    echo "main_post_skew_tapen0_edges = $&edges"
    echo "main_eye_tapen0_fraction = $&eye"
    echo "main_eye_tapen0_windows = $&eye_windows"
    echo "main_dip_tapen0_fraction = $&dip"
    echo "main_dip_tapen0_windows = $&dip_windows"
    echo "q_to_main_tapen0_ps = $&qmux_ps"
    echo "predrv_delay_tapen0_ps = $&predrv_ps"
    echo "delay_valid_tapen0 = $&delay_valid"
    echo "measure_failures_tapen0 = $&failures"
    set eye0 = "$&eye"
    set skew0 = "$&skew_ps"
  else
    echo "main_tapen1_errors = $&main_errors"
    echo "main_tapen1_uis = $&uis"
    echo "post_tapen1_errors = $&post_errors"
    echo "post_tapen1_uis = $&uis"
    echo "main_post_skew_tapen1_ps = $&skew_ps"
    echo "main_post_skew_tapen1_edges = $&edges"
    echo "main_eye_tapen1_fraction = $&eye"
    echo "main_eye_tapen1_windows = $&eye_windows"
    echo "main_dip_tapen1_fraction = $&dip"
    echo "main_dip_tapen1_windows = $&dip_windows"
    echo "q_to_main_tapen1_ps = $&qmux_ps"
    echo "predrv_delay_tapen1_ps = $&predrv_ps"
    echo "delay_valid_tapen1 = $&delay_valid"
    echo "measure_failures_tapen1 = $&failures"
    let eye_min = eye
    if $eye0 lt eye
      let eye_min = $eye0
    end
    let skew_max = skew_ps
    if $skew0 gt skew_ps
      let skew_max = $skew0
    end
    echo "main_post_skew_ps = $&skew_max"
    echo "main_eye_fraction = $&eye_min"
  end
  let run = run + 1
end
.endc

.end
