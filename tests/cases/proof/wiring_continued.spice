* a capacitor line continued on the next line
.subckt comparator CLK INP INN OUTP_B OUTN_B VDD VSS
C0 lp__label2xn1 VSS 1.5f
C1 fn__label0xn4 VSS 2f
+ m=2
.ends
