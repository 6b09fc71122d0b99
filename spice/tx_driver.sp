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

* main m
xslice0  VDDQ VSS MM ENPU0  ENPD0  PAD sst_slice
xslice1  VDDQ VSS MM ENPU1  ENPD1  PAD sst_slice
xslice2  VDDQ VSS MM ENPU2  ENPD2  PAD sst_slice
xslice3  VDDQ VSS MM ENPU3  ENPD3  PAD sst_slice
xslice4  VDDQ VSS MM ENPU4  ENPD4  PAD sst_slice
xslice5  VDDQ VSS MM ENPU5  ENPD5  PAD sst_slice
xslice6  VDDQ VSS MM ENPU6  ENPD6  PAD sst_slice
xslice7  VDDQ VSS MM ENPU7  ENPD7  PAD sst_slice
xslice8  VDDQ VSS MM ENPU8  ENPD8  PAD sst_slice
xslice9  VDDQ VSS MM ENPU9  ENPD9  PAD sst_slice
xslice10 VDDQ VSS MM ENPU10 ENPD10 PAD sst_slice
xslice11 VDDQ VSS MM ENPU11 ENPD11 PAD sst_slice
xslice12 VDDQ VSS MM ENPU12 ENPD12 PAD sst_slice
xslice13 VDDQ VSS MM ENPU13 ENPD13 PAD sst_slice
xslice14 VDDQ VSS MM ENPU14 ENPD14 PAD sst_slice
xslice15 VDDQ VSS MM ENPU15 ENPD15 PAD sst_slice
xslice16 VDDQ VSS MM ENPU16 ENPD16 PAD sst_slice
xslice17 VDDQ VSS MM ENPU17 ENPD17 PAD sst_slice
xslice18 VDDQ VSS MM ENPU18 ENPD18 PAD sst_slice
xslice19 VDDQ VSS MM ENPU19 ENPD19 PAD sst_slice
xslice20 VDDQ VSS MM ENPU20 ENPD20 PAD sst_slice
xslice21 VDDQ VSS MM ENPU21 ENPD21 PAD sst_slice
xslice22 VDDQ VSS MM ENPU22 ENPD22 PAD sst_slice
xslice23 VDDQ VSS MM ENPU23 ENPD23 PAD sst_slice
xslice24 VDDQ VSS MM ENPU24 ENPD24 PAD sst_slice
xslice25 VDDQ VSS MM ENPU25 ENPD25 PAD sst_slice
xslice26 VDDQ VSS MM ENPU26 ENPD26 PAD sst_slice
xslice27 VDDQ VSS MM ENPU27 ENPD27 PAD sst_slice
xslice28 VDDQ VSS MM ENPU28 ENPD28 PAD sst_slice
xslice29 VDDQ VSS MM ENPU29 ENPD29 PAD sst_slice
xslice30 VDDQ VSS MM ENPU30 ENPD30 PAD sst_slice
xslice31 VDDQ VSS MM ENPU31 ENPD31 PAD sst_slice

* main l
xslice32 VDDQ VSS ML ENPU32 ENPD32 PAD sst_slice
xslice33 VDDQ VSS ML ENPU33 ENPD33 PAD sst_slice
xslice34 VDDQ VSS ML ENPU34 ENPD34 PAD sst_slice
xslice35 VDDQ VSS ML ENPU35 ENPD35 PAD sst_slice
xslice36 VDDQ VSS ML ENPU36 ENPD36 PAD sst_slice
xslice37 VDDQ VSS ML ENPU37 ENPD37 PAD sst_slice
xslice38 VDDQ VSS ML ENPU38 ENPD38 PAD sst_slice
xslice39 VDDQ VSS ML ENPU39 ENPD39 PAD sst_slice
xslice40 VDDQ VSS ML ENPU40 ENPD40 PAD sst_slice
xslice41 VDDQ VSS ML ENPU41 ENPD41 PAD sst_slice
xslice42 VDDQ VSS ML ENPU42 ENPD42 PAD sst_slice
xslice43 VDDQ VSS ML ENPU43 ENPD43 PAD sst_slice
xslice44 VDDQ VSS ML ENPU44 ENPD44 PAD sst_slice
xslice45 VDDQ VSS ML ENPU45 ENPD45 PAD sst_slice
xslice46 VDDQ VSS ML ENPU46 ENPD46 PAD sst_slice
xslice47 VDDQ VSS ML ENPU47 ENPD47 PAD sst_slice

* post m
xslice48 VDDQ VSS PM ENPU48 ENPD48 PAD sst_slice
xslice49 VDDQ VSS PM ENPU49 ENPD49 PAD sst_slice
xslice50 VDDQ VSS PM ENPU50 ENPD50 PAD sst_slice
xslice51 VDDQ VSS PM ENPU51 ENPD51 PAD sst_slice
xslice52 VDDQ VSS PM ENPU52 ENPD52 PAD sst_slice
xslice53 VDDQ VSS PM ENPU53 ENPD53 PAD sst_slice
xslice54 VDDQ VSS PM ENPU54 ENPD54 PAD sst_slice
xslice55 VDDQ VSS PM ENPU55 ENPD55 PAD sst_slice
xslice56 VDDQ VSS PM ENPU56 ENPD56 PAD sst_slice
xslice57 VDDQ VSS PM ENPU57 ENPD57 PAD sst_slice

* post l
xslice58 VDDQ VSS PL ENPU58 ENPD58 PAD sst_slice
xslice59 VDDQ VSS PL ENPU59 ENPD59 PAD sst_slice
xslice60 VDDQ VSS PL ENPU60 ENPD60 PAD sst_slice
xslice61 VDDQ VSS PL ENPU61 ENPD61 PAD sst_slice
xslice62 VDDQ VSS PL ENPU62 ENPD62 PAD sst_slice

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
