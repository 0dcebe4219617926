* wide.spice  base.spice with a wider device
.subckt cell A B VSS
X0 A__label0xt1 B__label1xt0 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
Rw0 A A__label0xt1 10.0
Rw1 B B__label1xt0 20.0
Cw0 A__label0xn0 B__label1xn0 1e-15
Cw1 A__label0xn0 VSS 2e-15
Cw2 B__label1xn0 0 3e-15
.ends cell
