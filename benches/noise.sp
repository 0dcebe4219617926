* noise.sp  input-referred noise of the comparator from its S-curve
* ------------------------------------------------------------------------------

.include ../build/netlist/comparator.spice

* ==============================================================================
* Conditions
* ==============================================================================

.param vdd=1.2  vcm=0.6  period_ns=4  cload=20f
.param period={period_ns*1n}  edge=20p
.param levels=11  cycles=40  steps=16  source_step=50p

* Release device of the mid-discharge level; tests/plateau.test holds these
* to MRP in design/comparator/sizes.tcl.
.param release_w=0.6  release_l=0.15

* KLU refuses the noise analysis ("not (yet) supported"), and on the extracted
* netlist it stops with "timestep too small" within a few nanoseconds once an
* input source steps every few tens of picoseconds (trnoise, trrandom and a
* PWL alike, at tt), so this deck runs the sparse solver.
.option sparse

Vdd    VDD   0     {vdd}
Vss    VSS   0     0

* The lift holds CLK high for the operating point of the noise analysis. The
* edges sit 7 ps after the sampling instants: an edge on a breakpoint of the
* noise source stops the run with "timestep too small".
Vlift  CLK   clk0  0
Vclk   clk0  0     pulse(0 {vdd} {period/2+7p} {edge} {edge} {period/2-edge} {period})

* INP carries half the level and the noise, INN the other half
Vcm    cm    0     {vcm}
Vhalfp np    cm    0  ac 1
Vnoise INP   np    0  trnoise(0 {source_step} 0 0)
Vhalfn INN   cm    0

xdut   CLK INP INN OUTP_B OUTN_B VDD VSS  comparator
Coutp  OUTP_B  0  {cload}
Coutn  OUTN_B  0  {cload}

* Static preamp: fn and fp held through noiseless milliohms, their currents
* read as voltages. The transient opens the holds to a teraohm.
Rholdn hn    xdut.fn  1m  noisy=0
Rholdp hp    xdut.fp  1m  noisy=0
Vsensn hn    hold  0
Vsensp hp    hold  0
Vhold  hold  0     {vdd}
Hsensn on    0     Vsensn  1
Hsensp op    0     Vsensp  1

* Lone release device at VGS = VDS = VDD/2
Vref   ref   0     {vdd/2}
xref   ref ref 0 0  sky130_fd_pr__nfet_01v8_lvt  w={release_w} l={release_l} nf=1

.csparam supply={vdd}
.csparam period={period}
.csparam levels={levels}
.csparam cycles={cycles}
.csparam steps={steps}
.csparam source_step={source_step}

* ==============================================================================
* Measurement
* ==============================================================================

* 1. The static preamp. fn and fp are held halfway between VDD and the
*    threshold of MRP, the span over which the first stage integrates before
*    the latch is released, with CLK high. .noise gives the input-referred
*    density of INP, which alone carries the difference, averaged from 10 MHz
*    to 1 GHz.
* 2. The trip point without noise, by bisection of the first comparison from
*    the reset operating point over +/-250 mV. A step goes to the side whose
*    output is lower at the end of the evaluation, so a step near the trip
*    point that has not parted the outputs by then still counts.
* 3. The S-curve. trnoise carries the density as white noise sampled every
*    source_step, up to 1/(2 source_step). The levels are spaced by half the
*    sigma expected from the density over twice the time that the lower of
*    fn and fp takes to fall to the held level at the trip point, which a
*    steady fall would take to reach the threshold of MRP. They are centred
*    on the trip point. Each level runs its comparisons in one transient and writes its
*    outputs for `karlatch noise-fit`, which counts and fits them.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
setplot const
let threshold = @m.xref.msky130_fd_pr__nfet_01v8_lvt[vth]
let middle_level = (supply + threshold) / 2
alter @Vhold[dc] = middle_level
alter @Vlift[dc] = supply
op
let held = (v(xdut.fn) + v(xdut.fp)) / 2
set held = "$&held"
noise v(on,op) Vhalfp dec 10 10meg 1g
let total = inoise_total
set total = "$&total"
setplot const
let held = $held
let total = $total
let density = total * total / (1e9 - 10e6)
let density_nv = sqrt(density) * 1e9
let threshold_mv = threshold * 1000
let held_mv = held * 1000
setplot const
alter @Vlift[dc] = 0
alter @Rholdn[resistance] = 1e12
alter @Rholdp[resistance] = 1e12
save v(OUTP_B) v(OUTN_B) v(xdut.fn) v(xdut.fp)

let low = -0.25
let high = 0.25
let step = 0
let stopped = 0
let edge_time = period / 2 + 17e-12
let sample = period + 5e-12
while step < steps
  let middle = (low + high) / 2
  alter @Vhalfp[dc] = middle / 2
  alter @Vhalfn[dc] = -middle / 2
  tran 5p $&sample
  let last = length(v(OUTP_B)) - 1
  let parted = v(OUTN_B)[last] - v(OUTP_B)[last]
  let lower = (v(xdut.fn) + v(xdut.fp) - abs(v(xdut.fn) - v(xdut.fp))) / 2
  let late = (lower gt middle_level) + (time lt edge_time)
  let released = vecmin(time + late)
  set parted = "$&parted"
  set released = "$&released"
  setplot const
  destroy all
  let release_time = $released
  if $parted > 0
    let high = middle
  end
  if $parted < 0
    let low = middle
  end
  if $parted = 0
    let low = middle
    let high = middle
    let stopped = 1
    break
  end
  let step = step + 1
end
let trip = (low + high) / 2
let trip_mv = trip * 1000

if (low gt -0.25) and (high lt 0.25)
  let window = 2 * (release_time - edge_time)
  if release_time gt period
    let window = period / 2
  end
  let expected = sqrt(density / (2 * window))
  let level_step = expected / 2
  let amplitude = sqrt(density / (2 * source_step))
  let window_ps = window * 1e12
  let expected_mv = expected * 1000
  let source_mv = amplitude * 1000
  print held_mv threshold_mv density_nv window_ps expected_mv source_mv trip_mv
  alter @Vnoise[trnoise] = [ $&amplitude $&source_step 0 0 ]
  echo "supply $&supply" > scurve.txt
  echo "period $&period" >> scurve.txt
  echo "cycles $&cycles" >> scurve.txt
  echo "trip $&trip" >> scurve.txt
  let level = 0
  let duration = cycles * period + 5e-12
  while level < levels
    let input = trip + (level - (levels - 1) / 2) * level_step
    alter @Vhalfp[dc] = input / 2
    alter @Vhalfn[dc] = -input / 2
    tran 20p $&duration
    wrdata scurve_{$&level}.txt v(OUTP_B) v(OUTN_B)
    setplot const
    destroy all
    echo "level $&level $&input" >> scurve.txt
    let level = level + 1
  end
else
  echo noise: the trip point lies outside +/-250 mV
end
.endc

.end
