* a capacitor value that is no number
.subckt comparator CLK INP INN OUTP_B OUTN_B VDD VSS
C0 lp__label2xn1 VSS 1.5f
C1 fn__label0xn4 VSS 1.5ff
.ends
