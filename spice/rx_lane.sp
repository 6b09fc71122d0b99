* ------------------------------------------------------------------------------
* rx_lane.sp  receive lane: termination, strobe path, twelve slicers
* ------------------------------------------------------------------------------
* Slicer 3q+k runs on phase q and compares the pad with reference k: k = 0
* splits levels 0 and 1, k = 1 levels 1 and 2, k = 2 levels 2 and 3.

.subckt rx_lane VDD VDDQ VSS PAD WCKT WCKC TN0 TN1 TN2 TN3 TN4 TN5 R0_0 R0_1 R0_2 R0_3 R0_4 R0_5
+ R0_6 R0_7 R1_0 R1_1 R1_2 R1_3 R1_4 R1_5 R1_6 R1_7 R2_0 R2_1 R2_2 R2_3 R2_4 R2_5 R2_6 R2_7 R3_0
+ R3_1 R3_2 R3_3 R3_4 R3_5 R3_6 R3_7 R4_0 R4_1 R4_2 R4_3 R4_4 R4_5 R4_6 R4_7 R5_0 R5_1 R5_2 R5_3
+ R5_4 R5_5 R5_6 R5_7 R6_0 R6_1 R6_2 R6_3 R6_4 R6_5 R6_6 R6_7 R7_0 R7_1 R7_2 R7_3 R7_4 R7_5 R7_6
+ R7_7 R8_0 R8_1 R8_2 R8_3 R8_4 R8_5 R8_6 R8_7 R9_0 R9_1 R9_2 R9_3 R9_4 R9_5 R9_6 R9_7 R10_0 R10_1
+ R10_2 R10_3 R10_4 R10_5 R10_6 R10_7 R11_0 R11_1 R11_2 R11_3 R11_4 R11_5 R11_6 R11_7 D0_0 D0_1 D0_2
+ D0_3 D0_4 D0_5 D0_6 D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6 D3_0
+ D3_1 D3_2 D3_3 D3_4 D3_5 D3_6 S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 CKS0 CKS1 CKS2 CKS3

* ------------------------------------------------------------------------------
* Termination
* ------------------------------------------------------------------------------
xterm VDDQ VSS TN0 TN1 TN2 TN3 TN4 TN5 PAD rx_term

* ------------------------------------------------------------------------------
* Strobe path
* ------------------------------------------------------------------------------
xstrobe VDD VSS WCKT WCKC wck_p wck_n strobe_rx
xqgen   VDD VSS wck_p wck_n ph0 ph1 ph2 ph3 strobe_qgen

xdly0 VDD VSS ph0 D0_0 D0_1 D0_2 D0_3 D0_4 D0_5 D0_6 CKS0 phase_dly
xdly1 VDD VSS ph1 D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 CKS1 phase_dly
xdly2 VDD VSS ph2 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6 CKS2 phase_dly
xdly3 VDD VSS ph3 D3_0 D3_1 D3_2 D3_3 D3_4 D3_5 D3_6 CKS3 phase_dly

* ------------------------------------------------------------------------------
* References and slicers
* ------------------------------------------------------------------------------
xref0  VDDQ VSS R0_0 R0_1 R0_2 R0_3 R0_4 R0_5 R0_6 R0_7 vref0 vref_dac
xslc0  VDD VSS CKS0 PAD vref0 S0 sn0 strongarm
xref1  VDDQ VSS R1_0 R1_1 R1_2 R1_3 R1_4 R1_5 R1_6 R1_7 vref1 vref_dac
xslc1  VDD VSS CKS0 PAD vref1 S1 sn1 strongarm
xref2  VDDQ VSS R2_0 R2_1 R2_2 R2_3 R2_4 R2_5 R2_6 R2_7 vref2 vref_dac
xslc2  VDD VSS CKS0 PAD vref2 S2 sn2 strongarm
xref3  VDDQ VSS R3_0 R3_1 R3_2 R3_3 R3_4 R3_5 R3_6 R3_7 vref3 vref_dac
xslc3  VDD VSS CKS1 PAD vref3 S3 sn3 strongarm
xref4  VDDQ VSS R4_0 R4_1 R4_2 R4_3 R4_4 R4_5 R4_6 R4_7 vref4 vref_dac
xslc4  VDD VSS CKS1 PAD vref4 S4 sn4 strongarm
xref5  VDDQ VSS R5_0 R5_1 R5_2 R5_3 R5_4 R5_5 R5_6 R5_7 vref5 vref_dac
xslc5  VDD VSS CKS1 PAD vref5 S5 sn5 strongarm
xref6  VDDQ VSS R6_0 R6_1 R6_2 R6_3 R6_4 R6_5 R6_6 R6_7 vref6 vref_dac
xslc6  VDD VSS CKS2 PAD vref6 S6 sn6 strongarm
xref7  VDDQ VSS R7_0 R7_1 R7_2 R7_3 R7_4 R7_5 R7_6 R7_7 vref7 vref_dac
xslc7  VDD VSS CKS2 PAD vref7 S7 sn7 strongarm
xref8  VDDQ VSS R8_0 R8_1 R8_2 R8_3 R8_4 R8_5 R8_6 R8_7 vref8 vref_dac
xslc8  VDD VSS CKS2 PAD vref8 S8 sn8 strongarm
xref9  VDDQ VSS R9_0 R9_1 R9_2 R9_3 R9_4 R9_5 R9_6 R9_7 vref9 vref_dac
xslc9  VDD VSS CKS3 PAD vref9 S9 sn9 strongarm
xref10 VDDQ VSS R10_0 R10_1 R10_2 R10_3 R10_4 R10_5 R10_6 R10_7 vref10 vref_dac
xslc10 VDD VSS CKS3 PAD vref10 S10 sn10 strongarm
xref11 VDDQ VSS R11_0 R11_1 R11_2 R11_3 R11_4 R11_5 R11_6 R11_7 vref11 vref_dac
xslc11 VDD VSS CKS3 PAD vref11 S11 sn11 strongarm
.ends rx_lane
