* ------------------------------------------------------------------------------
* cal_path.sp  cal comparator behind cal_swap with its own reference
* ------------------------------------------------------------------------------
* SEL low reads PAD; SEL high reads ZQ, or ZQPD with PDSEL high. SWAP high
* puts the reference on INP, so OUTP is high when the reading is below it.

.subckt cal_path VDD VDDQ VSS CK SEL PDSEL SWAP B0 B1 B2 B3 B4 B5 B6 B7 PAD ZQ ZQPD OUTP OUTN
xref VDDQ VSS B0 B1 B2 B3 B4 B5 B6 B7 calref vref_dac
xsw  VDD VSS SEL PDSEL SWAP PAD ZQ ZQPD calref inp inn cal_swap
xcmp VDD VSS CK inp inn OUTP OUTN strongarm
.ends cal_path
