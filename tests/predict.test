# ------------------------------------------------------------------------------
# predict.test  cached device curves, bias roots and the corner prediction
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root lib]
package require karlatch::predict
package require karlatch::proof

set hand [karlatch::tables::load [file join $tests cases model] nfet_01v8_lvt hand]
set built [karlatch::proof::tables $root tt]
set sizes [karlatch::schematic::read_sizes [file join $root design comparator sizes.tcl]]

proc relative {a b} {
    expr {$a == $b ? 0.0 : abs($a - $b) / max(abs($a), abs($b))}
}

# ==============================================================================
# Device curves
# ==============================================================================

# The grid and per_um must give the same figure at any bias, the drain and
# body voltages on, between and below the tabulated ones.
test grid-per-um {the cached curves give per_um's figures} -body {
    set context [dict create sizes $sizes tables $built]
    set table [dict get $built nfet_01v8_lvt]
    set worst 0.0
    foreach name {MINP MRP MLN1 MTAIL1} {
        set entry [dict get $sizes $name]
        set handle [karlatch::model::handle $context $name]
        set column [karlatch::model::width_column $table [expr {[dict get $entry w] / double([dict get $entry nf])}]]
        foreach vgs {0 0.3125 0.6 1.2} vds {0.02 0.3 0.45 1.2} vsb {0 0.1 0.2 0.6} {
            foreach quantity {id gm gds cgg} {
                set slow [expr {[karlatch::model::per_um $table $quantity [dict get $entry l] $column \
                    $vsb $vds $vgs] * [dict get $entry w]}]
                set worst [expr {max($worst, [relative $slow \
                    [karlatch::model::signal $handle $quantity $vgs $vds $vsb]])}]
                set worst [expr {max($worst, [relative $slow \
                    [karlatch::model::device $context $name $quantity $vgs $vds $vsb]])}]
            }
        }
    }
    expr {$worst < 1e-12}
} -result 1

test grid-uneven {a table without an even gate grid is read by per_um} -body {
    set context [dict create sizes [dict create MX {model nfet_01v8_lvt w 1 l 0.15 nf 1}] \
        tables [dict create nfet_01v8_lvt $hand]]
    format %.6g [karlatch::model::device $context MX id 1.2 0.5 0]
} -result 8e-05

test handle-outside {a handle off the grid fails as device does} -body {
    set context [dict create sizes $sizes tables $built]
    karlatch::model::signal [karlatch::model::handle $context MINP] id 0.5 1.3 0
} -returnCodes error -match glob -result {model: id: drain voltage 1.300 V above the table's 1.2 V}

# ==============================================================================
# Roots
# ==============================================================================

foreach {name low high result} {
    inside   0.0  1.0  0.25
    below    0.3  1.0  0.3
    above    0.0  0.2  0.2
} {
    test root-$name "regula falsi from $low to $high" -body {
        format %.9f [karlatch::model::root {apply {v {expr {$v * $v - 0.0625}}}} $low $high]
    } -result [format %.9f $result]
}

test root-kink {a kinked rising function converges on its root} -body {
    format %.9f [karlatch::model::root {apply {v {expr {$v < 0.4 ? 10 * ($v - 0.4) : 0.01 * ($v - 0.4)}}}} 0.0 1.0]
} -result 0.400000000

# ==============================================================================
# Corner
# ==============================================================================

set context [karlatch::predict::context $root tt]
set figures [karlatch::predict::corner $context times]

test corner-delay {the delay terms are those of karlatch::model::predict} -body {
    set delay [dict create sizes $sizes tables $built vdd 1.2 vcm 0.6 dvin 0.05 extra {}]
    karlatch::model::forget
    set alone [karlatch::model::predict comparator $delay]
    list [relative [dict get $alone total] [dict get $figures delay 0.05 total]] \
        [relative [dict get $alone latch] [dict get $figures delay 0.05 latch]]
} -result {0.0 0.0}

test corner-offset {the offset from the noise's trajectory is the offset's own} -body {
    karlatch::offset::forget
    set alone [karlatch::offset::sigma [karlatch::offset::context $root tt 0.6] \
        [karlatch::offset::coefficients [file join $root build tables mismatch.txt]]]
    relative [dict get $alone total] [dict get $figures offset total]
} -result 0.0

test corner-offset-own {at ss_cold the offset takes its own trajectory} -body {
    set cold [karlatch::predict::corner [karlatch::predict::context $root ss_cold]]
    karlatch::offset::forget
    set alone [karlatch::offset::sigma [karlatch::offset::context $root ss_cold 0.6] \
        [karlatch::offset::coefficients [file join $root build tables mismatch.txt]]]
    relative [dict get $alone total] [dict get $cold offset total]
} -result 0.0

test corner-window {the window margins are those of karlatch::window::point} -body {
    karlatch::offset::forget
    set low [karlatch::window::point [karlatch::window::context $root tt 0.45]]
    set high [karlatch::window::point [karlatch::window::context $root tt 1.1]]
    list [relative [dict get $low low] [dict get $figures window 0.45 low]] \
        [relative [dict get $high high] [dict get $figures window 1.1 high]] \
        [relative [dict get $high source_margin] [dict get $figures window 1.1 source_margin]]
} -result {0.0 0.0 0.0}

test corner-noise {the noise figures are those of karlatch::noise::figures} -body {
    karlatch::offset::forget
    set alone [karlatch::noise::figures [karlatch::noise::context $root tt]]
    list [relative [dict get $alone rms_mv] [dict get $figures noise rms_mv]] \
        [relative [dict get $alone bench_mv] [dict get $figures noise bench_mv]]
} -result {0.0 0.0}

test corner-times {every term is timed} -body {
    lsort [dict keys $times]
} -result {delay noise offset {window 0.45} {window 1.1}}

test resize-wider {wider input devices change the figures} -body {
    set wider [dict get $context noise sizes]
    foreach name {MINP MINN} {
        dict set wider $name w [expr {[dict get $wider $name w] * 1.2}]
    }
    karlatch::predict::forget
    set changed [karlatch::predict::corner [karlatch::predict::resize $context $wider]]
    expr {[dict get $changed offset total] < [dict get $figures offset total] &&
        [dict get $changed delay 0.01 total] != [dict get $figures delay 0.01 total]}
} -result 1

test context-no-sizes {a missing sizes file fails} -body {
    karlatch::predict::context $root tt [file join $tests cases no_such_sizes.tcl]
} -returnCodes error -match glob -result {*no_such_sizes.tcl*}

test context-no-corner {an unknown corner fails} -body {
    karlatch::predict::context $root nokit
} -returnCodes error -match glob -result {*nokit*}

cleanupTests
