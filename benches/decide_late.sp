* decide_late.sp  decisions with the input changed late in reset
* ------------------------------------------------------------------------------

.include ../build/netlist/comparator.spice

* ==============================================================================
* Conditions
* ==============================================================================

.param vdd=1.2  vcm=0.6  period_ns=4  dvin=0.05  cload=20f  lead_ns=1
.param period={period_ns*1n}  edge=20p  lead={lead_ns*1n}
.param high={vcm+dvin/2}  low={vcm-dvin/2}

Vdd    VDD   0  {vdd}
Vss    VSS   0  0
Vclk   CLK   0  pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* Signs + + - - + - + -, each applied lead_ns before the rising clock edge of
* its cycle. After the first decision the pattern holds two repeats and five
* changes.
.param t0={0.5*period-lead}  t1={1.5*period-lead}  t2={2.5*period-lead}
.param t3={3.5*period-lead}  t4={4.5*period-lead}  t5={5.5*period-lead}
.param t6={6.5*period-lead}  t7={7.5*period-lead}

Vinp   INP   0  pwl(0 {low}
+                   {t0} {low}  {t0+edge} {high}
+                   {t2} {high} {t2+edge} {low}
+                   {t4} {low}  {t4+edge} {high}
+                   {t5} {high} {t5+edge} {low}
+                   {t6} {low}  {t6+edge} {high}
+                   {t7} {high} {t7+edge} {low})
Vinn   INN   0  pwl(0 {high}
+                   {t0} {high} {t0+edge} {low}
+                   {t2} {low}  {t2+edge} {high}
+                   {t4} {high} {t4+edge} {low}
+                   {t5} {low}  {t5+edge} {high}
+                   {t6} {high} {t6+edge} {low}
+                   {t7} {low}  {t7+edge} {high})

xdut   CLK INP INN OUTP_B OUTN_B VDD VSS  comparator
Coutp  OUTP_B  0  {cload}
Coutn  OUTN_B  0  {cload}

.csparam supply={vdd}
.csparam period={period}

.tran 10p {8*period+period/4}

* ==============================================================================
* Decisions
* ==============================================================================

* The rule of decide.sp: the winner is below 0.2 vdd as the clock starts to
* fall and the loser never dipped below vdd/2 while the clock was high.
.control
run
compose leads values 1 1 0 0 1 0 1 0
let wrong = 0
let cycle = 0
while cycle < 8
  let rise = (cycle + 0.5) * period
  let sample = (cycle + 1) * period
  let inp_leads = leads[cycle]
  if inp_leads > 0.5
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
