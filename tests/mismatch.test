# ------------------------------------------------------------------------------
# mismatch.test  threshold mismatch fit against the kit
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases mismatch]
lappend auto_path [file join $root lib]
package require karlatch::mismatch
package require karlatch::handcalc

set pdk [file join $::env(PDK_ROOT) sky130A]

proc case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# ==============================================================================
# Fit on small outputs
# ==============================================================================

set full_pairs $karlatch::mismatch::pairs

test fit-1 {sigma of two pairs per size} -setup {
    set karlatch::mismatch::pairs 2
} -body {
    set fit [karlatch::mismatch::fit [case even.txt]]
    format %.3f [lindex [dict get $fit nfet_01v8_lvt points] 0 3]
} -cleanup {
    set karlatch::mismatch::pairs $full_pairs
} -result 14.142

test fit-2 {pairs of equal devices fail} -setup {
    set karlatch::mismatch::pairs 2
} -body {
    karlatch::mismatch::fit [case equal.txt]
} -cleanup {
    set karlatch::mismatch::pairs $full_pairs
} -returnCodes error -result {nfet_01v8_lvt 1/0.15: 2 of 2 pairs have equal thresholds}

test fit-3 {a truncated output fails} -setup {
    set karlatch::mismatch::pairs 2
} -body {
    karlatch::mismatch::fit [case truncated.txt]
} -cleanup {
    set karlatch::mismatch::pairs $full_pairs
} -returnCodes error -result {no threshold of xp3_1b in the output}

test fit-4 {a garbled threshold fails} -setup {
    set karlatch::mismatch::pairs 2
} -body {
    karlatch::mismatch::fit [case garbled.txt]
} -cleanup {
    set karlatch::mismatch::pairs $full_pairs
} -returnCodes error -result {no threshold of xn2_0a in the output}

test fit-nokit {a run on a kit that is not there fails} -body {
    karlatch::mismatch::run [file join $::env(PDK_ROOT) nokit] [file join $root build mismatch_nokit]
} -returnCodes error -match glob -result {no kit at */nokit}

# ==============================================================================
# Fit against the kit
# ==============================================================================

test fit-kit {coefficients per device within 20 % of the kit's} -body {
    set output [karlatch::mismatch::run $pdk [file join $root build mismatch]]
    set fit [karlatch::mismatch::fit $output]
    dict for {device result} $fit {
        puts [format "fit-kit %s: %.2f mV um per device, kit %.2f" $device \
            [dict get $result device] [dict get $result kit]]
        karlatch::handcalc::within "$device mismatch (mV um)" [dict get $result device] \
            [dict get $result kit] 0.8 1.25
    }
    return ok
} -result ok

cleanupTests
