# ------------------------------------------------------------------------------
# delay_edges.test  both output edges of the delay bench
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set config tests/cases/delay_edges.toml

# ==============================================================================
# Helpers
# ==============================================================================

# Runs the delay bench at tt on the schematic of one case netlist; returns the
# exit code, the output, the printed figures and the run folder.
proc delay_run {case} {
    global root config
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on PATH"
    }
    set out [file join $root build tests delay_edges $case]
    set here [pwd]
    cd $root
    set code 0
    if {[catch {
        exec signoff sim $config delay --schematic --corner tt -D case=$case --out $out 2>@1
    } output]} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            cd $here
            error "signoff did not run: $output"
        }
        set code [lindex $::errorCode 2]
    }
    cd $here

    set figures [dict create]
    if {[regexp -line {^delay tt: (.*)$} $output -> line]} {
        foreach {pair name value} [regexp -all -inline {(\w+)=([^,\s]+)} $line] {
            if {![string is double -strict $value]} {
                error "unparsed figure $name=$value in: $line"
            }
            dict set figures $name $value
        }
    }
    return [dict create code $code output $output figures $figures out $out]
}

# The edge that is slower and the edge that delay_ns equals.
proc slower {run} {
    set figures [dict get $run figures]
    foreach name {delay_p_ns delay_n_ns delay_ns} {
        if {![dict exists $figures $name]} {
            error "no $name in: [dict get $run output]"
        }
    }
    set p [dict get $figures delay_p_ns]
    set n [dict get $figures delay_n_ns]
    set worst [dict get $figures delay_ns]
    set slow [expr {$p > $n ? "p" : $n > $p ? "n" : "equal"}]
    set picked [expr {$worst == $p ? "p" : $worst == $n ? "n" : "neither"}]
    return [list $slow $picked]
}

# Whether values.csv of a run holds a delay value.
proc stored {run} {
    set file [file join [dict get $run out] spec values.csv]
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return [regexp -line {^delay,} $text]
}

# ==============================================================================
# Larger edge
# ==============================================================================

test slow-p {a slower OUTP_B gives the OUTP_B delay} -body {
    slower [delay_run slow_p]
} -result {p p}

test slow-n {a slower OUTN_B gives the OUTN_B delay} -body {
    slower [delay_run slow_n]
} -result {n n}

# ==============================================================================
# Missing edge
# ==============================================================================

# OUTP_B still falls here, so the missing value comes from the OUTN_B edge and
# not from a run that failed as a whole.
test stuck-n {an OUTN_B that never falls gives no delay_ns} -body {
    set run [delay_run stuck_n]
    set log [file join [dict get $run out] spec delay tt run.log]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    list [dict exists [dict get $run figures] delay_ns] [stored $run] \
        [regexp -line {^delay_p_ns = \S+$} $text] \
        [regexp {tout_n found nothing} [dict get $run output]]
} -result {0 0 1 1}

# ==============================================================================
# Bad netlists
# ==============================================================================

test garbled {a netlist cut off inside a device fails} -body {
    set run [delay_run garbled]
    list [expr {[dict get $run code] > 0}] [dict exists [dict get $run figures] delay_ns]
} -result {1 0}

test missing {a missing netlist fails} -body {
    set run [delay_run missing]
    list [expr {[dict get $run code] > 0}] [dict exists [dict get $run figures] delay_ns]
} -result {1 0}

cleanupTests
