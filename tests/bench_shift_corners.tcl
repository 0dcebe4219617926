#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# bench_shift_corners.tcl  offset shifts of each pair at other corners
# ------------------------------------------------------------------------------

# Run outside CI: tclsh tests/bench_shift_corners.tcl writes
# tests/bench_shift_corners.txt from the schematic netlist and the tables.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require karlatch::trip
package require karlatch::offset

set pdk [file join $::env(PDK_ROOT) sky130A]
set corners {ff_cold ff -40 ff_hot ff 125 ss_cold ss -40}
set vcm 0.6
set delta 0.01

set lines [list "# written by tests/bench_shift_corners.tcl, schematic netlist, Vcm $vcm V," \
    "# +10 mV delvto on the named device, 20 bisection steps, shifts in mV" "" \
    [format "%-8s %-8s %-6s %10s %10s" corner pair device bench model]]
foreach {corner process temp} $corners {
    set spec [dict create netlist [file join $root build netlist comparator.spice] \
        pdk $pdk process $process temp $temp steps 20]
    set simulated [karlatch::trip::shifts [file join $root build trip shift_$corner] $spec [list $vcm] $delta]
    set predicted [karlatch::offset::sensitivities [karlatch::offset::context $root $corner $vcm]]
    dict for {pair figures} $predicted {
        lappend lines [format "%-8s %-8s %-6s %10.4f %10.4f" $corner $pair [dict get $figures device] \
            [dict get $simulated $vcm $pair] [expr {[dict get $figures sensitivity] * $delta * 1000}]]
    }
}
set channel [open [file join $root tests bench_shift_corners.txt] w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
