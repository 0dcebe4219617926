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

* INP leads in the first evaluation and INN in the second; they swap halfway
* through the reset phase, clear of both clock edges
Vinp   INP   0  pulse({vcm+dvin/2} {vcm-dvin/2} {1.25*period} {edge} {edge} {period} {2*period})
Vinn   INN   0  pulse({vcm-dvin/2} {vcm+dvin/2} {1.25*period} {edge} {edge} {period} {2*period})

xdut   CLK INP INN OUTP_B OUTN_B VDD VSS  comparator
Coutp  OUTP_B  0  {cload}
Coutn  OUTN_B  0  {cload}

.csparam supply={vdd}
.csparam period={period}

* A 5 ps step moved the extracted delay by 0.2 ps against 2 ps, at half the cost.
.tran 5p {2*period}

* ==============================================================================
* Measurements
* ==============================================================================

* The latch is taken to regenerate once the winning node leads the other by
* 10 % of the supply. Each edge is searched only within its own evaluation
* phase, so that an output that never falls voids delay_ns instead of
* finding the edge of the other cycle.
.control
run
let half = 0.5 * supply
let lead = 0.1 * supply

* OUTP_B edge, INP above INN
meas tran tclk_p   when v(CLK)=$&half rise=1
meas tran tend_p   when v(CLK)=$&half fall=1
let spread_p = v(xdut.lp) - v(xdut.ln)
meas tran tlatch_p when spread_p=$&lead rise=1 from=$&tclk_p to=$&tend_p
meas tran tout_p   when v(OUTP_B)=$&half fall=1 from=$&tclk_p to=$&tend_p
let delay_p_ns     = (tout_p - tclk_p) * 1e9
let discharge_p_ns = (tlatch_p - tclk_p) * 1e9
let latch_p_ns     = (tout_p - tlatch_p) * 1e9
print delay_p_ns discharge_p_ns latch_p_ns

* OUTN_B edge, INN above INP
meas tran tclk_n   when v(CLK)=$&half rise=2
let tend_n = 2 * period
let spread_n = v(xdut.ln) - v(xdut.lp)
meas tran tlatch_n when spread_n=$&lead rise=1 from=$&tclk_n to=$&tend_n
meas tran tout_n   when v(OUTN_B)=$&half fall=1 from=$&tclk_n to=$&tend_n
let delay_n_ns     = (tout_n - tclk_n) * 1e9
let discharge_n_ns = (tlatch_n - tclk_n) * 1e9
let latch_n_ns     = (tout_n - tlatch_n) * 1e9
print delay_n_ns discharge_n_ns latch_n_ns

* slower edge
let delay_ns = max(delay_p_ns, delay_n_ns)
print delay_ns
.endc

.end
