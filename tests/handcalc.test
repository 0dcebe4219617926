# ------------------------------------------------------------------------------
# handcalc.test  bench figures against hand estimates
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases]
lappend auto_path [file join $root lib]
package require karlatch::handcalc
package require karlatch::schematic

set sizes [karlatch::schematic::read_sizes [file join $root design comparator sizes.tcl]]

# ==============================================================================
# Helpers
# ==============================================================================

# One bench at one corner on the schematic, through the sign-off command.
proc bench_output {bench corner} {
    global root
    set command [list signoff sim [file join $root signoff comparator.toml] $bench \
        --corner $corner --schematic]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "signoff sim $bench failed: $output"
    }
    return $output
}

# Off current of a lone pfet_01v8_lvt with VSD = vdd, from its own ngspice run.
proc pfet_off_current_ua {width length nf process temp vdd} {
    global root
    set folder [file join $root build handcalc pfet_off]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit] \
        [file join $folder .spiceinit]
    set deck [file join $folder off.sp]
    set channel [open $deck w]
    puts $channel "* lone pfet off current"
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process"
    puts $channel ".temp $temp"
    puts $channel "Vs s 0 $vdd"
    puts $channel "Vg g 0 $vdd"
    puts $channel "Vd d 0 0"
    puts $channel "X1 d g s s sky130_fd_pr__pfet_01v8_lvt w=$width l=$length nf=$nf"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    puts $channel "let ioff_ua = i(Vd)*1e6"
    puts $channel "print ioff_ua"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b off.sp 2>@1} output]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: $output"
    }
    return [karlatch::handcalc::figure $output ioff_ua]
}

# ==============================================================================
# Figure parsing
# ==============================================================================

test figure-1 {a figure in signoff's line form} -body {
    karlatch::handcalc::figure "energy tt: qvdd=-1.9e-12, clk_energy_pj=0.052678, energy_pj=0.33" clk_energy_pj
} -result 0.052678

test figure-2 {a figure in ngspice's print form} -body {
    karlatch::handcalc::figure "ioff_ua = 5.109328e-01\n" ioff_ua
} -result 5.109328e-01

test figure-3 {a missing figure fails} -body {
    karlatch::handcalc::figure "energy tt: energy_pj=0.33" clk_energy_pj
} -returnCodes error -result {no figure clk_energy_pj in the output}

test figure-4 {a garbled figure fails} -body {
    karlatch::handcalc::figure "clk_energy_pj=0.05x3" clk_energy_pj
} -returnCodes error -match glob -result {figure clk_energy_pj is not a number*}

test figure-5 {nan is no figure} -body {
    karlatch::handcalc::figure "idd_ua = nan" idd_ua
} -returnCodes error -match glob -result {*not a number*}

test figure-6 {a figure printed twice is refused} -body {
    karlatch::handcalc::figure "idd_ua = 1\nidd_ua = 2" idd_ua
} -returnCodes error -result {figure idd_ua printed more than once}

test figure-7 {a longer name is not taken for the figure} -body {
    karlatch::handcalc::figure "vdd_energy_pj=0.28, energy_pj=0.33" energy_pj
} -result 0.33

# ==============================================================================
# Ratio bands
# ==============================================================================

test within-1 {just inside the low end} -body {
    karlatch::handcalc::within clock 0.5 1.0 0.5 1.0
} -result 0.5

test within-2 {just past the low end} -body {
    karlatch::handcalc::within clock 0.499 1.0 0.5 1.0
} -returnCodes error -match glob -result {clock: measured 0.499*outside 0.5 to 1*}

test within-3 {just past the high end} -body {
    karlatch::handcalc::within clock 1.001 1.0 0.5 1.0
} -returnCodes error -match glob -result {*ratio 1.001 outside*}

test within-4 {a garbled measured value fails} -body {
    karlatch::handcalc::within clock abc 1.0 0.5 1.0
} -returnCodes error -result {clock: measured value is not a number: abc}

test within-5 {a zero estimate fails} -body {
    karlatch::handcalc::within clock 1.0 0 0.5 1.0
} -returnCodes error -result {clock: estimate must be positive, got 0}

# ==============================================================================
# Clock capacitance
# ==============================================================================

# 1 um by 1 um gives 8.325 fF of channel and 0.544 fF of overlap.
test clock-cap-1 {one square micron on each clocked device} -body {
    set unit {model nfet_01v8_lvt w 1 l 1 nf 1}
    set one [dict create MTAIL1 $unit MRSTN $unit MRSTP $unit MCKN $unit MCKP $unit \
        MOPR $unit MONR $unit]
    format %.3f [karlatch::handcalc::clock_capacitance_ff $one]
} -result 62.083

test clock-cap-2 {a missing clocked device fails} -body {
    set unit {model nfet_01v8_lvt w 1 l 1 nf 1}
    karlatch::handcalc::clock_capacitance_ff [dict create MTAIL1 $unit MRSTN $unit]
} -returnCodes error -result {sizes: device MRSTP: missing}

test clock-cap-3 {a garbled width fails} -body {
    set unit {model nfet_01v8_lvt w 1 l 1 nf 1}
    set one [dict create MTAIL1 {model nfet_01v8_lvt w x l 1 nf 1} MRSTN $unit MRSTP $unit \
        MCKN $unit MCKP $unit MOPR $unit MONR $unit]
    karlatch::handcalc::clock_capacitance_ff $one
} -returnCodes error -result {sizes: device MTAIL1: no numeric w}

# ==============================================================================
# Benches against hand estimates
# ==============================================================================

# The clock source's energy per comparison can never exceed the full gate
# charge of the clocked devices times VDD, and misses it by the threshold share
# of the channel charge. Counting both edges, or none, leaves the band.
test energy-clock {clock energy of the energy bench at tt against C VDD^2} -body {
    set output [bench_output energy tt]
    set measured [expr {1000.0 * [karlatch::handcalc::figure $output clk_energy_pj]}]
    set estimate [karlatch::handcalc::clock_energy_fj $sizes 1.2]
    karlatch::handcalc::within "clock energy (fJ)" $measured $estimate 0.5 1.0
    return ok
} -result ok

# MTAIL2 is the one PMOS with the whole supply across it in reset, so the
# standby current sits just above its lone off current.
test standby-tail {standby current at ff_hot against MTAIL2 alone} -body {
    set output [bench_output standby ff_hot]
    set measured [karlatch::handcalc::figure $output idd_ua]
    set tail [dict get $sizes MTAIL2]
    set estimate [pfet_off_current_ua [dict get $tail w] [dict get $tail l] [dict get $tail nf] \
        ff 125 1.2]
    karlatch::handcalc::within "standby current (uA)" $measured $estimate 0.8 1.5
    return ok
} -result ok

cleanupTests
