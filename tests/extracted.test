# ------------------------------------------------------------------------------
# extracted.test  tail width check on extracted netlists
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases extracted]
lappend auto_path [file join $root lib]
package require karlatch::extracted

# ==============================================================================
# Reading
# ==============================================================================

test read-1 {tail fingers summed, continuation lines joined, other devices left} -body {
    lassign [karlatch::extracted::tail_width [file join $cases tail_ok.spice]] width count
    list [format %.2f $width] $count
} -result {12.12 3}

test read-2 {a garbled width fails} -body {
    karlatch::extracted::tail_width [file join $cases tail_garbled.spice]
} -returnCodes error -match glob -result {*device X0: width is not a positive number: 4.x}

test read-3 {a missing netlist fails} -body {
    karlatch::extracted::tail_width [file join $cases no_such.spice]
} -returnCodes error -match glob -result {*no_such.spice: no such netlist}

# ==============================================================================
# Tolerance
# ==============================================================================

test check-1 {exactly 1 % wide passes} -body {
    format %.4f [karlatch::extracted::width_check 12.0 12.12 3]
} -result 0.0100

test check-2 {just past 1 % wide fails} -body {
    karlatch::extracted::width_check 12.0 12.13 3
} -returnCodes error -match glob -result {width 12.13 against 12, off by 1.08 %}

test check-3 {just past 1 % narrow fails} -body {
    karlatch::extracted::width_check 12.0 11.87 3
} -returnCodes error -match glob -result {width 11.87 against 12, off by 1.08 %}

test check-4 {no tail device fails} -body {
    karlatch::extracted::width_check 12.0 0.0 0
} -returnCodes error -result {no tail device in the netlist}

cleanupTests
