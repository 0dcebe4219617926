* latch_noise.sp  noise of the latch devices against the input noise
* ------------------------------------------------------------------------------

.include ../build/netlist/comparator.spice

* input_on and latch_on switch the two groups of sources, level_scale sets the
* level spacing against the input-noise estimate
.include latch_case.sp

* ==============================================================================
* Conditions
* ==============================================================================

.param vdd=1.2  vcm=0.6  period_ns=4  cload=20f
.param period={period_ns*1n}  edge=20p
.param levels=11  cycles=40  steps=16  source_step=50p
.param release_w=0.6  release_l=0.15

.param latch_n_w=1  latch_n_l=0.15  latch_p_w=4  latch_p_l=0.35
.param boltzmann_t=4.14e-21

.option sparse

Vdd    VDD   0     {vdd}
Vss    VSS   0     0

Vlift  CLK   clk0  0
Vclk   clk0  0     pulse(0 {vdd} {period/2+7p} {edge} {edge} {period/2-edge} {period})

Vcm    cm    0     {vcm}
Vhalfp np    cm    0  ac 1
Vnoise INP   np    0  trnoise(0 {source_step} 0 0)
Vhalfn INN   cm    0

xdut   CLK INP INN OUTP_B OUTN_B VDD VSS  comparator
Coutp  OUTP_B  0  {cload}
Coutn  OUTN_B  0  {cload}

* Drain current noise of the latch devices, each across its channel
Inmrp  xdut.lp   0         trnoise(0 {source_step} 0 0)
Inmrn  xdut.ln   0         trnoise(0 {source_step} 0 0)
Inmln1 xdut.lp   0         trnoise(0 {source_step} 0 0)
Inmln2 xdut.ln   0         trnoise(0 {source_step} 0 0)
Inmlp1 xdut.top  xdut.lp   trnoise(0 {source_step} 0 0)
Inmlp2 xdut.top  xdut.ln   trnoise(0 {source_step} 0 0)

* Static preamp holds, as in benches/noise.sp
Rholdn hn    xdut.fn  1m  noisy=0
Rholdp hp    xdut.fp  1m  noisy=0
Vsensn hn    hold  0
Vsensp hp    hold  0
Vhold  hold  0     {vdd}
Hsensn on    0     Vsensn  1
Hsensp op    0     Vsensp  1

* Lone release device for the threshold, and lone copies of MRP, MLN1 and
* MLP1 whose drain current noise gives the kit's own factor over 4kT gm
Vref   ref   0     {vdd/2}
xref   ref ref 0 0  sky130_fd_pr__nfet_01v8_lvt  w={release_w} l={release_l} nf=1

Vgr    gr    0     {vdd/2}  ac 1
Vdr    dr    0     {vdd/2}
Vpr    dr    dlr   0
Hpr    pr    0     Vpr  1
xlr    dlr gr 0 0  sky130_fd_pr__nfet_01v8_lvt  w={release_w} l={release_l} nf=1

Vgn    gn    0     {vdd/2}  ac 1
Vdn    dn    0     {vdd/2}
Vpn    dn    dln   0
Hpn    pn    0     Vpn  1
xln    dln gn 0 0  sky130_fd_pr__nfet_01v8_lvt  w={latch_n_w} l={latch_n_l} nf=1

Vtop   stop  0     {vdd}
Vgp    gp    0     {vdd/2}  ac 1
Vdp    dp    0     {vdd/2}
Vpp    dlp   dp    0
Hpp    pp    0     Vpp  1
xlp    dlp gp stop VDD  sky130_fd_pr__pfet_01v8_lvt  w={latch_p_w} l={latch_p_l} nf=1

.csparam supply={vdd}
.csparam period={period}
.csparam levels={levels}
.csparam cycles={cycles}
.csparam steps={steps}
.csparam source_step={source_step}
.csparam boltzmann_t={boltzmann_t}
.csparam input_on={input_on}
.csparam latch_on={latch_on}
.csparam level_scale={level_scale}

* ==============================================================================
* Measurement
* ==============================================================================

* 1. The input-referred density of the static preamp, as in benches/noise.sp.
* 2. The trip point without noise by bisection, then one transient at the trip
*    point that saves the gm of every latch device. The metastable point is
*    the last instant after the edge at which lp and ln lie within 50 mV of
*    each other, where the latch leaves its balance.
* 3. The kit's drain current noise of lone copies of MRP, MLN1 and MLP1 at
*    their voltages at that instant, from .noise over 10 MHz to 1 GHz, as a
*    factor over 4kT gm. Each source carries 4kT gm of its device at the
*    metastable point times that factor.
* 4. The S-curve with the sources switched by input_on and latch_on.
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
noise v(on,op) Vhalfp dec 10 10meg 1g
let total = inoise_total
set total = "$&total"
setplot const
let total = $total
let density = total * total / (1e9 - 10e6)
let density_nv = sqrt(density) * 1e9
alter @Vlift[dc] = 0
alter @Rholdn[resistance] = 1e12
alter @Rholdp[resistance] = 1e12
save v(OUTP_B) v(OUTN_B) v(xdut.fn) v(xdut.fp)

let low = -0.25
let high = 0.25
let step = 0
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
    break
  end
  let step = step + 1
end
let trip = (low + high) / 2
let trip_mv = trip * 1000

* gm of the latch devices at the metastable point
alter @Vhalfp[dc] = trip / 2
alter @Vhalfn[dc] = -trip / 2
save v(xdut.lp) v(xdut.ln) v(xdut.fn) v(xdut.top)
save @m.xdut.xmrp.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xmrn.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xdut.xmln1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xmln2.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xdut.xmlp1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xmlp2.msky130_fd_pr__pfet_01v8_lvt[gm]
tran 5p $&sample
let together = (abs(v(xdut.lp) - v(xdut.ln)) lt 0.05) * (time gt edge_time)
let metastable = vecmax(time * together)
let gmrp = @m.xdut.xmrp.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmrn = @m.xdut.xmrn.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmln1 = @m.xdut.xmln1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmln2 = @m.xdut.xmln2.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmlp1 = @m.xdut.xmlp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gmlp2 = @m.xdut.xmlp2.msky130_fd_pr__pfet_01v8_lvt[gm]
meas tran gm_mrp find gmrp at=$&metastable
meas tran gm_mrn find gmrn at=$&metastable
meas tran gm_mln1 find gmln1 at=$&metastable
meas tran gm_mln2 find gmln2 at=$&metastable
meas tran gm_mlp1 find gmlp1 at=$&metastable
meas tran gm_mlp2 find gmlp2 at=$&metastable
meas tran fn_meta find v(xdut.fn) at=$&metastable
meas tran lp_meta find v(xdut.lp) at=$&metastable
meas tran top_meta find v(xdut.top) at=$&metastable
set values = ( "$&metastable" "$&gm_mrp" "$&gm_mrn" "$&gm_mln1" "$&gm_mln2" "$&gm_mlp1" "$&gm_mlp2" "$&fn_meta" "$&lp_meta" "$&top_meta" )
setplot const
destroy all
let metastable = $values[1]
let gm_mrp = $values[2]
let gm_mrn = $values[3]
let gm_mln1 = $values[4]
let gm_mln2 = $values[5]
let gm_mlp1 = $values[6]
let gm_mlp2 = $values[7]
let fn_meta = $values[8]
let lp_meta = $values[9]
let top_meta = $values[10]

* the kit's factors at the bias of each device at that instant; the saves of
* the transient would leave the noise totals out
delete all
alter @Vgr[dc] = fn_meta
alter @Vdr[dc] = lp_meta
alter @Vgn[dc] = lp_meta
alter @Vdn[dc] = lp_meta
alter @Vtop[dc] = top_meta
alter @Vgp[dc] = lp_meta
alter @Vdp[dc] = lp_meta
op
let gm_lr = @m.xlr.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_ln = @m.xln.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_lp = @m.xlp.msky130_fd_pr__pfet_01v8_lvt[gm]
set lone = ( "$&gm_lr" "$&gm_ln" "$&gm_lp" )
noise v(pr) Vgr dec 10 10meg 1g
let drain_total = onoise_total
set release_total = "$&drain_total"
noise v(pn) Vgn dec 10 10meg 1g
let drain_total = onoise_total
set latch_n_total = "$&drain_total"
noise v(pp) Vgp dec 10 10meg 1g
let drain_total = onoise_total
set latch_p_total = "$&drain_total"
setplot const
let gm_lr = $lone[1]
let gm_ln = $lone[2]
let gm_lp = $lone[3]
let factor_release = $release_total * $release_total / (1e9 - 10e6) / (boltzmann_t * gm_lr)
let factor_latch_n = $latch_n_total * $latch_n_total / (1e9 - 10e6) / (boltzmann_t * gm_ln)
let factor_latch_p = $latch_p_total * $latch_p_total / (1e9 - 10e6) / (boltzmann_t * gm_lp)

let metastable_ps = (metastable - edge_time) * 1e12
let window = 2 * (release_time - edge_time)
let expected = sqrt(density / (2 * window))
let level_step = level_scale * expected / 2
let amplitude = input_on * sqrt(density / (2 * source_step))
let scale = latch_on * sqrt(boltzmann_t / (2 * source_step))
print density_nv trip_mv metastable_ps fn_meta lp_meta top_meta
print gm_mrp gm_mrn gm_mln1 gm_mln2 gm_mlp1 gm_mlp2 gm_lr gm_ln gm_lp factor_release factor_latch_n factor_latch_p
alter @Vnoise[trnoise] = [ $&amplitude $&source_step 0 0 ]
let current = scale * sqrt(factor_release * gm_mrp)
alter @Inmrp[trnoise] = [ $&current $&source_step 0 0 ]
let current = scale * sqrt(factor_release * gm_mrn)
alter @Inmrn[trnoise] = [ $&current $&source_step 0 0 ]
let current = scale * sqrt(factor_latch_n * gm_mln1)
alter @Inmln1[trnoise] = [ $&current $&source_step 0 0 ]
let current = scale * sqrt(factor_latch_n * gm_mln2)
alter @Inmln2[trnoise] = [ $&current $&source_step 0 0 ]
let current = scale * sqrt(factor_latch_p * gm_mlp1)
alter @Inmlp1[trnoise] = [ $&current $&source_step 0 0 ]
let current = scale * sqrt(factor_latch_p * gm_mlp2)
alter @Inmlp2[trnoise] = [ $&current $&source_step 0 0 ]

save v(OUTP_B) v(OUTN_B)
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
.endc

.end
