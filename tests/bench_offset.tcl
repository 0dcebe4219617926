#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# bench_offset.tcl  time of the offset figures per corner and common mode
# ------------------------------------------------------------------------------

# Runs outside CI. Each figure is the time of karlatch::offset::sigma on the
# shipped sizes with every trajectory solved afresh, the curves of each
# device already read. The table and curve reading of a corner is timed
# apart, because the sizer does it once per corner. The first evaluations of
# a process run slower, about 1.7 times, while its memory grows, so some are
# run untimed first, as a sizer would have run them.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require karlatch::offset

set runs    21
set warmup  40
set budget  20.0
set output  [file join $root tests bench_offset.txt]

source [file join $root tests benchmark.tcl]
set cores [benchmark_cores]

set sizes   [file join $root design comparator sizes.tcl]
set limits  [file join $root signoff comparator.limits.toml]
set coefficients [karlatch::offset::coefficients [file join $root build tables mismatch.txt]]

# ==============================================================================
# Runs
# ==============================================================================

# every corner read before any time is taken
set corners [dict keys [karlatch::offset::supplies $limits]]
foreach corner $corners {
    set start [clock microseconds]
    foreach vcm $karlatch::offset::commons {
        set context($corner,$vcm) [karlatch::offset::context $root $corner $vcm $sizes]
    }
    set reading($corner) [expr {([clock microseconds] - $start) / 1000.0}]
}

set first [lindex $corners 0]
for {set run 0} {$run < $warmup} {incr run} {
    karlatch::offset::forget
    karlatch::offset::sigma $context($first,0.6) $coefficients
}

set lines {}
set worst 0.0
foreach corner $corners {
    foreach vcm $karlatch::offset::commons {
        set times {}
        for {set run 0} {$run < $runs} {incr run} {
            karlatch::offset::forget
            set start [clock microseconds]
            set sigma [karlatch::offset::sigma $context($corner,$vcm) $coefficients]
            lappend times [expr {([clock microseconds] - $start) / 1000.0}]
        }
        set steps [dict get [karlatch::offset::trajectory $context($corner,$vcm)] steps]
        set slowest [tcl::mathfunc::max {*}$times]
        set worst [expr {max($worst, [median $times])}]
        lappend lines [format "%-8s %5.2f %8d %10.1f %10.1f %10.1f %10.3f" $corner $vcm $steps \
            [median $times] [lindex [lsort -real $times] 0] $slowest [dict get $sigma total]]
    }
    lappend lines [format "%-8s %5s %8s %10s %10s %10s %10s  tables and curves read in %.0f ms" \
        "" "" "" "" "" "" "" $reading($corner)]
}

# ==============================================================================
# Report
# ==============================================================================

set load [benchmark_load]

set header [list \
    "# ------------------------------------------------------------------------------" \
    "# bench_offset.txt  written by tests/bench_offset.tcl" \
    "# ------------------------------------------------------------------------------" \
    "" \
    "# command: tclsh tests/bench_offset.tcl on cores $cores of [info hostname], $runs runs a point" \
    "# every corner read first, then $warmup untimed evaluations at $first and 0.6 V" \
    "# load average at the end: $load" \
    "# time of karlatch::offset::sigma in ms, every trajectory solved afresh" \
    "" \
    [format "%-8s %5s %8s %10s %10s %10s %10s" corner vcm steps median fastest slowest "sigma mV"]]
set footer [format "worst median %.1f ms against %.0f ms" $worst $budget]
set text [join [concat $header $lines [list "" $footer]] \n]
puts $text

set channel [open $output w]
puts $channel $text
close $channel
