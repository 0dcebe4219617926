* three tail fingers and one other device
.subckt comparator CLK INP INN OUTP_B OUTN_B VDD VSS
X0 tail CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=4 l=0.15
X1 VSS CLK tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=4 l=0.15
X2 tail CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58
+ w=4.12 l=0.15
X3 clkb CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
.ends
