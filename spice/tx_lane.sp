* ------------------------------------------------------------------------------
* tx_lane.sp  transmit lane: clocks, 2:1 and 4:1 stages, driver
* ------------------------------------------------------------------------------
* ser2 q takes streams 2q on DA, sent while its clock is high, and 2q+1 on DB,
* sent while it is low, and qmux takes slot q from ser2 q. Each 2 GHz beat
* thus leaves the pad as TXM0, TXM2, TXM4, TXM6, TXM1, TXM3, TXM5, TXM7: bit j
* of a beat (bit 0 first) goes to TXM(2j) for j < 4 and to TXM(2j-7) for j of
* 4 and over, and the same on TXL. Q0 rises 50.25 ps after each rising edge of
* CK2P and of CK2N, so that every qmux slot closes while its ser2 output
* holds. Each plane has its own qmux, so the m and l buses take their symbols
* on the same edges.

.subckt tx_lane VDD VDDQ VSS CK2P CK2N Q0 Q1 Q2 Q3 TXM0 TXM1 TXM2 TXM3 TXM4 TXM5 TXM6 TXM7 TXL0 TXL1
+ TXL2 TXL3 TXL4 TXL5 TXL6 TXL7 TAPEN CMENM CMENP IREF ENPU0 ENPU1 ENPU2 ENPU3 ENPU4 ENPU5 ENPU6
+ ENPU7 ENPU8 ENPU9 ENPU10 ENPU11 ENPU12 ENPU13 ENPU14 ENPU15 ENPU16 ENPU17 ENPU18 ENPU19 ENPU20
+ ENPU21 ENPU22 ENPU23 ENPU24 ENPU25 ENPU26 ENPU27 ENPU28 ENPU29 ENPU30 ENPU31 ENPU32 ENPU33 ENPU34
+ ENPU35 ENPU36 ENPU37 ENPU38 ENPU39 ENPU40 ENPU41 ENPU42 ENPU43 ENPU44 ENPU45 ENPU46 ENPU47 ENPU48
+ ENPU49 ENPU50 ENPU51 ENPU52 ENPU53 ENPU54 ENPU55 ENPU56 ENPU57 ENPU58 ENPU59 ENPU60 ENPU61 ENPU62
+ ENPD0 ENPD1 ENPD2 ENPD3 ENPD4 ENPD5 ENPD6 ENPD7 ENPD8 ENPD9 ENPD10 ENPD11 ENPD12 ENPD13 ENPD14
+ ENPD15 ENPD16 ENPD17 ENPD18 ENPD19 ENPD20 ENPD21 ENPD22 ENPD23 ENPD24 ENPD25 ENPD26 ENPD27 ENPD28
+ ENPD29 ENPD30 ENPD31 ENPD32 ENPD33 ENPD34 ENPD35 ENPD36 ENPD37 ENPD38 ENPD39 ENPD40 ENPD41 ENPD42
+ ENPD43 ENPD44 ENPD45 ENPD46 ENPD47 ENPD48 ENPD49 ENPD50 ENPD51 ENPD52 ENPD53 ENPD54 ENPD55 ENPD56
+ ENPD57 ENPD58 ENPD59 ENPD60 ENPD61 ENPD62 B0_0 B0_1 B0_2 B0_3 B0_4 B0_5 B0_6 B1_0 B1_1 B1_2 B1_3
+ B1_4 B1_5 B1_6 B2_0 B2_1 B2_2 B2_3 B2_4 B2_5 B2_6 PB0_0 PB0_1 PB0_2 PB0_3 PB0_4 PB0_5 PB0_6 PB1_0
+ PB1_1 PB1_2 PB1_3 PB1_4 PB1_5 PB1_6 PB2_0 PB2_1 PB2_2 PB2_3 PB2_4 PB2_5 PB2_6 PAD

* ------------------------------------------------------------------------------
* Clock buffers
* ------------------------------------------------------------------------------
xck2p VDD VSS CK2P ck2p_b clkbuf
xck2n VDD VSS CK2N ck2n_b clkbuf
xq0   VDD VSS Q0   q0_b   clkbuf
xq1   VDD VSS Q1   q1_b   clkbuf
xq2   VDD VSS Q2   q2_b   clkbuf
xq3   VDD VSS Q3   q3_b   clkbuf

* ------------------------------------------------------------------------------
* 2:1 stages
* ------------------------------------------------------------------------------
xser_m0 VDD VSS ck2p_b ck2n_b TXM0 TXM1 dm0 ser2
xser_m1 VDD VSS ck2p_b ck2n_b TXM2 TXM3 dm1 ser2
xser_m2 VDD VSS ck2p_b ck2n_b TXM4 TXM5 dm2 ser2
xser_m3 VDD VSS ck2p_b ck2n_b TXM6 TXM7 dm3 ser2
xser_l0 VDD VSS ck2p_b ck2n_b TXL0 TXL1 dl0 ser2
xser_l1 VDD VSS ck2p_b ck2n_b TXL2 TXL3 dl1 ser2
xser_l2 VDD VSS ck2p_b ck2n_b TXL4 TXL5 dl2 ser2
xser_l3 VDD VSS ck2p_b ck2n_b TXL6 TXL7 dl3 ser2

* ------------------------------------------------------------------------------
* 4:1 stages and predrivers
* ------------------------------------------------------------------------------
xqmux_m VDD VSS q0_b q1_b q2_b q3_b TAPEN dm0 dm1 dm2 dm3 main_m post_m qmux
xqmux_l VDD VSS q0_b q1_b q2_b q3_b TAPEN dl0 dl1 dl2 dl3 main_l post_l qmux

xpre_mm VDD VSS main_m MM predrv
xpre_ml VDD VSS main_l ML predrv
xpre_pm VDD VSS post_m PM predrv
xpre_pl VDD VSS post_l PL predrv

* ------------------------------------------------------------------------------
* Driver and current stage
* ------------------------------------------------------------------------------
xdriver VDD VDDQ VSS MM ML PM PL main_m main_l post_m post_l CMENM CMENP IREF ENPU0 ENPU1 ENPU2
+ ENPU3 ENPU4 ENPU5 ENPU6 ENPU7 ENPU8 ENPU9 ENPU10 ENPU11 ENPU12 ENPU13 ENPU14 ENPU15 ENPU16 ENPU17
+ ENPU18 ENPU19 ENPU20 ENPU21 ENPU22 ENPU23 ENPU24 ENPU25 ENPU26 ENPU27 ENPU28 ENPU29 ENPU30 ENPU31
+ ENPU32 ENPU33 ENPU34 ENPU35 ENPU36 ENPU37 ENPU38 ENPU39 ENPU40 ENPU41 ENPU42 ENPU43 ENPU44 ENPU45
+ ENPU46 ENPU47 ENPU48 ENPU49 ENPU50 ENPU51 ENPU52 ENPU53 ENPU54 ENPU55 ENPU56 ENPU57 ENPU58 ENPU59
+ ENPU60 ENPU61 ENPU62 ENPD0 ENPD1 ENPD2 ENPD3 ENPD4 ENPD5 ENPD6 ENPD7 ENPD8 ENPD9 ENPD10 ENPD11
+ ENPD12 ENPD13 ENPD14 ENPD15 ENPD16 ENPD17 ENPD18 ENPD19 ENPD20 ENPD21 ENPD22 ENPD23 ENPD24 ENPD25
+ ENPD26 ENPD27 ENPD28 ENPD29 ENPD30 ENPD31 ENPD32 ENPD33 ENPD34 ENPD35 ENPD36 ENPD37 ENPD38 ENPD39
+ ENPD40 ENPD41 ENPD42 ENPD43 ENPD44 ENPD45 ENPD46 ENPD47 ENPD48 ENPD49 ENPD50 ENPD51 ENPD52 ENPD53
+ ENPD54 ENPD55 ENPD56 ENPD57 ENPD58 ENPD59 ENPD60 ENPD61 ENPD62 B0_0 B0_1 B0_2 B0_3 B0_4 B0_5 B0_6
+ B1_0 B1_1 B1_2 B1_3 B1_4 B1_5 B1_6 B2_0 B2_1 B2_2 B2_3 B2_4 B2_5 B2_6 PB0_0 PB0_1 PB0_2 PB0_3
+ PB0_4 PB0_5 PB0_6 PB1_0 PB1_1 PB1_2 PB1_3 PB1_4 PB1_5 PB1_6 PB2_0 PB2_1 PB2_2 PB2_3 PB2_4 PB2_5
+ PB2_6 PAD tx_driver
.ends tx_lane
