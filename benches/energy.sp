* energy.sp  energy per comparison of the comparator
* ------------------------------------------------------------------------------

.include ../build/netlist/comparator.spice

* ==============================================================================
* Conditions
* ==============================================================================

.param vdd=1.2  vcm=0.6  period_ns=4  dvin=0.01  cload=20f
.param period={period_ns*1n}  edge=20p  cycles=8

Vdd    VDD   0  {vdd}
Vss    VSS   0  0
Vclk   CLK   0  pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* dVin changes sign at the start of every reset phase
Vinp   INP   0  pulse({vcm+dvin/2} {vcm-dvin/2} {period} {edge} {edge} {period-edge} {2*period})
Vinn   INN   0  pulse({vcm-dvin/2} {vcm+dvin/2} {period} {edge} {edge} {period-edge} {2*period})

xdut   CLK INP INN OUTP_B OUTN_B VDD VSS  comparator
Coutp  OUTP_B  0  {cload}
Coutn  OUTN_B  0  {cload}

* A CMOS clock driver draws from its supply the charge that it pushes into CLK,
* and returns nothing when CLK falls, so only the positive current counts.
Bclkq  clkcharge  0  v=max(-i(Vclk), 0)
Rclkq  clkcharge  0  1g

.tran 2p {(cycles+1)*period}

* ==============================================================================
* Measurements
* ==============================================================================

* The first cycle settles the latch state from the operating point.
.meas tran qvdd   integ i(Vdd)          from={period} to={(cycles+1)*period}
.meas tran qclk   integ v(clkcharge)    from={period} to={(cycles+1)*period}
.meas tran vdd_energy_pj  param='-qvdd*vdd/cycles*1e12'
.meas tran clk_energy_pj  param='qclk*vdd/cycles*1e12'
.meas tran energy_pj      param='vdd_energy_pj+clk_energy_pj'

.end
