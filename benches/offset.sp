* offset.sp  input-referred offset of the comparator by trip-point bisection
* ------------------------------------------------------------------------------

.include ../build/netlist/comparator.spice

* ==============================================================================
* Conditions
* ==============================================================================

* One comparison a step: the clock rises after a short reset and the outputs
* are sampled at the end of the 2 ns evaluation phase of the 250 MHz clock.
.param vdd=1.2  vcm=0.6  period_ns=4  cload=20f  steps=13
.param period={period_ns*1n}  edge=20p  hold=200p

Vdd    VDD   0  {vdd}
Vss    VSS   0  0
* the clock rises once and stays high through the longer evaluation too
Vclk   CLK   0  pulse(0 {vdd} {hold} {edge} {edge} {100*period} {200*period})

* the control block steps both inputs about vcm
Vinp   INP   0  {vcm}
Vinn   INN   0  {vcm}

xdut   CLK INP INN OUTP_B OUTN_B VDD VSS  comparator
Coutp  OUTP_B  0  {cload}
Coutn  OUTN_B  0  {cload}

.csparam supply={vdd}
.csparam common={vcm}
.csparam period={period}
.csparam steps={steps}
.csparam sample={hold+period/2}

.save v(OUTP_B) v(OUTN_B)

* ==============================================================================
* Bisection
* ==============================================================================

* Thirteen steps over +/-250 mV leave a bracket of 61 uV. Each step sets the
* input difference with alter and runs a new transient from the reset
* operating point, with no reset command, so the circuit and its mismatch
* sample are the same in every step.
*
* A step is decided for the side whose output is below 0.2 vdd at the
* sampling instant while the other is above vdd/2, the two levels of
* benches/decide.sp. The decide bench holds the loser above vdd/2 over the
* whole phase; within a millivolt of the trip point both outputs fall before
* the latch parts them (at tt, 1 mV from the trip point, the loser fell to
* 0.21 V and recovered), so here the loser is judged at the sampling instant
* and such steps are counted in dips. Within about 0.1 mV of the trip point
* the latch may not part the outputs within the 2 ns phase; such a step is
* run again with an evaluation of 10 ns and counted in late. A step still
* decided neither way ends the search: once both edges have moved and the
* bracket is below 1 mV, that step's input is the trip point (metastable is
* set); earlier, it prints nothing, so a cell that never decides gives no
* value. A bracket that never leaves either edge of the window prints
* nothing either. The waveforms are read as vectors, not with meas, so that
* the bench prints no figure but its own.
.control
set num_threads=1
let low = -0.25
let high = 0.25
let step = 0
let undecided = 0
let dips = 0
let late = 0
let metastable = 0
let longer = sample + 4 * period
while step < steps
  let middle = (low + high) / 2
  alter @Vinp[dc] = common + middle / 2
  alter @Vinn[dc] = common - middle / 2
  let attempt = 0
  let decided = 0
  while attempt lt 2
    if attempt = 0
      tran 5p $&sample
    else
      tran 5p $&longer
    end
    let last = length(v(OUTP_B)) - 1
    let outp_end = v(OUTP_B)[last]
    let outn_end = v(OUTN_B)[last]
    let outp_low = vecmin(v(OUTP_B))
    let outn_low = vecmin(v(OUTN_B))
    let inp_wins = (outp_end lt 0.2 * supply) and (outn_end gt 0.5 * supply)
    let inn_wins = (outn_end lt 0.2 * supply) and (outp_end gt 0.5 * supply)
    let dipped = (inp_wins and (outn_low lt 0.5 * supply)) or (inn_wins and (outp_low lt 0.5 * supply))
    set inp = "$&inp_wins"
    set inn = "$&inn_wins"
    set dip = "$&dipped"
    * the search state lives in the constant plot, the waveforms go
    setplot const
    destroy all
    if $inp
      let high = middle
      let decided = 1
    end
    if $inn
      let low = middle
      let decided = 1
    end
    if decided
      let dips = dips + $dip
      let late = late + attempt
      break
    end
    let attempt = attempt + 1
  end
  if decided = 0
    if (low gt -0.25) and (high lt 0.25) and (high - low lt 0.001)
      let metastable = 1
      let low = middle
      let high = middle
    else
      let undecided = 1
      echo offset: step $&step at $&middle V decided neither way
    end
    break
  end
  let step = step + 1
end
if undecided = 0
  if low > -0.25
    if high < 0.25
      let offset_mv = (low + high) / 2 * 1000
      print offset_mv dips late metastable
    else
      echo offset: the trip point lies above +250 mV
    end
  else
    echo offset: the trip point lies below -250 mV
  end
end
.endc

.end
