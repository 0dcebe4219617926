* delay.sp  clock-to-output delay of the comparator
* ------------------------------------------------------------------------------

.include ../build/netlist/comparator.spice

* ==============================================================================
* Conditions
* ==============================================================================

.param vdd=1.2  vcm=0.6  period_ns=4  dvin=0.01  cload=20f
.param period={period_ns*1n}  edge=20p

Vdd    VDD   0  {vdd}
Vss    VSS   0  0
Vclk   CLK   0  pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Vinp   INP   0  {vcm+dvin/2}
Vinn   INN   0  {vcm-dvin/2}

xdut   CLK INP INN OUTP_B OUTN_B VDD VSS  comparator
Coutp  OUTP_B  0  {cload}
Coutn  OUTN_B  0  {cload}

.tran 2p {period}

* ==============================================================================
* Measurements
* ==============================================================================

.csparam supply={vdd}

* The latch is taken to regenerate once lp leads ln by 10 % of the supply.
.control
run
let half = 0.5 * supply
let lead = 0.1 * supply
meas tran tclk   when v(CLK)=$&half rise=1
let spread = v(xdut.lp) - v(xdut.ln)
meas tran tlatch when spread=$&lead rise=1
meas tran tout   when v(OUTP_B)=$&half fall=1
let delay_ns     = (tout - tclk) * 1e9
let discharge_ns = (tlatch - tclk) * 1e9
let latch_ns     = (tout - tlatch) * 1e9
print delay_ns discharge_ns latch_ns
.endc

.end
