* sources.sp  source-node difference at the rising clock edge
* ------------------------------------------------------------------------------

.include ../build/netlist/comparator.spice

* ==============================================================================
* Conditions
* ==============================================================================

.param vdd=1.2  vcm=1.1  period_ns=4  dvin=0.05  cload=20f
.param period={period_ns*1n}  edge=20p  cycles=8

Vdd    VDD   0  {vdd}
Vss    VSS   0  0
Vclk   CLK   0  pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* INP leads in even cycles and INN in odd ones
Vinp   INP   0  pulse({vcm+dvin/2} {vcm-dvin/2} {period} {edge} {edge} {period-edge} {2*period})
Vinn   INN   0  pulse({vcm-dvin/2} {vcm+dvin/2} {period} {edge} {edge} {period-edge} {2*period})

xdut   CLK INP INN OUTP_B OUTN_B VDD VSS  comparator
Coutp  OUTP_B  0  {cload}
Coutn  OUTN_B  0  {cload}

.csparam period={period}
.csparam cycles={cycles}

.save v(xdut.sn) v(xdut.sp)

* On the extracted cell a 10 ps step gave sn - sp within 0.03 mV of 2 ps at
* tt and 0.26 mV (1 %) above it at ss_cold, in 40 % of the run time
* (ngspice runs of this bench and of a copy with .tran 2p).
.tran 10p {cycles*period}

* ==============================================================================
* Source nodes
* ==============================================================================

* sn - sp at the start of each rising clock edge, signed so that it is
* positive when sn is above sp while INP leads. Cycle 0 starts from the
* operating point rather than from a previous evaluation and is left out.
* A failed meas leaves edge_v at its marker, so that cycle prints no line.
.control
set num_threads=1
run
let difference = v(xdut.sn) - v(xdut.sp)
let source_max_mv = 0
let cycle = 1
while cycle < cycles
  let rise = (cycle + 0.5) * period
  let edge_v = 1e30
  meas tran edge_v find difference at=$&rise
  if edge_v < 1e29
    let source_mv = edge_v * 1000
    if cycle % 2 = 1
      let source_mv = -source_mv
    end
    print source_mv
    let source_max_mv = max(source_max_mv, abs(source_mv))
  else
    echo sources: no sn - sp at the edge of cycle $&cycle
  end
  let cycle = cycle + 1
end
print source_max_mv
.endc

.end
