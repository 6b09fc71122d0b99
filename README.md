# segboostdq

segboostdq is one DQ bit of a GDDR6X-style DRAM controller PHY on ASAP7 (0.7 V FinFET, pre-layout). It sends PAM4 at 16 GBd (32 Gb/s) through a lossy, coupled single-ended channel. The write driver is a 63-slice source-series-terminated (SST) driver with a 2-tap FFE, and its swing is extended by an auxiliary push-pull current stage at the pad whose current is trimmed per PAM4 level. The read side is a POD termination, twelve StrongARM slicers against trimmed references, and a forwarded 4 GHz strobe split into four phases, each with its own trimmed delay.

## Block diagram

```
  bench streams 16 x 2 GS/s (m, l planes, Gray mapped)
        |
  ser2 x8 (CK2P/CK2N) --> qmux x2 (Q0..Q3, TAPEN) --> MAIN m, MAIN l, POST m, POST l (16 GS/s)
        |                                                     |
        |                                         predrv x4 --+--> sst_slice x63 ----+
        |                                                     +--> cm_boost main ----+  TX pad 200 fF
        |                                                     +--> cm_boost post ----+
        |                                         cm_bias (IREF) ---------^          |
        |                                                                  coupled channel (2 aggressors)
        |                                                                            |
  WCK_T/WCK_C --> strobe trace --> strobe_rx --> strobe_qgen --> phase_dly x4    RX pad 200 fF
                                                    (P0..P3)         |            rx_term (50 ohm to VDDQ)
                                                                     +--> strongarm x12 <-- vref_dac x12
```

The hierarchy above the leaf cells is hand-written SPICE: `spice/cm_boost.sp` (a select cell and 18 code bits placed with their binary weights), `spice/zq_replica.sp` (six replica legs), `spice/tx_driver.sp`, `spice/tx_lane.sp` and `spice/rx_lane.sp`. The leaf cells are xschem schematics in `cells/`, drawn by hand and netlisted by the build.

## Results

The table below gives the lane's figures at the four corners from the CI run of this release (`bash .ci/run` on a clean clone of 52f473d, which runs `signoff run signoff/segboostdq.toml`). Every figure comes from the schematic (the leaf cells' xschem netlists with estimated wire loads, no layout) unless it is marked model. Each corner's codes come from the byte controller's training on the lane model of that corner, which the lane bench builds from its own block runs. Each transient counts 127 PRBS7 symbols (254 bits) with both neighbours on PRBS7, launched in step with the victim at the TX pads; a run this short proves no low error rate.

| Figure | tt | ss_hot | ss_cold | ff_cold | Specification |
|---|---|---|---|---|---|
| PRBS7 bit errors of 254 | 0 | 0 | 0 | 0 | 0 |
| Smallest far-pad eye height, aggressors on | 48.08 mV | 47.73 mV | 50.01 mV | 34.93 mV | at least 16 mV |
| Smallest far-pad eye width | 0.406 UI | 0.375 UI | 0.391 UI | 0.328 UI | at least 0.25 UI (project: 0.30) |
| Model against transistors, middle eye | 3.9 % | 1.8 % | 5.3 % | 6.6 % | at most 20 % |
| Outer swing, post tap at zero | 420.6 mVpp | 400.4 mVpp | 399.4 mVpp | 441.1 mVpp | at least 360 mVpp |
| Level ratio after trim | 0.991 | 0.970 | 0.989 | 0.990 | at least 0.95 |
| Output impedance over the four levels | 48.4 to 52.4 ohm | 47.3 to 52.8 ohm | 48.0 to 52.7 ohm | 48.4 to 51.6 ohm | 45 to 55 ohm |
| Residual slicer offset after trim, 20 seeds | 1.88 mV | 2.62 mV | 2.62 mV | 2.62 mV | at most 5 mV |
| Bit errors after idle exit, 0 to 100 C (model) | 0 of 7,840 | 0 | 0 | 0 | 0 |
| Lowest level ratio over a 0 to 100 C ramp (model) | 0.9776 | 0.9722 | 0.9697 | 0.9826 | at least 0.95 |
| Energy per bit, clock buffers included, strobe from 50 ohm sources between VDDQ and 0.35 V; neighbours' terminations not counted | 0.3116 pJ/bit | | | | at most 0.6 pJ/bit (stretch) |
| Cal decisions right, each CAL_SETTLE words after its code step | 32 of 32 | 32 of 32 | 32 of 32 | 32 of 32 | 32 (project row) |

The channel model gives 7.000 dB of insertion loss and -30.000 dB of far-end crosstalk from each neighbour at 8 GHz, and its transient pulse differs from the FFT of its S21 by 0.20 % of the peak. The cal and slicer references settle within a quarter code of a 64-code step in 0.39 to 0.72 ns (transistor step run of vref_dac, time constant 0.07 to 0.13 ns), inside the 2 ns that the controller leaves between a code and the cal decision that reads it, and the calsettle bench takes two swap-averaged readings of the cal path on transistors at the controller's pace with every decision right and the DAC's output within 0.17 mV of its code; the model trains with that settling. The logic bench passes its 18 cases, its reset test finds no unknown output, and the case where calibration cannot succeed raises cal-fail. Three planted faults are caught: qmux's POST polarity, the logic's level clamp, and cm_boost's branch selects on the model's ramp row. The model's error-rate estimate for the worst eye, with the noise and jitter derived from block runs (1.3 to 1.7 mV and 1.9 to 3.9 ps rms), is only 1e-5.1 at tt and ss_hot and 1e-8.7 at ss_cold (model), because the strobe reaches the phase generator's limiters with a small slope; the model's training still draws the assumed 0.5 mV and 0.5 ps, and this stands in `signoff/pending`. The bathtub below (model, ss_hot and ss_cold) reaches no error rate of 1e-12 at any sampling phase. Moved over one UI, the neighbours' crosstalk leaves the smallest eye at 27.0, 23.0, 23.8 and 16.7 mV at tt, ss_hot, ss_cold and ff_cold (model), the stated crosstalk margin of this release. With every local wire load of the driver, current stage and pad doubled, the DC figures hold and the driver's edge spread grows by up to 3.9 ps, its slot skew by up to 1.0 ps and its level error by up to 0.9 mV, which then misses 3 mV at every corner, while the lane still makes no error at tt and ss_hot (datasheet, section 3.5). The transistor lane runs references trimmed against slicer offsets that its transistor slicers do not carry, which stands in `signoff/pending`. The current stage's full scale at the slow corners, the driver's transient linearity rows, the CPU budget of CI and the controller's OpenROAD flow are not met or not built, and stand in `signoff/pending` with their figures. The lane holds 2,827 FinFETs (`python3 tools/count_devices.py`). Every row at every corner, and the run time of every bench, are in section 3 of the datasheet. CI took 153.6 CPU minutes (1,347 s wall on 8 cores), within the 155 that leave the flow its share, but the driver, model and block benches exceed their own shares and the flow is not built, so the CPU rows stand in `signoff/pending` (datasheet, section 6). A clean-clone run of 2efead2, whose circuits and benches are the same, took 158.6 CPU minutes (1,389 s wall), over those 155. The logic bench's phase_outward case passes at its seed but moved a phase one code too far at another seed, which stands in `signoff/pending` too.

![Far-pad eye at tt](doc/eye_tt.png) ![Far-pad eye at ss_hot](doc/eye_ss_hot.png) ![Error-rate estimate of the lane model at ss_hot and ss_cold](doc/bathtub.png)

![Training trace at tt](doc/training_trace.png)

![Channel insertion loss and crosstalk](doc/channel_loss.png)

## Use

Two commands on a fresh machine of this project's kind do all set-up and run everything:

```
make lane     # builds the cells, trains the lane on the model at tt and runs the transistor lane
make check    # builds the cells, runs the tests, then signoff run on every configuration in signoff/
```

Both install the Python packages of `requirements.txt` first. `make benches CORNER=ss_hot` runs the block benches at one corner, `make crossed` runs them, the slicer bench and the driver bench at the crossed corners, `make model-sets` rewrites the logic bench's model sets from block runs, `make channel-plot` redraws the channel plot, and `make wireload NOMINAL=FOLDER` runs the driver, current stage and pad at doubled wire loads and writes `doc/wireload.rst` against the sign-off run in FOLDER. `make logic` runs the byte controller's cocotb bench (Verilator, with the reset test in Icarus) on the model sets, `make training-plot` redraws its training trace, and `make logic-size` maps the controller to the ASAP7 Liberty at the slow corner and times it with OpenSTA (`TOP=regs` for one module). `make bathtub` draws the model's error-rate estimate against sampling phase and reference at ss_hot and ss_cold from the committed model sets, and `make margin-scan CORNER=tt` runs the lane at one corner with its waveforms kept and draws the symbol errors of a software slicer on the far pad around the trained point. CI runs `bash .ci/run`, which installs its packages, calls `make check` and prints the tables of its sign-off run.

## Tools the project needs

The machine provides these, and the project does not install them: ngspice 45 with OSDI, xschem, Verilator 5.046 (for the byte controller's trainings, run by cocotb from `requirements.txt`), Icarus Verilog 13 (for the controller's reset test), the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run signoff/segboostdq.toml` judges every row of the specification at the corners of `signoff/segboostdq.limits.toml`, which is an exact copy of the locked limits. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

## Documents

The datasheet is `doc/datasheet.rst`. The review of the plan and its coverage is in `doc/design_review.rst`, and the design failures met so far are in `doc/failures.rst`.
