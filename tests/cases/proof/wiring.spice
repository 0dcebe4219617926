* pieces of lp and fn with wiring capacitors
.subckt comparator CLK INP INN OUTP_B OUTN_B VDD VSS
XMLN1 lp__label2xn1 ln VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMRP lp fn__label0xn4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15
R0 lp__label2xn1 lp 12.5
C0 lp__label2xn1 VSS 1.5f
C1 fn__label0xn4 VSS 0.002p
C2 lp fn__label0xn4 3e-16
C3 lp__label2xn1 lp__a_10_20n2 4f
c4 fn VDD 2.5E-15
C5 ln__label1xn1 VSS 7f
C6 lpx__label3xn1 VSS 9f
.ends
