* standby.sp  supply current of the comparator with the clock held low
* ------------------------------------------------------------------------------

.include ../build/netlist/comparator.spice

.param vdd=1.2  vcm=0.6

Vdd    VDD   0  {vdd}
Vss    VSS   0  0
Vclk   CLK   0  0
Vinp   INP   0  {vcm}
Vinn   INN   0  {vcm}

xdut   CLK INP INN OUTP_B OUTN_B VDD VSS  comparator
Coutp  OUTP_B  0  20f
Coutn  OUTN_B  0  20f

.op

.control
run
let idd_ua = -i(Vdd)*1e6
print idd_ua
.endc

.end
