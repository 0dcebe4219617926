# ------------------------------------------------------------------------------
# mismatch.test  threshold and current-factor mismatch fit against the kit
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

# ==============================================================================
# Current factor
# ==============================================================================

# beta.txt holds at every size three pairs with gm/id of 10 per V:
#   10 mV apart, 10 % more current:   dbeta/beta = 0.1 + 10 * 0.01 = 20 %
#   20 mV apart, 20 % less current:   -0.2 + 10 * 0.02 = 0 %
#   10 mV apart, equal currents:      0 + 10 * 0.01 = 10 %
# Their sigma is sqrt((10^2 + 10^2 + 0) / 2) = 10 %. Against dvth of 10, 20
# and 10 mV the straight line has a slope of -100 / 66.67 = -1.5 % per mV and
# leaves 5, 0 and -5 %, a sigma of sqrt(50 / 2) = 5 %. The thresholds give
# sqrt((3.333^2 + 6.667^2 + 3.333^2) / 2) = 5.7735 mV. The same sigma at
# every size gives a device coefficient of sigma * sum(x) / sum(x^2) / sqrt(2):
#   nfet  x = 1/sqrt(0.15), 1/sqrt(0.5), 1/sqrt(2), 1/sqrt(8): sum(x) / sum(x^2) = 5.056863 / 9.291667
#   pfet  x = 1/sqrt(0.35), 1, 1/sqrt(2), 1/sqrt(8):         3.750969 / 4.482143
# so 3.8483 and 5.9176 % um before the line is taken out, 1.9242 and
# 2.9588 % um after it, and 2.2218 and 3.4165 mV um for the threshold. With
# the sign of the gm term turned, the pairs would read 0, -40 and -10 %.
test fit-beta-hand {current-factor sigma and coefficients of the hand case} -setup {
    set karlatch::mismatch::pairs 3
} -body {
    set fit [karlatch::mismatch::fit [case beta.txt]]
    list [format %.3f [lindex [dict get $fit nfet_01v8_lvt beta_points] 0 3]] \
        [format %.3f [lindex [dict get $fit pfet_01v8_lvt rest_points] 3 3]] \
        [format %.4f [dict get $fit nfet_01v8_lvt beta_device]] \
        [format %.4f [dict get $fit pfet_01v8_lvt beta_device]] \
        [format %.4f [dict get $fit nfet_01v8_lvt rest_device]] \
        [format %.4f [dict get $fit pfet_01v8_lvt rest_device]] \
        [format %.4f [dict get $fit nfet_01v8_lvt device]] \
        [format %.4f [dict get $fit pfet_01v8_lvt device]] \
        [format %.2f [lindex [dict get $fit nfet_01v8_lvt follow] 0]]
} -cleanup {
    set karlatch::mismatch::pairs $full_pairs
} -result {10.000 5.000 3.8483 5.9176 1.9242 2.9588 2.2218 3.4165 -1.50}

test fit-beta-gm-missing {an output without one gm fails} -setup {
    set karlatch::mismatch::pairs 3
} -body {
    karlatch::mismatch::fit [case truncated_gm.txt]
} -cleanup {
    set karlatch::mismatch::pairs $full_pairs
} -returnCodes error -result {no gm of xn1_0b in the output}

test fit-beta-id-garbled {a garbled drain current fails} -setup {
    set karlatch::mismatch::pairs 3
} -body {
    karlatch::mismatch::fit [case garbled_id.txt]
} -cleanup {
    set karlatch::mismatch::pairs $full_pairs
} -returnCodes error -result {no drain current of xp2_1a in the output}

test fit-beta-no-current {a pair without current fails} -setup {
    set karlatch::mismatch::pairs 3
} -body {
    karlatch::mismatch::fit [string map {"nfet_01v8_lvt\[id\] = 1.050000e-05" "nfet_01v8_lvt\[id\] = 0"
        "nfet_01v8_lvt\[id\] = 9.500000e-06" "nfet_01v8_lvt\[id\] = 0"} [case beta.txt]]
} -cleanup {
    set karlatch::mismatch::pairs $full_pairs
} -returnCodes error -result {nfet_01v8_lvt 1/0.15: pair 0 carries no current}

test write-1 {the coefficient file holds both columns with its run} -setup {
    set karlatch::mismatch::pairs 3
    set file [file join [makeDirectory mismatch_write] mismatch.txt]
} -body {
    karlatch::mismatch::write [karlatch::mismatch::fit [case beta.txt]] $file build/mismatch
    set channel [open $file r]
    set text [read $channel]
    close $channel
    list [regexp -line {^# generated by karlatch mismatch-fit} $text] \
        [regexp -line {^# run folder build/mismatch, seed 7, 3 pairs per size} $text] \
        [regexp -line {^nfet_01v8_lvt\s+2\.2218\s+1\.9242$} $text] \
        [regexp -line {^pfet_01v8_lvt\s+3\.4165\s+2\.9588$} $text] \
        [regexp -line {^# pfet_01v8_lvt: did/id \+ \(gm/id\) dvth gives 5\.9176 % um, of which all but 2\.9588 % um follows dvth$} $text]
} -cleanup {
    set karlatch::mismatch::pairs $full_pairs
    removeDirectory mismatch_write
} -result {1 1 1 1 1}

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
        puts [format "fit-kit %s: %.2f mV um per device, kit %.2f; current factor %.4f %% um, %.4f %% um of it apart from dvth" \
            $device [dict get $result device] [dict get $result kit] [dict get $result beta_device] \
            [dict get $result rest_device]]
        karlatch::handcalc::within "$device mismatch (mV um)" [dict get $result device] \
            [dict get $result kit] 0.8 1.25
    }
    return ok
} -result ok

cleanupTests
