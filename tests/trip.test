# ------------------------------------------------------------------------------
# trip.test  offset bench runs and their checks
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root lib]
package require karlatch::trip

set pdk [file join $::env(PDK_ROOT) sky130A]
set build [file join $root build trip]
set netlist [file join $root build netlist comparator.spice]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set bench [slurp [file join $root benches offset.sp]]
set spec [dict create netlist $netlist pdk $pdk process tt temp 27 vcm 0.6 steps 13]

# ==============================================================================
# Deck
# ==============================================================================

test deck-header {kit corner and temperature follow the title line} -body {
    set lines [split [karlatch::trip::deck $bench $spec] \n]
    list [string match "* offset.sp*" [lindex $lines 0]] [lindex $lines 1] [lindex $lines 2]
} -result [list 1 ".lib $pdk/libs.tech/combined/sky130.lib.spice tt" ".temp 27"]

test deck-params {common mode and step count are set in the bench's own line} -body {
    set text [karlatch::trip::deck $bench [dict merge $spec {vcm 1.1 steps 20}]]
    regexp -line {^\.param vdd=.*$} $text line
    list [regexp {\mvcm=1.1\M} $line] [regexp {\msteps=20\M} $line] [regexp {vcm=0.6} $text]
} -result {1 1 0}

test deck-netlist {the netlist is included by its absolute path} -body {
    set text [karlatch::trip::deck $bench $spec]
    list [regexp -line "^\\.include [string map {. \\.} $netlist]$" $text] [regexp {\.\./build} $text]
} -result {1 0}

test deck-shift {a shift reads and alters the device's delvto before the first step} -body {
    set text [karlatch::trip::deck $bench [dict merge $spec {shift {MCN pfet_01v8_lvt 0.01}}]]
    set lines [split $text \n]
    set start [lsearch -exact $lines ".control"]
    lrange $lines [expr {$start + 2}] [expr {$start + 3}]
} -result {{let shifted = @m.xdut.xmcn.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.01} {alter @m.xdut.xmcn.msky130_fd_pr__pfet_01v8_lvt[delvto] = shifted}}

test deck-shift-garbled {a shift of an unknown model fails} -body {
    karlatch::trip::deck $bench [dict merge $spec {shift {MCN pfet_g5v0 0.01}}]
} -returnCodes error -result {trip: unreadable shift: MCN pfet_g5v0 0.01}

test deck-no-include {a bench without the netlist include fails} -body {
    karlatch::trip::deck [regsub -line {^\.include.*$} $bench {}] $spec
} -returnCodes error -result {trip: the bench holds 0 matches of the netlist include, not one}

test deck-two-vcm {a bench with vcm set twice fails} -body {
    karlatch::trip::deck [regsub -line {^(\.param vdd=.*)$} $bench "\\1\n.param vdd=1.2 vcm=0.5 steps=13"] $spec
} -returnCodes error -result {trip: the bench holds 2 matches of vcm=, not one}

test deck-missing-key {a spec without a common mode fails} -body {
    karlatch::trip::deck $bench [dict remove $spec vcm]
} -returnCodes error -result {trip: no vcm given}

test deck-steps {a step count that is not a whole number fails} -body {
    karlatch::trip::deck $bench [dict merge $spec {steps 12.5}]
} -returnCodes error -result {trip: steps must be a positive whole number, got 12.5}

test deck-no-control {a bench without a control block fails in probe} -body {
    karlatch::trip::probe "* title\n.end" {echo} {}
} -returnCodes error -result {trip: the bench has no control block}

# ==============================================================================
# Log
# ==============================================================================

test log-value {the trip point is read from its line} -body {
    karlatch::trip::offset "x\noffset_mv = -1.5e+00\ndips = 2\n"
} -result -1.5e+00

test log-edge {a search at the window's edge gives its reason} -body {
    karlatch::trip::offset "offset: the trip point lies above +250 mV\n"
} -returnCodes error -result {trip: offset: the trip point lies above +250 mV}

test log-missing {a log without a trip point fails} -body {
    karlatch::trip::offset "dips = 2\n"
} -returnCodes error -result {trip: no offset_mv printed}

test log-garbled {a garbled trip point fails} -body {
    karlatch::trip::offset "offset_mv = nan\n"
} -returnCodes error -result {trip: offset_mv is not a number: nan}

test simulate-error {a configuration signoff cannot read fails} -body {
    karlatch::trip::simulate $root tests/cases/trip/nothere.toml offset
} -returnCodes error -match glob -result {trip: signoff sim tests/cases/trip/nothere.toml offset: *}

test log-twice {two trip points in one log fail} -body {
    karlatch::trip::offset "offset_mv = 1\noffset_mv = 2\n"
} -returnCodes error -result {trip: no offset_mv printed}

# ==============================================================================
# Bench on a behavioural cell
# ==============================================================================

# The bench's search on a stand-in cell whose trip point and undecided band
# are set, in mV, each run in its own folder.
proc fake_trip {name trip band} {
    global build root spec
    set netlist [file join $build fake_$name.spice]
    spit $netlist [join [list "* fake comparator of case $name, written by trip.test" \
        ".param trip=[expr {$trip / 1000.0}] band=[expr {$band / 1000.0}]" \
        ".include [file join $root tests cases trip fake.spice]"] \n]\n
    set cases [dict create $name [dict merge $spec [dict create netlist $netlist]]]
    dict get [karlatch::trip::run [file join $build fake] $cases] $name
}

test fake-positive {a trip point of +3 mV is found within one bracket} -body {
    set value [fake_trip positive 3.0 0]
    expr {abs($value - 3.0) < 0.062}
} -result 1

test fake-negative {a trip point of -120 mV is found within one bracket} -body {
    set value [fake_trip negative -120.0 0]
    expr {abs($value + 120.0) < 0.062}
} -result 1

test fake-above {a trip point above the window gives no value} -body {
    fake_trip above 300.0 0
} -returnCodes error -match glob -result {*above: offset: the trip point lies above +250 mV*}

test fake-below {a trip point below the window gives no value} -body {
    fake_trip below -260.0 0
} -returnCodes error -match glob -result {*below: offset: the trip point lies below -250 mV*}

test fake-undecided {a cell that never decides gives no value} -body {
    fake_trip undecided 0 1000.0
} -returnCodes error -match glob -result {*undecided: offset: step 0 at 0 V decided neither way*}

# With the trip point at 1.1 mV and a band of 0.05 mV, step 11 lands at
# 1.099 mV inside the band with a bracket of 0.24 mV.
test fake-metastable {an undecided step within a narrow bracket is the trip point} -body {
    set value [fake_trip metastable 1.1 0.05]
    set log [slurp [file join $build fake metastable run.log]]
    list [expr {abs($value - 1.1) < 0.05}] [regexp -line {^metastable = 1} $log]
} -result {1 1}

# With the trip point at 1.0 mV and a band of 0.05 mV, step 8 lands at
# 0.977 mV inside the band while the bracket is still 1.95 mV wide.
test fake-early-band {an undecided step within a wide bracket gives no value} -body {
    fake_trip early 1.0 0.05
} -returnCodes error -match glob -result {*early: offset: step 8 at 0.000976562 V decided neither way*}

# ==============================================================================
# Judges
# ==============================================================================

test shift-inside {a ratio just inside the band passes} -body {
    format %.4f [karlatch::trip::judge_shift 1.29 1.0]
} -result 1.2900

test shift-high {a ratio just above the band fails} -body {
    karlatch::trip::judge_shift 1.31 1.0
} -returnCodes error -result {trip: predicted 1.31 mV against 1 mV, ratio 1.310 outside 1.30x}

test shift-low {a ratio just below the band fails} -body {
    karlatch::trip::judge_shift -1.0 -1.31
} -returnCodes error -result {trip: predicted -1 mV against -1.31 mV, ratio 0.763 outside 1.30x}

test shift-low-inside {a ratio just inside the band from below passes} -body {
    format %.4f [karlatch::trip::judge_shift -1.0 -1.29]
} -result 0.7752

test shift-sign {a shift of the other sign fails whatever its size} -body {
    karlatch::trip::judge_shift 1.0 -1.0
} -returnCodes error -result {trip: predicted 1 mV against -1 mV, opposite signs}

test shift-zero {a zero shift fails} -body {
    karlatch::trip::judge_shift 0.5 0
} -returnCodes error -result {trip: a shift of zero has no ratio: predicted 0.5, simulated 0}

test shift-garbled {a garbled shift fails} -body {
    karlatch::trip::judge_shift 0.5 {}
} -returnCodes error -result {trip: simulated shift is not a number: }

test sigma-inside {a model just within three standard errors passes} -body {
    # 40 samples: one standard error is 6.5 / sqrt(78) = 0.736 mV
    format %.3f [karlatch::trip::judge_sigma [expr {6.5 + 2.99 * 6.5 / sqrt(78)}] 6.5 40]
} -result 2.990

test sigma-above {a model just beyond three standard errors above fails} -body {
    karlatch::trip::judge_sigma [expr {6.5 + 3.01 * 6.5 / sqrt(78)}] 6.5 40
} -returnCodes error -result {trip: model 8.715 mV against 6.500 mV of 40 samples, 3.01 standard errors apart}

test sigma-below {a model just beyond three standard errors below fails} -body {
    karlatch::trip::judge_sigma [expr {6.5 - 3.01 * 6.5 / sqrt(78)}] 6.5 40
} -returnCodes error -result {trip: model 4.285 mV against 6.500 mV of 40 samples, -3.01 standard errors apart}

test sigma-count {a single sample has no standard error} -body {
    karlatch::trip::judge_sigma 6.0 6.5 1
} -returnCodes error -result {trip: count must be a whole number of at least 2, got 1}

test sigma-garbled {a garbled bench sigma fails} -body {
    karlatch::trip::judge_sigma 6.0 x 40
} -returnCodes error -result {trip: bench sigma is not a positive number: x}

# ==============================================================================
# One sample keeps its mismatch
# ==============================================================================

# The bench runs under signoff on the schematic, which keeps device names, with
# the threshold of MINP taken at the reset operating point with both inputs at
# the common mode, before the first step and after the last.
test sample-threshold {one device's threshold is equal at the first and the last step of a sample} -body {
    set folder [file join $build sample]
    set device [karlatch::trip::instance MINP nfet_01v8_lvt vth]
    set probe [list "alter @Vinp\[dc\] = common" "alter @Vinn\[dc\] = common" "op" \
        "let probe_vth = $device" "print probe_vth" "setplot const" "destroy all"]
    set text [karlatch::trip::replace_once $bench {^\.include\s+\S*comparator\.spice\s*$} \
        ".include ../../netlist/comparator.spice" "the netlist include"]
    spit [file join $folder offset.sp] [karlatch::trip::probe $text $probe $probe]
    spit [file join $folder config.toml] [join [list \
        {include = "signoff/comparator.limits.toml"} \
        {[library]} {cells = ["comparator"]} {layout = "build/layout/{cell}.mag"} \
        {schematic = "build/netlist/{cell}.spice"} \
        {[[cell]]} {name = "comparator"} {ports = "CLK INP INN OUTP_B OUTN_B VDD VSS"} \
        {[[bench]]} {name = "offset"} "deck = \"build/trip/sample/offset.sp\"" \
        {[spice]} {options = "reltol=1e-4 klu"}] \n]\n
    karlatch::trip::simulate $root build/trip/sample/config.toml offset --schematic \
        --corner tt --samples 2 -j 2 --out build/trip/sample/runs
    set result {}
    foreach sample {1 2} {
        set log [slurp [file join $folder runs spec offset tt_sample_$sample run.log]]
        set values [regexp -all -inline -line {^probe_vth = (\S+)$} $log]
        if {[llength $values] != 4 || ![regexp -line {^offset_mv = } $log]} {
            error "sample $sample: no complete search with two thresholds"
        }
        lappend result [expr {[lindex $values 1] == [lindex $values 3]}]
        lappend thresholds [lindex $values 1]
    }
    # the two samples differ, so the kit's mismatch is drawn at all
    lappend result [expr {[lindex $thresholds 0] != [lindex $thresholds 1]}]
} -result {1 1 1}

cleanupTests
