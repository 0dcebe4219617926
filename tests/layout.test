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

# Draws the comparator from a sizes file with its reference netlist beside
# it; returns the generator's output. A generator failure fails the case.
proc draw {sizes folder} {
    lassign [generate $sizes $folder] code output
    if {$code != 0} {
        error "layout generator failed on $sizes: $output"
    }
    write_reference $sizes [file join $folder comparator.spice]
    return $output
}

# DRC and LVS verdicts of the sign-off command on a drawn layout under build,
# each with the first failing item of its check
proc verdicts {folder} {
    global root
    set here [pwd]
    cd $root
    catch {
        exec signoff run tests/cases/layout_drc.toml -D folder=$folder --only drc,lvs 2>@1
    } output
    cd $here
    set found [dict create]
    set check ""
    foreach line [split $output \n] {
        if {[regexp {^(PASS|FAIL)\s+(drc|lvs)\s} $line -> verdict check]} {
            if {![dict exists $found $check]} {
                dict set found $check $verdict
            }
        } elseif {$check ne "" && [regexp {^\s+fail (.*)$} $line -> item]
                && [dict get $found $check] eq "FAIL"} {
            dict set found $check "FAIL [string trim $item]"
            set check ""
        }
    }
    set result {}
    foreach check {drc lvs} {
        if {![dict exists $found $check]} {
            error "no $check verdict from signoff: $output"
        }
        lappend result $check [dict get $found $check]
    }
    return $result
}

# ==============================================================================
# Other sizes
# ==============================================================================

test base-drc-lvs {sizes_base.tcl draws a DRC and LVS clean layout} -body {
    draw [file join $cases sizes_base.tcl] [file join $root build layout_base]
    verdicts layout_base
} -result {drc PASS lvs PASS}

# A single 34 um input finger makes the first row taller than the latch-up
# rule allows with taps on the rails alone.
test probe22-drc-lvs {sizes_probe_22.tcl draws a DRC and LVS clean layout} -body {
    draw [file join $cases sizes_probe_22.tcl] [file join $root build layout_probe22]
    verdicts layout_probe22
} -result {drc PASS lvs PASS}

foreach fingers {1 3 6} {
    test tail-nf$fingers-drc-lvs "sizes_tail_nf$fingers.tcl draws a DRC and LVS clean layout" -body {
        draw [file join $cases sizes_tail_nf$fingers.tcl] \
            [file join $root build layout_tail_nf$fingers]
        verdicts layout_tail_nf$fingers
    } -result {drc PASS lvs PASS}
}

test design-tail1-nf4-drc-lvs {the design with MTAIL1 at nf 4 is DRC and LVS clean} -body {
    draw [file join $cases sizes_design_tail1_nf4.tcl] [file join $root build layout_tail1_nf4]
    verdicts layout_tail1_nf4
} -result {drc PASS lvs PASS}

test design-tail2-nf4-drc-lvs {the design with MTAIL2 at nf 4 is DRC and LVS clean} -body {
    draw [file join $cases sizes_design_tail2_nf4.tcl] [file join $root build layout_tail2_nf4]
    verdicts layout_tail2_nf4
} -result {drc PASS lvs PASS}

# ==============================================================================
# Tap columns
# ==============================================================================

# Input fingers of 23.30 and 23.50 um lie on either side of the height at
# which the generator adds tap columns to the first row.

proc tap_columns {sizes folder} {
    global cases root
    set output [draw [file join $cases $sizes.tcl] [file join $root build $folder]]
    list [regexp {tap columns at} $output] {*}[verdicts $folder]
}

test tap-reach-under {input fingers just short of the limit get no tap columns} -body {
    tap_columns sizes_tap_reach_under layout_tap_under
} -result {0 drc PASS lvs PASS}

test tap-reach-past {input fingers just past the limit get tap columns} -body {
    tap_columns sizes_tap_reach_past layout_tap_past
} -result {1 drc PASS lvs PASS}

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
