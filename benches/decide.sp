* decide.sp  decisions of the comparator at one common mode
* ------------------------------------------------------------------------------

.include ../build/netlist/comparator.spice

* ==============================================================================
* Conditions
* ==============================================================================

.param vdd=1.2  vcm=0.6  period_ns=4  dvin=0.05  cload=20f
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

.csparam supply={vdd}
.csparam period={period}
.csparam cycles={cycles}

* A 10 ps step gave the same counts as 2 ps at every corner and common mode
* of the first cut in a third of the time.
.tran 10p {cycles*period+period/4}

* ==============================================================================
* Decisions
* ==============================================================================

* A decision is right when the winner is below 0.2 vdd as the clock starts to
* fall and the loser never dipped below vdd/2 while the clock was high.
.control
run
let wrong = 0
let cycle = 0
while cycle < cycles
  let rise = (cycle + 0.5) * period
  let sample = (cycle + 1) * period
  if cycle % 2 = 0
    meas tran winner find v(OUTP_B) at=$&sample
    meas tran loser min v(OUTN_B) from=$&rise to=$&sample
  else
    meas tran winner find v(OUTN_B) at=$&sample
    meas tran loser min v(OUTP_B) from=$&rise to=$&sample
  end
  if winner > 0.2 * supply
    let wrong = wrong + 1
  else
    if loser < 0.5 * supply
      let wrong = wrong + 1
    end
  end
  let cycle = cycle + 1
end
print wrong
.endc

.end
