#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# bench_predict.tcl  time of one full prediction per corner
# ------------------------------------------------------------------------------

# Runs outside CI. A prediction is karlatch::predict::corner on the shipped
# sizes, with every bias and trajectory solved afresh and the curves of the
# tables already read. Each term is timed within the same call. The timing
# bench of the shipped cell at tt and 10 mV then runs once through the path
# of karlatch agree, and its time is set against the prediction's at tt.
# An extracted netlist given as the first argument supplies the wiring.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require karlatch::predict
package require karlatch::proof
package require karlatch::agree

set runs    21
set warmup  40
set budget  20.0
set output  [file join $root tests bench_predict.txt]
set netlist [lindex $argv 0]
set terms   {delay noise offset "window 0.45" "window 1.1"}

source [file join $root tests benchmark.tcl]
set cores [benchmark_cores]

set limits [file join $root signoff comparator.limits.toml]

# ==============================================================================
# Predictions
# ==============================================================================

# every corner read before any time is taken
set corners [dict keys [karlatch::offset::supplies $limits]]
foreach corner $corners {
    set start [clock microseconds]
    set context($corner) [karlatch::predict::context $root $corner {} $netlist]
    karlatch::predict::corner $context($corner)
    set reading($corner) [expr {([clock microseconds] - $start) / 1000.0}]
}

set first [lindex $corners 0]
for {set run 0} {$run < $warmup} {incr run} {
    karlatch::predict::forget
    karlatch::predict::corner $context($first)
}

set lines {}
set worst 0.0
foreach corner $corners {
    set totals {}
    set parts [dict create]
    for {set run 0} {$run < $runs} {incr run} {
        karlatch::predict::forget
        set start [clock microseconds]
        set figures [karlatch::predict::corner $context($corner) times]
        lappend totals [expr {([clock microseconds] - $start) / 1000.0}]
        foreach term $terms {
            dict lappend parts $term [dict get $times $term]
        }
    }
    set median($corner) [median $totals]
    set worst [expr {max($worst, $median($corner))}]
    set row [format "%-8s %8.1f %8.1f %8.1f" $corner $median($corner) \
        [lindex [lsort -real $totals] 0] [tcl::mathfunc::max {*}$totals]]
    foreach term $terms {
        append row [format " %8.1f" [median [dict get $parts $term]]]
    }
    lappend lines $row
    lappend lines [format "%-8s %8s  first call with the tables and curves read: %.0f ms" "" "" $reading($corner)]
    set result($corner) $figures
}

# ==============================================================================
# Timing bench
# ==============================================================================

# The shipped cell at tt and 10 mV as karlatch agree prepares and runs it.
set case comparator-10mV
set cases [karlatch::proof::schematic_cases $root tt]
set prepared [karlatch::proof::prepare [dict create $case [dict get $cases $case]]]
set build [file join $root build bench_predict]
file mkdir $build
set start [clock microseconds]
set bench [karlatch::agree::bench $build $case [dict get $prepared $case spec]]
set transient [expr {([clock microseconds] - $start) / 1000.0}]

# ==============================================================================
# Report
# ==============================================================================

set load [benchmark_load]
set source [expr {$netlist eq "" ? "schematic, no wiring" : "wiring of $netlist"}]

set header [list \
    "# ------------------------------------------------------------------------------" \
    "# bench_predict.txt  written by tests/bench_predict.tcl" \
    "# ------------------------------------------------------------------------------" \
    "" \
    "# command: tclsh tests/bench_predict.tcl on cores $cores of [info hostname], $runs runs a corner" \
    "# every corner read first, then $warmup untimed predictions at $first" \
    "# load average at the end: $load" \
    "# time of karlatch::predict::corner in ms, $source; medians of each term" \
    "" \
    [format "%-8s %8s %8s %8s %8s %8s %8s %8s %8s" corner median fastest slowest \
        delay noise offset "w 0.45" "w 1.1"]]

set figures {}
foreach corner $corners {
    set r $result($corner)
    lappend figures [format "%-8s delay %.4f / %.4f ns, offset %.3f mV, low %+.3f ns, plateau %+.1f mV, source %+.1f mV, noise %.4f / %.4f mV" \
        $corner [dict get $r delay 0.01 total] [dict get $r delay 0.05 total] [dict get $r offset total] \
        [expr {[dict get $r window 0.45 low] * 1e9}] [expr {[dict get $r window 1.1 high] * 1e3}] \
        [expr {[dict get $r window 1.1 source_margin] * 1e3}] [dict get $r noise rms_mv] [dict get $r noise bench_mv]]
}

set footer [list \
    [format "worst median %.1f ms against %.0f ms" $worst $budget] \
    "" \
    "# figures of the last prediction (delay at 10 / 50 mV, noise rms / bench figure)" \
    {*}$figures \
    "" \
    "# timing bench of $case at tt, benches/timing.sp through karlatch::agree::bench" \
    [format "transient %.0f ms, prediction at tt %.1f ms, ratio %.0f" $transient $median(tt) \
        [expr {$transient / $median(tt)}]] \
    [format "bench total %.4f ns against the prediction's %.4f ns" [dict get $bench total] \
        [dict get $result(tt) delay 0.01 total]]]
set text [join [concat $header $lines [list ""] $footer] \n]
puts $text

set channel [open $output w]
puts $channel $text
close $channel
