* ------------------------------------------------------------------------------
* cm_boost.sp  three-branch push-pull current stage at the pad
* ------------------------------------------------------------------------------
* Branch k conducts for symbols s = 2m + l up to k, so the current at level s
* is the sum of the branches from s up. Each branch holds a static signed
* code: six binary bits of 80 uA and the sign on bit 6, a push when set.
* Each bit is a cm_bit at its binary weight. cm_sel holds the input chains,
* the selects and one push switch a branch.

.subckt cm_boost VDD VDDQ VSS M L EN VBN VBP B0_0 B0_1 B0_2 B0_3 B0_4 B0_5 B0_6 B1_0 B1_1 B1_2
+ B1_3 B1_4 B1_5 B1_6 B2_0 B2_1 B2_2 B2_3 B2_4 B2_5 B2_6 PAD

xsel VDD VDDQ VSS M L EN B0_6 B1_6 B2_6 SELB0 SELB1 SELB2 PX0 PX1 PX2 PAD cm_sel

* branch 0, on at s = 0
xbit0_0 VDD VDDQ VSS VBN VBP SELB0 B0_0 PX0 PAD cm_bit weight=1
xbit0_1 VDD VDDQ VSS VBN VBP SELB0 B0_1 PX0 PAD cm_bit weight=2
xbit0_2 VDD VDDQ VSS VBN VBP SELB0 B0_2 PX0 PAD cm_bit weight=4
xbit0_3 VDD VDDQ VSS VBN VBP SELB0 B0_3 PX0 PAD cm_bit weight=8
xbit0_4 VDD VDDQ VSS VBN VBP SELB0 B0_4 PX0 PAD cm_bit weight=16
xbit0_5 VDD VDDQ VSS VBN VBP SELB0 B0_5 PX0 PAD cm_bit weight=32

* branch 1, on at s <= 1
xbit1_0 VDD VDDQ VSS VBN VBP SELB1 B1_0 PX1 PAD cm_bit weight=1
xbit1_1 VDD VDDQ VSS VBN VBP SELB1 B1_1 PX1 PAD cm_bit weight=2
xbit1_2 VDD VDDQ VSS VBN VBP SELB1 B1_2 PX1 PAD cm_bit weight=4
xbit1_3 VDD VDDQ VSS VBN VBP SELB1 B1_3 PX1 PAD cm_bit weight=8
xbit1_4 VDD VDDQ VSS VBN VBP SELB1 B1_4 PX1 PAD cm_bit weight=16
xbit1_5 VDD VDDQ VSS VBN VBP SELB1 B1_5 PX1 PAD cm_bit weight=32

* branch 2, on at s <= 2
xbit2_0 VDD VDDQ VSS VBN VBP SELB2 B2_0 PX2 PAD cm_bit weight=1
xbit2_1 VDD VDDQ VSS VBN VBP SELB2 B2_1 PX2 PAD cm_bit weight=2
xbit2_2 VDD VDDQ VSS VBN VBP SELB2 B2_2 PX2 PAD cm_bit weight=4
xbit2_3 VDD VDDQ VSS VBN VBP SELB2 B2_3 PX2 PAD cm_bit weight=8
xbit2_4 VDD VDDQ VSS VBN VBP SELB2 B2_4 PX2 PAD cm_bit weight=16
xbit2_5 VDD VDDQ VSS VBN VBP SELB2 B2_5 PX2 PAD cm_bit weight=32

* Wire loads of the nets that only the bits reach, one each as in a leaf cell.
* cm_bit loads its inner nets alone, and cm_sel loads SELB, PX and PAD.
Cwire_vbn  VBN  VSS {0.15f*cscale}
Cwire_vbp  VBP  VSS {0.15f*cscale}
Cwire_b0_0 B0_0 VSS {0.15f*cscale}
Cwire_b0_1 B0_1 VSS {0.15f*cscale}
Cwire_b0_2 B0_2 VSS {0.15f*cscale}
Cwire_b0_3 B0_3 VSS {0.15f*cscale}
Cwire_b0_4 B0_4 VSS {0.15f*cscale}
Cwire_b0_5 B0_5 VSS {0.15f*cscale}
Cwire_b1_0 B1_0 VSS {0.15f*cscale}
Cwire_b1_1 B1_1 VSS {0.15f*cscale}
Cwire_b1_2 B1_2 VSS {0.15f*cscale}
Cwire_b1_3 B1_3 VSS {0.15f*cscale}
Cwire_b1_4 B1_4 VSS {0.15f*cscale}
Cwire_b1_5 B1_5 VSS {0.15f*cscale}
Cwire_b2_0 B2_0 VSS {0.15f*cscale}
Cwire_b2_1 B2_1 VSS {0.15f*cscale}
Cwire_b2_2 B2_2 VSS {0.15f*cscale}
Cwire_b2_3 B2_3 VSS {0.15f*cscale}
Cwire_b2_4 B2_4 VSS {0.15f*cscale}
Cwire_b2_5 B2_5 VSS {0.15f*cscale}
.ends cm_boost
