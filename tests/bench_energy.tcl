#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# bench_energy.tcl  time of the energy and standby figures of one corner
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require karlatch::energy

set sizes [file join $root design comparator sizes.tcl]
set runs 50
puts "[info patchlevel], $runs runs a corner after one to fill the curve cache, shipped sizes, no wiring"
puts [format "%-8s %12s %12s %12s" corner "load ms" "first ms" "median ms"]
foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
    set start [clock microseconds]
    set context [karlatch::energy::context $root $corner $sizes]
    set load [expr {([clock microseconds] - $start) / 1e3}]
    set start [clock microseconds]
    karlatch::energy::figures $context
    set first [expr {([clock microseconds] - $start) / 1e3}]
    set times {}
    for {set i 0} {$i < $runs} {incr i} {
        set start [clock microseconds]
        karlatch::energy::figures $context
        lappend times [expr {([clock microseconds] - $start) / 1e3}]
    }
    set median [lindex [lsort -real $times] [expr {$runs / 2}]]
    puts [format "%-8s %12.1f %12.2f %12.2f" $corner $load $first $median]
}
