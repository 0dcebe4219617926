# ------------------------------------------------------------------------------
# layout.test  layout generator at sizes other than the design's
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases]

# ==============================================================================
# Helpers
# ==============================================================================

source [file join $tests generate.tcl]

# Draws the comparator from a sizes file; a generator failure fails the case.
proc draw {sizes folder} {
    lassign [generate $sizes $folder] code output
    if {$code != 0} {
        error "layout generator failed on $sizes: $output"
    }
}

# The DRC verdict of the sign-off command on a drawn layout.
proc drc {folder} {
    global root
    set here [pwd]
    cd $root
    catch {exec signoff run tests/cases/layout_drc.toml -D folder=$folder --only drc 2>@1} output
    cd $here
    if {![regexp -line {^(PASS|FAIL)\s+drc\s} $output -> verdict]} {
        error "no drc verdict from signoff: $output"
    }
    if {$verdict eq "FAIL"} {
        set found [regexp -all -inline -line {^\s+fail .*$} $output]
        return "FAIL [string trim [lindex $found 0]]"
    }
    return PASS
}

# ==============================================================================
# Other sizes
# ==============================================================================

test base-drc {sizes_base.tcl draws a DRC-clean layout} -body {
    draw [file join $cases sizes_base.tcl] [file join $root build layout_base]
    drc layout_base
} -result PASS

# A single 34 um input finger makes the first row taller than the latch-up
# rule allows without taps inside the row.
test probe22-drc {sizes_probe_22.tcl draws a DRC-clean layout} -body {
    draw [file join $cases sizes_probe_22.tcl] [file join $root build layout_probe22]
    drc layout_probe22
} -result PASS

# ==============================================================================
# Sizes the generator refuses
# ==============================================================================

# Exit code of the generator and the last line it wrote
proc refused {case} {
    global cases root
    lassign [generate [file join $cases $case.tcl] [file join $root build layout_checks $case]] \
        code output
    list $code [lindex [split [string trim $output] \n] end]
}

test short-length {a pfet below 0.35 um stops the generator with the device named} -body {
    refused sizes_short_length
} -match glob -result {1 {comparator.tcl: */sizes_short_length.tcl: device MOPP:\
    l 0.34 is below the 0.35 of pfet_01v8_lvt}}

test narrow-finger {a finger below 0.42 um stops the generator with the device named} -body {
    refused sizes_narrow_finger
} -match glob -result {1 {comparator.tcl: */sizes_narrow_finger.tcl: device MRN:\
    w/nf 0.41 is below 0.42}}

cleanupTests
