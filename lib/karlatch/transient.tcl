# ------------------------------------------------------------------------------
# transient.tcl  low-end and source-node transient runs
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require karlatch::pool
package require karlatch::tables

namespace eval karlatch::transient {
    namespace export deck decision sources_log lowend sources

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable benches [dict create \
        lowend  [file join $root benches lowend.sp] \
        sources [file join $root benches sources.sp]]
    variable parallel 3
}

proc karlatch::transient::fail {message} {
    return -code error -errorcode {KARLATCH TRANSIENT} "transient: $message"
}

proc karlatch::transient::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# A message of this package without its prefix, to be raised again.
proc karlatch::transient::strip {message} {
    regsub {^transient: } $message {}
}

# ==============================================================================
# Deck
# ==============================================================================

# Replaces exactly one match, so that a bench edited out of shape stops the
# run instead of running at its own defaults.
proc karlatch::transient::replace_once {text pattern replacement what} {
    set count [regsub -all -line -- $pattern $text $replacement result]
    if {$count != 1} {
        fail "the bench holds $count matches of $what, not one"
    }
    return $result
}

# The value of one parameter of the bench, set exactly once.
proc karlatch::transient::parameter {text name} {
    set found [regexp -all -inline -line "^\\.param\\s.*\\m$name=(\\S+)" $text]
    if {[llength $found] != 2} {
        fail "the bench sets $name= [expr {[llength $found] / 2}] times, not once"
    }
    set value [lindex $found 1]
    if {![number $value]} {
        fail "$name= in the bench is not a number: $value"
    }
    return $value
}

# A bench made runnable without signoff: kit corner and temperature after
# the title line, the netlist by absolute path, and the common mode (and the
# input difference, if given) set in the bench's own .param line.
proc karlatch::transient::deck {text spec} {
    foreach key {netlist pdk process temp vcm} {
        if {![dict exists $spec $key]} {
            fail "no $key given"
        }
    }
    set params {vcm}
    if {[dict exists $spec dvin]} {
        lappend params dvin
    }
    foreach key [list temp {*}$params] {
        if {![number [dict get $spec $key]]} {
            fail "$key is not a number: [dict get $spec $key]"
        }
    }
    set process [dict get $spec process]
    if {![regexp {^\w+$} $process]} {
        fail "process is not a plain word: $process"
    }
    foreach key {netlist pdk} {
        if {![regexp {^\S+$} [dict get $spec $key]]} {
            fail "$key is empty or holds a space: [dict get $spec $key]"
        }
    }

    set text [replace_once $text {^\.include\s+\S*comparator\.spice\s*$} \
        ".include [dict get $spec netlist]" "the netlist include"]
    foreach key $params {
        set text [replace_once $text "(^\\.param\\s+vdd=.*\\m)$key=\\S+" \
            "\\1$key=[dict get $spec $key]" "$key="]
    }

    set lines [split $text \n]
    set header [list ".lib [dict get $spec pdk]/libs.tech/combined/sky130.lib.spice $process" \
        ".temp [dict get $spec temp]"]
    return [join [linsert $lines 1 {*}$header] \n]
}

# ==============================================================================
# Logs
# ==============================================================================

# Values of one printed name, in the order printed.
proc karlatch::transient::printed {log name} {
    set values {}
    foreach {line value} [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $log] {
        lappend values $value
    }
    return $values
}

proc karlatch::transient::once {log name} {
    set values [printed $log $name]
    if {[llength $values] != 1} {
        fail "$name printed [llength $values] times, not once"
    }
    set value [lindex $values 0]
    if {![number $value]} {
        fail "$name is not a number: $value"
    }
    return $value
}

# The first error line of ngspice, to go with a missing figure.
proc karlatch::transient::cause {log} {
    if {[regexp -nocase -line {^.*\m(error|fatal)\M.*$} $log line]} {
        return " (ngspice: [string trim $line])"
    }
    return ""
}

# Decision time in seconds and the loser's lowest level in volts from the
# log of the low-end bench. A loser that fell below supply/2 before the
# winner decided was a reversed decision and fails.
proc karlatch::transient::decision {supply log} {
    if {![number $supply] || $supply <= 0} {
        fail "supply is not a positive number: $supply"
    }
    if {[llength [printed $log decision_ns]] == 0 &&
            [regexp -line {^lowend: .*$} $log line]} {
        fail $line
    }
    foreach {name variable} {decision_ns decision loser_v loser} {
        if {[catch {once $log $name} $variable]} {
            fail "[strip [set $variable]][cause $log]"
        }
    }
    if {$decision <= 0} {
        fail "decision_ns is not positive: $decision"
    }
    if {$loser < 0.5 * $supply} {
        fail [format "reversed decision, OUTN_B fell to %.3f V, below %.3f V, before OUTP_B fell" \
            $loser [expr {0.5 * $supply}]]
    }
    return [dict create decision [expr {$decision * 1e-9}] loser $loser]
}

# Signed sn - sp in mV at each of edges rising clock edges and the largest
# magnitude from the log of the source bench. The largest printed by the
# bench must agree with the lines to a relative 1e-5.
proc karlatch::transient::sources_log {edges log} {
    set cycles [printed $log source_mv]
    if {[llength $cycles] != $edges} {
        set reason "[llength $cycles] source_mv lines, not $edges"
        if {[regexp -line {^sources: .*$} $log line]} {
            append reason " ($line)"
        }
        fail "$reason[cause $log]"
    }
    set largest 0.0
    foreach value $cycles {
        if {![number $value]} {
            fail "source_mv is not a number: $value"
        }
        set largest [expr {max($largest, abs($value))}]
    }
    if {[catch {once $log source_max_mv} printed_largest]} {
        fail "[strip $printed_largest][cause $log]"
    }
    if {abs($printed_largest - $largest) > 1e-5 * max(abs($largest), 1e-3)} {
        fail "source_max_mv $printed_largest is not the largest magnitude of the lines, $largest"
    }
    return [dict create cycles $cycles largest $printed_largest]
}

# ==============================================================================
# Runs
# ==============================================================================

# Runs one bench for every case of a dict of name to spec, each in its own
# folder under folder and a few at a time, and returns a dict of name to the
# figures that the command prefix parse reads from the log. Every run is
# waited for before a failure is raised, naming each failed case.
proc karlatch::transient::run {bench folder cases parse} {
    variable benches
    variable parallel

    if {[dict size $cases] == 0} {
        fail "no cases to run"
    }
    set text [karlatch::tables::slurp [dict get $benches $bench] bench]
    if {[catch {karlatch::pool::kit} pdk]} {
        fail $pdk
    }
    if {[catch {karlatch::pool::simulator} simulator]} {
        fail $simulator
    }

    # every deck is built before the first run starts
    set decks [dict create]
    dict for {name spec} $cases {
        if {![regexp {^\w+$} $name]} {
            fail "case name is not a plain word: $name"
        }
        if {![dict exists $spec pdk]} {
            dict set spec pdk $pdk
        }
        if {[dict exists $spec netlist] && ![file readable [dict get $spec netlist]]} {
            fail "$name: no netlist [dict get $spec netlist]"
        }
        if {[catch {deck $text $spec} deck]} {
            fail "$name: [strip $deck]"
        }
        dict set decks $name $deck
    }

    set folders [dict create]
    dict for {name deck} $decks {
        dict set folders $name [karlatch::pool::place [file join $folder $name] $deck $pdk]
    }

    lassign [karlatch::pool::gather $folders $parallel $simulator $parse] results errors
    if {[llength $errors] > 0} {
        fail [join [lmap error $errors {
            lassign $error name state message log
            expr {$state eq "unread" ? "$name: [strip $message]" : "$name: ngspice $state: $message[cause $log]"}
        }] "; "]
    }
    return $results
}

# Decision time and loser level of each case at its common mode.
proc karlatch::transient::lowend {folder cases} {
    variable benches
    set supply [parameter [karlatch::tables::slurp [dict get $benches lowend] bench] vdd]
    return [run lowend $folder $cases [list karlatch::transient::decision $supply]]
}

# Source-node difference of each case at every rising edge but the first.
proc karlatch::transient::sources {folder cases} {
    variable benches
    set cycles [parameter [karlatch::tables::slurp [dict get $benches sources] bench] cycles]
    if {![string is integer -strict $cycles] || $cycles < 2} {
        fail "cycles= in the bench must be a whole number of at least 2, got $cycles"
    }
    return [run sources $folder $cases [list karlatch::transient::sources_log [expr {$cycles - 1}]]]
}

package provide karlatch::transient 0.1
