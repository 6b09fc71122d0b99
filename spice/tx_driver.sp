* ------------------------------------------------------------------------------
* tx_driver.sp  63-slice SST driver with main and post current stages
* ------------------------------------------------------------------------------
* Slices 0-31 sit on the main m bus, 32-47 on main l, 48-57 on post m and
* 58-62 on post l. Calibration enables slices from the bottom of each group.
* The current stages take their symbols (CMM CML CPM CPL) from the qmux
* outputs, beside the predrivers. cm_boost's input chain repeats predrv's
* first stages, so each qmux output drives two equal 5-fin inputs and the
* branch switches move within 3 ps of the slices.
* The dummy capacitors give the three lighter buses the main m bus's gate
* load, so that all four predrivers see one load and keep the same delay.

* D input of one sst_slice: charge of a full-swing edge at tt over vdd.
* An enabled slice takes 0.54 fF and a disabled one 0.34 fF, because only
* an enabled slice's gate nodes swing against D. 0.48 fF matches the main m
* bus's mix of both at the trained counts of tt, ss_hot and ff_cold to 0.7 fF.
.param cslice_d = 0.48f

.subckt tx_driver VDD VDDQ VSS MM ML PM PL CMM CML CPM CPL CMENM CMENP IREF ENPU0 ENPU1 ENPU2 ENPU3
+ ENPU4 ENPU5 ENPU6 ENPU7 ENPU8 ENPU9 ENPU10 ENPU11 ENPU12 ENPU13 ENPU14 ENPU15 ENPU16 ENPU17 ENPU18
+ ENPU19 ENPU20 ENPU21 ENPU22 ENPU23 ENPU24 ENPU25 ENPU26 ENPU27 ENPU28 ENPU29 ENPU30 ENPU31 ENPU32
+ ENPU33 ENPU34 ENPU35 ENPU36 ENPU37 ENPU38 ENPU39 ENPU40 ENPU41 ENPU42 ENPU43 ENPU44 ENPU45 ENPU46
+ ENPU47 ENPU48 ENPU49 ENPU50 ENPU51 ENPU52 ENPU53 ENPU54 ENPU55 ENPU56 ENPU57 ENPU58 ENPU59 ENPU60
+ ENPU61 ENPU62 ENPD0 ENPD1 ENPD2 ENPD3 ENPD4 ENPD5 ENPD6 ENPD7 ENPD8 ENPD9 ENPD10 ENPD11 ENPD12
+ ENPD13 ENPD14 ENPD15 ENPD16 ENPD17 ENPD18 ENPD19 ENPD20 ENPD21 ENPD22 ENPD23 ENPD24 ENPD25 ENPD26
+ ENPD27 ENPD28 ENPD29 ENPD30 ENPD31 ENPD32 ENPD33 ENPD34 ENPD35 ENPD36 ENPD37 ENPD38 ENPD39 ENPD40
+ ENPD41 ENPD42 ENPD43 ENPD44 ENPD45 ENPD46 ENPD47 ENPD48 ENPD49 ENPD50 ENPD51 ENPD52 ENPD53 ENPD54
+ ENPD55 ENPD56 ENPD57 ENPD58 ENPD59 ENPD60 ENPD61 ENPD62 B0_0 B0_1 B0_2 B0_3 B0_4 B0_5 B0_6 B1_0
+ B1_1 B1_2 B1_3 B1_4 B1_5 B1_6 B2_0 B2_1 B2_2 B2_3 B2_4 B2_5 B2_6 PB0_0 PB0_1 PB0_2 PB0_3 PB0_4
+ PB0_5 PB0_6 PB1_0 PB1_1 PB1_2 PB1_3 PB1_4 PB1_5 PB1_6 PB2_0 PB2_1 PB2_2 PB2_3 PB2_4 PB2_5 PB2_6
+ PAD

* ------------------------------------------------------------------------------
* Slices
* ------------------------------------------------------------------------------

* Slices of one bus group whose enables are tied alike are the same circuit,
* so each deck writes tx_slices from its codes with one unit slice of that
* weight per group and enable state (segboostdq.slicebank).
xslices VDDQ VSS MM ML PM PL PAD ENPU0 ENPU1 ENPU2 ENPU3 ENPU4 ENPU5 ENPU6 ENPU7 ENPU8 ENPU9 ENPU10
+ ENPU11 ENPU12 ENPU13 ENPU14 ENPU15 ENPU16 ENPU17 ENPU18 ENPU19 ENPU20 ENPU21 ENPU22 ENPU23 ENPU24
+ ENPU25 ENPU26 ENPU27 ENPU28 ENPU29 ENPU30 ENPU31 ENPU32 ENPU33 ENPU34 ENPU35 ENPU36 ENPU37 ENPU38
+ ENPU39 ENPU40 ENPU41 ENPU42 ENPU43 ENPU44 ENPU45 ENPU46 ENPU47 ENPU48 ENPU49 ENPU50 ENPU51 ENPU52
+ ENPU53 ENPU54 ENPU55 ENPU56 ENPU57 ENPU58 ENPU59 ENPU60 ENPU61 ENPU62 ENPD0 ENPD1 ENPD2 ENPD3
+ ENPD4 ENPD5 ENPD6 ENPD7 ENPD8 ENPD9 ENPD10 ENPD11 ENPD12 ENPD13 ENPD14 ENPD15 ENPD16 ENPD17 ENPD18
+ ENPD19 ENPD20 ENPD21 ENPD22 ENPD23 ENPD24 ENPD25 ENPD26 ENPD27 ENPD28 ENPD29 ENPD30 ENPD31 ENPD32
+ ENPD33 ENPD34 ENPD35 ENPD36 ENPD37 ENPD38 ENPD39 ENPD40 ENPD41 ENPD42 ENPD43 ENPD44 ENPD45 ENPD46
+ ENPD47 ENPD48 ENPD49 ENPD50 ENPD51 ENPD52 ENPD53 ENPD54 ENPD55 ENPD56 ENPD57 ENPD58 ENPD59 ENPD60
+ ENPD61 ENPD62 tx_slices

* ------------------------------------------------------------------------------
* Current stage
* ------------------------------------------------------------------------------
xbias VDD VSS IREF CMENM VBN VBP cm_bias

xboost_main VDD VDDQ VSS CMM CML CMENM VBN VBP B0_0 B0_1 B0_2 B0_3 B0_4 B0_5 B0_6 B1_0 B1_1 B1_2
+ B1_3 B1_4 B1_5 B1_6 B2_0 B2_1 B2_2 B2_3 B2_4 B2_5 B2_6 PAD cm_boost
xboost_post VDD VDDQ VSS CPM CPL CMENP VBN VBP PB0_0 PB0_1 PB0_2 PB0_3 PB0_4 PB0_5 PB0_6 PB1_0 PB1_1
+ PB1_2 PB1_3 PB1_4 PB1_5 PB1_6 PB2_0 PB2_1 PB2_2 PB2_3 PB2_4 PB2_5 PB2_6 PAD cm_boost

* ------------------------------------------------------------------------------
* Bus load matching
* ------------------------------------------------------------------------------
Cdummy_ml ML VSS '16*cslice_d*cscale'
Cdummy_pm PM VSS '22*cslice_d*cscale'
Cdummy_pl PL VSS '27*cslice_d*cscale'
.ends tx_driver
