* lowend.sp  decision time of the comparator at a low common mode
* ------------------------------------------------------------------------------

.include ../build/netlist/comparator.spice

* ==============================================================================
* Conditions
* ==============================================================================

.param vdd=1.2  vcm=0.45  dvin=0.05  cload=20f
.param edge=20p  reset=2n  evaluate=20n

Vdd    VDD   0  {vdd}
Vss    VSS   0  0
* one rising edge after a reset from the operating point
Vclk   CLK   0  pulse(0 {vdd} {reset} {edge} {edge} {evaluate} {2*(reset+evaluate)})
Vinp   INP   0  {vcm+dvin/2}
Vinn   INN   0  {vcm-dvin/2}

xdut   CLK INP INN OUTP_B OUTN_B VDD VSS  comparator
Coutp  OUTP_B  0  {cload}
Coutn  OUTN_B  0  {cload}

.csparam supply={vdd}
.csparam reset={reset}
.csparam evaluate={evaluate}

.save v(OUTP_B) v(OUTN_B)

* On the extracted cell a 10 ps step gave a decision 1.1 ps later than 2 ps
* at tt (1.619 against 1.618 ns) and 3.4 ps later at ss_cold (4.269 against
* 4.266 ns), with the same loser level, in less than half the run time
* (ngspice runs of this bench and of a copy with .tran 2p).
.tran 10p {reset+edge+evaluate}

* ==============================================================================
* Decision
* ==============================================================================

* The decision time runs from the start of the rising clock edge to where
* OUTP_B falls below 0.2 vdd, the winner level of benches/decide.sp. A
* decision that never comes within the evaluation prints no decision_ns.
.control
set num_threads=1
run
let low = 0.2 * supply
let finish = reset + evaluate
let evaluate_ns = evaluate * 1e9
let decided = -1
meas tran decided when v(OUTP_B)=$&low fall=1 from=$&reset to=$&finish
if decided > 0
  meas tran lowest min v(OUTN_B) from=$&reset to=$&decided
  let decision_ns = (decided - reset) * 1e9
  let loser_v = lowest
  print decision_ns loser_v
else
  echo lowend: no decision within $&evaluate_ns ns of the clock edge
end
.endc

.end
