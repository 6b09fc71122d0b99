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

The hierarchy above the leaf cells is hand-written SPICE: `spice/tx_driver.sp`, `spice/tx_lane.sp` and `spice/rx_lane.sp`. The leaf cells are xschem schematics in `cells/`, netlisted by the build.

## Results

The table below gives the figures of the transistor lane and its channel as they stand. Every lane figure comes from the schematic (the leaf cells' xschem netlists with estimated wire loads, no layout), run by `signoff sim signoff/segboostdq.toml lane --corner tt` with the nominal tt codes of `codes/lane_tt.toml`. No figure here comes from the model, which is not built yet. The full table over corners is in `doc/datasheet.rst`.

| Figure | Value | Specification | Source and run |
|---|---|---|---|
| PRBS7 bit errors at tt | 0 of 254 bits (127 symbols) | 0 | schematic, lane at tt |
| Smallest far-pad eye height, aggressors on | 9.09 mV (eyes 9.09, 12.16, 23.95) | at least 16 mV | schematic, lane at tt: not met |
| Smallest far-pad eye width | 0.125 UI (0.125, 0.250, 0.406) | at least 0.25 UI | schematic, lane at tt: not met |
| Energy per bit, clock buffers included | 0.257 pJ/bit | at most 0.6 pJ/bit (stretch) | schematic, lane at tt, over the 254 counted bits |
| Channel insertion loss at 8 GHz | 7.000 dB | 6.8 to 7.2 dB | bench channel model, `python3 benches/channel.py` |
| Far-end crosstalk at 8 GHz, each neighbour | -30.000 dB | -31 to -29 dB | bench channel model, same run |
| Transient pulse against FFT of S21 | 0.20 % | at most 5 % | bench channel model, same run |

One transient run of the lane, about 2,800 FinFETs over 11.7 ns at a 1 ps step, takes 25 to 29 CPU minutes here (1,637 s of ngspice at tt). With the tt codes, the lane gave 24, 18 and 20 bit errors in 254 at ss_hot, ss_cold and ff_cold in `signoff run`, because the codes of each corner come from the controller's training, which is not built yet; at ff_cold the eyes are open (26.71 mV, 0.297 UI) and the errors come from the tt phase and reference codes. The three-branch current stage of segboostdq architecture, section 3, replaced the first one's decoder: in the lane run of the code script at tt it gave far-pad eyes of 26.15, 30.89 and 32.74 mV (widths 0.250, 0.484, 0.359 UI) at mid-range phase codes, and the lane with the regenerated codes has not been run yet (see `doc/datasheet.rst`, section 4.1). Rows that are not met or not built yet are listed in `signoff/pending`, which CI prints.

![Far-pad eye at tt](doc/eye_tt.png)

![Channel insertion loss and crosstalk](doc/channel_loss.png)

## Use

Two commands on a fresh machine of this project's kind do all set-up and run everything:

```
make lane     # builds the cells and runs the transistor lane at tt: bit errors, eyes, energy
make check    # builds the cells, runs the tests, then signoff run on every configuration in signoff/
```

Both install the Python packages of `requirements.txt` first. `make benches CORNER=ss_hot` runs the block benches at one corner, `make codes` rewrites the nominal code set, and `make channel-plot` redraws the channel plot. CI runs `bash .ci/run`, which installs its packages and calls `make check`.

## Tools the project needs

The machine provides these, and the project does not install them: ngspice 45 with OSDI, xschem, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run signoff/segboostdq.toml` judges every row of the specification at the corners of `signoff/segboostdq.limits.toml`, which is an exact copy of the locked limits. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

## Documents

The datasheet is `doc/datasheet.rst`. The review of the plan and its coverage is in `doc/design_review.rst`, and the design failures met so far are in `doc/failures.rst`.
