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

RESULTS_TABLE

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
