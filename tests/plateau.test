# ------------------------------------------------------------------------------
# plateau.test  release reference of the plateau and noise benches
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases plateau]
lappend auto_path [file join $root lib]
package require karlatch::benches
package require karlatch::schematic

set sizes [karlatch::schematic::read_sizes [file join $root design comparator sizes.tcl]]
set case_sizes [dict create MRP {model nfet_01v8_lvt w 0.60 l 0.15 nf 1}]

proc check {deck {device MRP}} {
    global cases case_sizes
    karlatch::benches::reference_check [file join $cases $deck] release_w release_l \
        $case_sizes $device
}

# ==============================================================================
# Design
# ==============================================================================

test design {the plateau bench reference equals MRP of the design} -body {
    karlatch::benches::reference_check [file join $root benches plateau.sp] \
        release_w release_l $sizes MRP
} -result ok

test design-noise {the noise bench's release device equals MRP of the design} -body {
    karlatch::benches::reference_check [file join $root benches noise.sp] \
        release_w release_l $sizes MRP
} -result ok

# ==============================================================================
# Cases
# ==============================================================================

test equal {equal sizes pass} -body {
    check deck_ok.sp
} -result ok

test wide {5 nm wider fails} -body {
    check deck_wide.sp
} -returnCodes error -match glob -result {*.param release_w 0.605, but MRP has w 0.60}

test long {10 nm longer fails} -body {
    check deck_long.sp
} -returnCodes error -match glob -result {*.param release_l 0.16, but MRP has l 0.15}

test twice {a parameter set twice fails} -body {
    check deck_twice.sp
} -returnCodes error -match glob -result {*.param release_w is set 2 times}

test garbled {a value that is no number fails} -body {
    check deck_garbled.sp
} -returnCodes error -match glob -result {*.param release_w is not a number: 0.6u7}

test none {a deck without the parameters fails} -body {
    check deck_none.sp
} -returnCodes error -match glob -result {*no .param release_w}

test missing {a missing deck fails} -body {
    check no_such.sp
} -returnCodes error -match glob -result {*no_such.sp: no such deck}

test device {a device missing from the sizes fails} -body {
    check deck_ok.sp MRN
} -returnCodes error -result {sizes: device MRN: missing}

test fingers {a fingered release device fails} -body {
    karlatch::benches::reference_check [file join $cases deck_ok.sp] release_w release_l \
        [dict create MRP {model nfet_01v8_lvt w 0.60 l 0.15 nf 2}] MRP
} -returnCodes error -result {sizes: device MRP: nf 2, the reference has one finger}

cleanupTests
