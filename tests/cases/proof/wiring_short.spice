* a capacitor without its value
.subckt comparator CLK INP INN OUTP_B OUTN_B VDD VSS
C0 lp__label2xn1 VSS
.ends
