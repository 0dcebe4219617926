* timing.sp  discharge and latch times of one evaluation
* ------------------------------------------------------------------------------

* The runner of karlatch agree writes these three files into the run folder.
* None of their parameters (vdd, dvin, vstart, sense) is set here as well,
* because ngspice silently keeps the last of two .param lines of one name.
.include corner.spice
.include params.spice
.include dut.spice

* ==============================================================================
* Conditions
* ==============================================================================

.param vcm=0.6  period_ns=4  cload=20f
.param period={period_ns*1n}  edge=20p

Vdd    VDD     0  {vdd}
Vss    VSS     0  0
Vclk   CLK     0  pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Vinp   INP     0  {vcm+dvin/2}
Vinn   INN     0  {vcm-dvin/2}
Coutp  OUTP_B  0  {cload}
Coutn  OUTN_B  0  {cload}

.csparam supply={vdd}
.csparam period={period}
.csparam edge={edge}
.csparam vstart={vstart}
.csparam sense={sense}

* A 0.5 ps step moved every time by less than 0.1 ps at tt on the shipped cell.
.tran 1p {period} 0 2p

* ==============================================================================
* Measurements
* ==============================================================================

* sense is 1 where the latch outputs rise from 0 V in evaluation and -1 where
* they fall from VDD. Both forms are turned into rising ones, with the winner
* (lp, as INP is above INN) heading for VDD, so one set of measurements serves
* both. The leader is the higher of the two turned nodes.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run

let half    = 0.5 * supply
let base    = (1 - sense) / 2 * supply
let rise_p  = base + sense * v(xdut.lp)
let rise_n  = base + sense * v(xdut.ln)
let leader  = (rise_p + rise_n + abs(rise_p - rise_n)) / 2
let spread  = abs(v(xdut.lp) - v(xdut.ln))
let sample  = period - edge

* edges
meas tran t_clk   when v(CLK)=$&half rise=1
meas tran t_start when leader=$&vstart rise=1

* Outputs already VDD/2 apart at the start have no latch time left.
meas tran spread_start find spread at=$&t_start
if spread_start ge half
  let t_end = t_start
else
  meas tran t_end when spread=$&half rise=1 from=$&t_start
end

meas tran t_out   when v(OUTP_B)=$&half fall=1 from=$&t_clk

* decision at the end of evaluation, and any fall of OUTN_B before it
meas tran outn_least min v(OUTN_B) from=$&t_clk to=$&sample
meas tran outp_last  find v(OUTP_B) at=$&sample
meas tran win_last   find rise_p at=$&sample
meas tran lose_last  find rise_n at=$&sample
let wrong = (outn_least lt half) or (outp_last gt 0.2 * supply) or (win_last lt 0.8 * supply) or (lose_last gt 0.2 * supply)

* Each figure is printed alone, so that a missing one leaves only its own
* line out.
let clk_ns       = t_clk * 1e9
let start_ns     = t_start * 1e9
let end_ns       = t_end * 1e9
let out_ns       = t_out * 1e9
let discharge_ns = (t_start - t_clk) * 1e9
let latch_ns     = (t_end - t_start) * 1e9
let total_ns     = (t_end - t_clk) * 1e9
let delay_ns     = (t_out - t_clk) * 1e9
print clk_ns
print start_ns
print end_ns
print out_ns
print discharge_ns
print latch_ns
print total_ns
print delay_ns
print wrong

wrdata wave.txt v(CLK) v(xdut.lp) v(xdut.ln) v(OUTP_B)
.endc

.end
