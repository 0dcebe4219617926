#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# bench_window.tcl  time of the window margins per corner
# ------------------------------------------------------------------------------

# Runs outside CI. A corner's figures are the margins of both ends, the
# low end at Vcm 0.45 V and the plateau and source-node margins at 1.1 V,
# each karlatch::window::point on the shipped sizes with the wiring of the
# last sign-off run and every trajectory solved afresh. Table and curve
# reading is timed apart, and some evaluations run untimed first, as in
# tests/bench_offset.tcl.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require karlatch::window

set runs    21
set warmup  40
set budget  20.0
set output  [file join $root tests bench_window.txt]
set ends    {0.45 1.1}

source [file join $root tests benchmark.tcl]
set cores [benchmark_cores]

set sizes   [file join $root design comparator sizes.tcl]
set limits  [file join $root signoff comparator.limits.toml]
set netlist [file join $root build signoff comparator netlists comparator.spice]

# ==============================================================================
# Runs
# ==============================================================================

# every corner read before any time is taken
set corners [dict keys [karlatch::offset::supplies $limits]]
foreach corner $corners {
    set start [clock microseconds]
    foreach vcm $ends {
        set context($corner,$vcm) [karlatch::window::context $root $corner $vcm $sizes $netlist]
    }
    set reading($corner) [expr {([clock microseconds] - $start) / 1000.0}]
}

set first [lindex $corners 0]
for {set run 0} {$run < $warmup} {incr run} {
    karlatch::offset::forget
    karlatch::window::point $context($first,0.45)
}

set lines {}
set worst 0.0
foreach corner $corners {
    set times {}
    set parts {}
    for {set run 0} {$run < $runs} {incr run} {
        set split {}
        foreach vcm $ends {
            karlatch::offset::forget
            set start [clock microseconds]
            set point($vcm) [karlatch::window::point $context($corner,$vcm)]
            lappend split [expr {([clock microseconds] - $start) / 1000.0}]
        }
        lappend times [tcl::mathop::+ {*}$split]
        lappend parts $split
    }
    set low [lsort -real [lmap split $parts {lindex $split 0}]]
    set high [lsort -real [lmap split $parts {lindex $split 1}]]
    set worst [expr {max($worst, [median $times])}]
    lappend lines [format "%-8s %10.1f %10.1f %10.1f %10.1f %10.1f %+10.3f %+10.1f" $corner \
        [median $times] [lindex [lsort -real $times] 0] [tcl::mathfunc::max {*}$times] \
        [median $low] [median $high] [expr {[dict get $point(0.45) low] * 1e9}] \
        [expr {[dict get $point(1.1) high] * 1e3}]]
    lappend lines [format "%-8s %10s  tables and curves read in %.0f ms" "" "" $reading($corner)]
}

# ==============================================================================
# Report
# ==============================================================================

set load [benchmark_load]

set header [list \
    "# ------------------------------------------------------------------------------" \
    "# bench_window.txt  written by tests/bench_window.tcl" \
    "# ------------------------------------------------------------------------------" \
    "" \
    "# command: tclsh tests/bench_window.tcl on cores $cores of [info hostname], $runs runs a corner" \
    "# every corner read first, then $warmup untimed evaluations at $first and 0.45 V" \
    "# load average at the end: $load" \
    "# time of karlatch::window::point at 0.45 and 1.1 V in ms, wiring of $netlist" \
    "" \
    [format "%-8s %10s %10s %10s %10s %10s %10s %10s" corner median fastest slowest "0.45 V" "1.1 V" "low ns" "plateau mV"]]
set footer [format "worst median %.1f ms against %.0f ms" $worst $budget]
set text [join [concat $header $lines [list "" $footer]] \n]
puts $text

set channel [open $output w]
puts $channel $text
close $channel
