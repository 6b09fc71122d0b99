* ------------------------------------------------------------------------------
* zq_replica.sp  1:4 binary copy of the driver slices for ZQ
* ------------------------------------------------------------------------------
* Leg k is zq_leg at weight 2^k, which is 2^k quarter slices. At ZQ the
* pull-ups under the count U meet RZQ. At ZQPD a second copy of them meets
* the pull-down legs under the count D.

.subckt zq_replica VDDQ VSS EN U0 U1 U2 U3 U4 U5 D0 D1 D2 D3 D4 D5 ZQ ZQPD
xleg0 VDDQ VSS EN U0 D0 ZQ ZQPD zq_leg weight=1
xleg1 VDDQ VSS EN U1 D1 ZQ ZQPD zq_leg weight=2
xleg2 VDDQ VSS EN U2 D2 ZQ ZQPD zq_leg weight=4
xleg3 VDDQ VSS EN U3 D3 ZQ ZQPD zq_leg weight=8
xleg4 VDDQ VSS EN U4 D4 ZQ ZQPD zq_leg weight=16
xleg5 VDDQ VSS EN U5 D5 ZQ ZQPD zq_leg weight=32

* wire loads of the joined nets, one each as in a leaf cell
Cwire_en   EN   VSS {0.15f*cscale}
Cwire_u0   U0   VSS {0.15f*cscale}
Cwire_u1   U1   VSS {0.15f*cscale}
Cwire_u2   U2   VSS {0.15f*cscale}
Cwire_u3   U3   VSS {0.15f*cscale}
Cwire_u4   U4   VSS {0.15f*cscale}
Cwire_u5   U5   VSS {0.15f*cscale}
Cwire_d0   D0   VSS {0.15f*cscale}
Cwire_d1   D1   VSS {0.15f*cscale}
Cwire_d2   D2   VSS {0.15f*cscale}
Cwire_d3   D3   VSS {0.15f*cscale}
Cwire_d4   D4   VSS {0.15f*cscale}
Cwire_d5   D5   VSS {0.15f*cscale}
Cwire_zq   ZQ   VSS {0.15f*cscale}
Cwire_zqpd ZQPD VSS {0.15f*cscale}
.ends zq_replica
