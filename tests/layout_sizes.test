# ------------------------------------------------------------------------------
# layout_sizes.test  layout checks of a sizes dict
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root lib]
package require karlatch::schematic

# The two library files hold no Magic command, so plain tclsh reads them.
source [file join $root layout lib rules.tcl]
source [file join $root layout lib sizes.tcl]
namespace eval cell {
    source [file join $::root layout circuit.tcl]
}

set design [file join $root design comparator sizes.tcl]
set sizes  [karlatch::schematic::read_sizes $design]

# ==============================================================================
# Helpers
# ==============================================================================

# Design sizes with keys of one device changed, checked
proc check {{device ""} args} {
    set changed $::sizes
    foreach {key value} $args {
        dict set changed $device $key $value
    }
    layout::check_sizes design $changed $cell::circuit
}

# Error message of a script, or a note that it passed
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# ==============================================================================
# Design sizes
# ==============================================================================

test design-1 {the design sizes pass with every device of the circuit} -body {
    dict size [check]
} -result 25

test design-2 {a checked device carries its finger and nets} -body {
    dict get [check] MTAIL1
} -result {model nfet_01v8_lvt type nfet finger 2.0 l 0.15 nf 8 drain tail gate clk source vss}

# ==============================================================================
# Lengths
# ==============================================================================

test length-nfet-1 {an nfet just below 0.15 um fails} -body {
    failure {check MOPN l 0.14}
} -result {design: device MOPN: l 0.14 is below the 0.15 of nfet_01v8_lvt}

test length-nfet-2 {an nfet at 0.15 um passes} -body {
    dict get [check MEQ l 0.15] MEQ l
} -result 0.15

test length-pfet-1 {a pfet just below 0.35 um fails} -body {
    failure {check MOPP l 0.34}
} -result {design: device MOPP: l 0.34 is below the 0.35 of pfet_01v8_lvt}

test length-pfet-2 {a pfet at 0.35 um passes} -body {
    dict get [check MOPP l 0.35] MOPP l
} -result 0.35

test length-grid {a length off the 10 nm grid fails} -body {
    failure {check MINP l 0.505}
} -result {design: device MINP: l 0.505 is not a multiple of 0.01}

# ==============================================================================
# Fingers
# ==============================================================================

test finger-1 {a finger just below 0.42 um fails} -body {
    failure {check MRN w 0.82 nf 2}
} -result {design: device MRN: w/nf 0.41 is below 0.42}

test finger-2 {a finger of 0.42 um passes} -body {
    dict get [check MRN w 0.84 nf 2] MRN finger
} -result 0.42

test finger-3 {w/nf of a width written as an integer is not truncated} -body {
    failure {check MRN w 1 nf 3}
} -match glob -result {design: device MRN: w/nf 0.333* is below 0.42}

test finger-change-1 {a finger grid that moves w by just over 1 % fails} -body {
    failure {check MOPP w 0.99 nf 2}
} -result {design: device MOPP: w/nf on the 10 nm grid changes w by 1.01 %}

test finger-change-2 {a finger grid that moves w by just under 1 % warns} -body {
    dict get [check MOPP w 1.01 nf 2] MOPP finger
} -errorOutput "layout: design: device MOPP: w/nf on the 10 nm grid changes w by 0.99 %\n" \
    -result 0.51

test finger-change-3 {a finger grid that moves w by just over 0.5 % warns} -body {
    dict get [check MLP1 w 1.99 nf 4] MLP1 finger
} -errorOutput "layout: design: device MLP1: w/nf on the 10 nm grid changes w by 0.50 %\n" \
    -result 0.5

test finger-change-4 {a finger grid that moves w by just under 0.5 % is silent} -body {
    dict get [check MLP1 w 2.01 nf 4] MLP1 finger
} -errorOutput "" -result 0.5

# ==============================================================================
# Devices and models
# ==============================================================================

test device-missing {a device of the circuit missing from the sizes fails} -body {
    layout::check_sizes design [dict remove $sizes MRN] $cell::circuit
} -returnCodes error -result {design: device MRN is missing}

test device-extra {a device outside the circuit fails} -body {
    dict set extra MX1 {model nfet_01v8_lvt w 1.00 l 0.15 nf 1}
    layout::check_sizes design [dict merge $sizes $extra] $cell::circuit
} -returnCodes error -result {design: device MX1 is not in the circuit}

test model-type-1 {an nfet model on a pfet of the circuit fails} -body {
    failure {check MCKP model nfet_01v8_lvt}
} -result {design: device MCKP: model nfet_01v8_lvt is no pfet}

test model-type-2 {a pfet model on an nfet of the circuit fails} -body {
    failure {check MCKN model pfet_01v8_lvt}
} -result {design: device MCKN: model pfet_01v8_lvt is no nfet}

test model-rules {a kit model without layout rules fails} -body {
    failure {check MCKN model nfet_01v8}
} -result {design: device MCKN: model nfet_01v8 has no layout rules}

test key-unknown {an unknown key in an entry fails} -body {
    failure {check MCKN m 2}
} -result {design: device MCKN: unknown key m}

test garbled {an entry without its width fails} -body {
    layout::check_sizes design [dict replace $sizes MCKN {model nfet_01v8_lvt l 0.15 nf 1}] \
        $cell::circuit
} -returnCodes error -result {design: device MCKN: key w is missing}

cleanupTests
