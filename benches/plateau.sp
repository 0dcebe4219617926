* plateau.sp  fn plateau against the release device threshold
* ------------------------------------------------------------------------------

.include ../build/netlist/comparator.spice

* ==============================================================================
* Conditions
* ==============================================================================

.param vdd=1.2  vcm=1.1  period_ns=4  cload=20f
.param period={period_ns*1n}  edge=20p

* Release device of the threshold reference; tests/plateau.test holds these
* to MRP in design/comparator/sizes.tcl.
.param release_w=0.6  release_l=0.15

Vdd    VDD   0  {vdd}
Vss    VSS   0  0
Vclk   CLK   0  pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Vinp   INP   0  {vcm}
Vinn   INN   0  {vcm}

xdut   CLK INP INN OUTP_B OUTN_B VDD VSS  comparator
Coutp  OUTP_B  0  {cload}
Coutn  OUTN_B  0  {cload}

* Lone release device at VGS = VDS = VDD/2
Vref   ref   0  {vdd/2}
xref   ref ref 0 0  sky130_fd_pr__nfet_01v8_lvt  w={release_w} l={release_l} nf=1

.csparam supply={vdd}

.tran 5p {period}

* ==============================================================================
* Measurements
* ==============================================================================

* The plateau is the lowest fn within 600 ps of the rising clock edge, with
* both inputs equal, and the margin is its height above the threshold of MRP.
.control
op
let threshold = @m.xref.msky130_fd_pr__nfet_01v8_lvt[vth] * 1000
set threshold_mv = "$&threshold"
run
let vth_mv = $threshold_mv
let half = 0.5 * supply
meas tran tclk when v(CLK)=$&half rise=1
let tend = tclk + 600p
meas tran low min v(xdut.fn) from=$&tclk to=$&tend
let plateau_mv = low * 1000
let margin_mv  = plateau_mv - vth_mv
print plateau_mv vth_mv margin_mv
.endc

.end
