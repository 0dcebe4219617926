# ------------------------------------------------------------------------------
# offset_shift.test  offset model against the offset bench
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root lib]
package require karlatch::trip
package require karlatch::offset

set pdk [file join $::env(PDK_ROOT) sky130A]
set build [file join $root build trip]
set delta 0.01
set vcms {0.45 0.6 1.1}

# ==============================================================================
# Threshold shifts
# ==============================================================================

# One run of the bench per pair and common mode on the schematic at tt, with
# 20 steps, so that the bracket (0.5 uV) is far below the smallest shift.
set spec [dict create netlist [file join $root build netlist comparator.spice] \
    pdk $pdk process tt temp 27 steps 20]
set simulated [karlatch::trip::shifts [file join $build shift] $spec $vcms $delta]

set lines [list [format "%-6s %-8s %6s %12s %12s" vcm pair device "bench mV" "model mV"]]
foreach vcm $vcms {
    set context [karlatch::offset::context $root tt $vcm]
    set predicted($vcm) [karlatch::offset::sensitivities $context]
    dict for {pair figures} $predicted($vcm) {
        lappend lines [format "%-6s %-8s %6s %12.4f %12.4f" $vcm $pair [dict get $figures device] \
            [dict get $simulated $vcm $pair] [expr {[dict get $figures sensitivity] * $delta * 1000}]]
    }
}
set channel [open [file join $build shifts.txt] w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]

foreach vcm $vcms {
    foreach pair {input switch control release latch_n latch_p} {
        test shift-$pair-$vcm "$pair pair at Vcm $vcm V: model within 1.3x of the bench, same sign" -body {
            set model [expr {[dict get $predicted($vcm) $pair sensitivity] * $delta * 1000}]
            karlatch::trip::judge_shift $model [dict get $simulated $vcm $pair]
            return ok
        } -result ok
    }
}

# ==============================================================================
# Sigma at every corner
# ==============================================================================

# 40 samples a corner of the offset bench on the schematic under signoff; a
# missed row exits 1 and is no concern here.
set out build/trip/sigma
karlatch::trip::simulate $root signoff/comparator.toml offset --schematic --samples 40 --out $out
set bench [dict create]
set channel [open [file join $root $out spec values.csv] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^offset_sigma,"(\w+), sigma of 40 samples",([^,]+),mV,schematic$} $line -> corner value]} {
        dict set bench $corner $value
    }
}
close $channel
set coefficients [karlatch::offset::coefficients [file join $root build tables mismatch.txt]]

foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
    test sigma-$corner "model sigma at $corner within three standard errors of 40 schematic samples" -body {
        if {![dict exists $bench $corner]} {
            error "no sigma of 40 samples at $corner in $out"
        }
        set model [dict get [karlatch::offset::sigma [karlatch::offset::context $root $corner 0.6] \
            $coefficients] total]
        puts [format "sigma-%s: model %.3f mV, bench %.3f mV of 40 schematic samples" \
            $corner $model [dict get $bench $corner]]
        karlatch::trip::judge_sigma $model [dict get $bench $corner] 40
        return ok
    } -result ok
}

cleanupTests
