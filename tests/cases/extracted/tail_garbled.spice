* a tail finger with a garbled width
.subckt comparator CLK INP INN OUTP_B OUTN_B VDD VSS
X0 tail CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=4.x l=0.15
.ends
