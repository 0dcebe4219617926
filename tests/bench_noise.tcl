#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# bench_noise.tcl  time of the noise figures per corner
# ------------------------------------------------------------------------------

# Runs outside CI. A corner's figures are karlatch::noise::figures on the
# shipped sizes, schematic wiring, with the trajectory solved afresh each
# time. Table and curve reading is timed apart, and some evaluations run
# untimed first, as in tests/bench_window.tcl.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require karlatch::noise

set runs    21
set warmup  40
set budget  20.0
set output  [file join $root tests bench_noise.txt]

source [file join $root tests benchmark.tcl]
set cores [benchmark_cores]

set sizes   [file join $root design comparator sizes.tcl]
set limits  [file join $root signoff comparator.limits.toml]

# ==============================================================================
# Runs
# ==============================================================================

# every corner read before any time is taken
set corners [dict keys [karlatch::offset::supplies $limits]]
foreach corner $corners {
    set start [clock microseconds]
    set context($corner) [karlatch::noise::context $root $corner $sizes]
    set reading($corner) [expr {([clock microseconds] - $start) / 1000.0}]
}

set first [lindex $corners 0]
for {set run 0} {$run < $warmup} {incr run} {
    karlatch::offset::forget
    karlatch::noise::figures $context($first)
}

set lines {}
set worst 0.0
foreach corner $corners {
    set times {}
    set statics {}
    set paths {}
    for {set run 0} {$run < $runs} {incr run} {
        karlatch::offset::forget
        set start [clock microseconds]
        set figures [karlatch::noise::figures $context($corner)]
        lappend times [expr {([clock microseconds] - $start) / 1000.0}]

        set start [clock microseconds]
        karlatch::noise::static $context($corner)
        lappend statics [expr {([clock microseconds] - $start) / 1000.0}]
        karlatch::offset::forget
        set start [clock microseconds]
        karlatch::offset::trajectory $context($corner)
        lappend paths [expr {([clock microseconds] - $start) / 1000.0}]
    }
    set worst [expr {max($worst, [median $times])}]
    lappend lines [format "%-8s %10.1f %10.1f %10.1f %10.1f %10.1f %10.4f %10.4f" $corner \
        [median $times] [lindex [lsort -real $times] 0] [tcl::mathfunc::max {*}$times] \
        [median $statics] [median $paths] [dict get $figures rms_mv] [dict get $figures bench_mv]]
    lappend lines [format "%-8s %10s  tables and curves read in %.0f ms" "" "" $reading($corner)]
}

# ==============================================================================
# Report
# ==============================================================================

set load [benchmark_load]

set header [list \
    "# ------------------------------------------------------------------------------" \
    "# bench_noise.txt  written by tests/bench_noise.tcl" \
    "# ------------------------------------------------------------------------------" \
    "" \
    "# command: tclsh tests/bench_noise.tcl on cores $cores of [info hostname], $runs runs a corner" \
    "# every corner read first, then $warmup untimed evaluations at $first" \
    "# load average at the end: $load" \
    "# time of karlatch::noise::figures in ms, no wiring; static preamp and trajectory timed apart" \
    "" \
    [format "%-8s %10s %10s %10s %10s %10s %10s %10s" corner median fastest slowest static trajectory \
        "rms mV" "bench mV"]]
set footer [format "worst median %.1f ms against %.0f ms" $worst $budget]
set text [join [concat $header $lines [list "" $footer]] \n]
puts $text

set channel [open $output w]
puts $channel $text
close $channel
