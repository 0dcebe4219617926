* transistors and a resistor, no capacitor
.subckt comparator CLK INP INN OUTP_B OUTN_B VDD VSS
XMLN1 lp__label2xn1 ln VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
R0 lp__label2xn1 lp 12.5
.ends
