# ------------------------------------------------------------------------------
# decide_late.test  counting rule of the late-input decide bench
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set config tests/cases/decide_late.toml

# ==============================================================================
# Helpers
# ==============================================================================

# Runs the bench at tt on one stand-in netlist of tests/cases/decide_late;
# returns the exit code, which is 1 where the row is missed, and the wrong
# count, or "none" where nothing was printed.
proc late_run {case} {
    global root config
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on PATH"
    }
    set out [file join $root build tests decide_late $case]
    set here [pwd]
    cd $root
    set code 0
    if {[catch {
        exec signoff sim $config decide_late --schematic --corner tt -D case=$case --out $out 2>@1
    } output]} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            cd $here
            error "signoff did not run: $output"
        }
        set code [lindex $::errorCode 2]
    }
    cd $here

    set wrong none
    if {[regexp -line {^decide_late tt vcm=0.6: .*\mwrong=([^,\s]+)} $output -> value]} {
        if {![string is double -strict $value]} {
            error "unparsed wrong=$value in: $output"
        }
        set wrong [expr {int($value)}]
    }
    return [list $code $wrong]
}

# ==============================================================================
# Decisions
# ==============================================================================

test right {a stand-in that decides every input right makes no error} -body {
    late_run right
} -result {0 0}

# The pattern + + - - + - + - holds five changes after the first decision,
# and the first decision sees the last sign before it, so a stand-in that
# repeats the previous input is wrong six times.
test lag {a stand-in that decides on the previous input is wrong at every change} -body {
    late_run lag
} -result {1 6}

test swapped {swapped outputs are wrong in every cycle} -body {
    late_run swapped
} -result {1 8}

# ==============================================================================
# Levels
# ==============================================================================

test winner-high {a winner at 0.25 V, above 0.2 VDD, is late in every cycle} -body {
    late_run winner_high
} -result {1 8}

test winner-low {a winner at 0.23 V, below 0.2 VDD, is right} -body {
    late_run winner_low
} -result {0 0}

test loser-dip {a loser that dips to 0.59 V, below VDD/2, is wrong in every cycle} -body {
    late_run loser_dip
} -result {1 8}

test loser-high {a loser that dips to 0.61 V only is right} -body {
    late_run loser_high
} -result {0 0}

# ==============================================================================
# Bad netlists
# ==============================================================================

test garbled {a netlist cut off inside a device gives no count} -body {
    lassign [late_run garbled] code wrong
    list [expr {$code > 0}] $wrong
} -result {1 none}

test missing {a missing netlist gives no count} -body {
    lassign [late_run missing] code wrong
    list [expr {$code > 0}] $wrong
} -result {1 none}

cleanupTests
