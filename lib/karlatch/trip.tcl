# ------------------------------------------------------------------------------
# trip.tcl  trip-point runs of the offset bench on a netlist
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require karlatch::pool
package require karlatch::tables

namespace eval karlatch::trip {
    namespace export deck run shifts

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable bench [file join $root benches offset.sp]
    variable parallel 3

    # device of each pair whose threshold is shifted
    variable pairs {
        input    {device MINP  model nfet_01v8_lvt}
        switch   {device MSWN  model nfet_01v8_lvt}
        control  {device MCN   model pfet_01v8_lvt}
        release  {device MRP   model nfet_01v8_lvt}
        latch_n  {device MLN1  model nfet_01v8_lvt}
        latch_p  {device MLP1  model pfet_01v8_lvt}
    }

}

proc karlatch::trip::fail {message} {
    return -code error -errorcode {KARLATCH TRIP} "trip: $message"
}

proc karlatch::trip::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# ==============================================================================
# Deck
# ==============================================================================

# Replaces exactly one match of a pattern, so that a bench edited out of
# shape stops the run instead of running at its own defaults.
proc karlatch::trip::replace_once {text pattern replacement what} {
    set count [regsub -all -line -- $pattern $text $replacement result]
    if {$count != 1} {
        fail "the bench holds $count matches of $what, not one"
    }
    return $result
}

# The offset bench made runnable without signoff: kit corner and
# temperature after the title line, the netlist by absolute path, the common
# mode and step count set, and an optional threshold shift of one device
# applied before the first step.
proc karlatch::trip::deck {text spec} {
    foreach key {netlist pdk process temp vcm steps} {
        if {![dict exists $spec $key]} {
            fail "no $key given"
        }
    }
    dict with spec {}
    foreach key {temp vcm steps} {
        if {![number [set $key]]} {
            fail "$key is not a number: [set $key]"
        }
    }
    if {![string is integer -strict $steps] || $steps < 1} {
        fail "steps must be a positive whole number, got $steps"
    }
    if {![regexp {^\w+$} $process]} {
        fail "process is not a plain word: $process"
    }

    set text [replace_once $text {^\.include\s+\S*comparator\.spice\s*$} \
        ".include $netlist" "the netlist include"]
    set text [replace_once $text {(^\.param\s+vdd=.*\m)vcm=\S+} "\\1vcm=$vcm" "vcm="]
    set text [replace_once $text {(^\.param\s+vdd=.*\m)steps=\S+} "\\1steps=$steps" "steps="]

    set lines [split $text \n]
    set header [list ".lib $pdk/libs.tech/combined/sky130.lib.spice $process" ".temp $temp"]
    set lines [linsert $lines 1 {*}$header]

    # threshold shift of one instance, read and altered in place
    if {[dict exists $spec shift]} {
        lassign [dict get $spec shift] device model delta
        if {![regexp {^\w+$} $device] || ![regexp {^[np]fet_01v8_lvt$} $model] || ![number $delta]} {
            fail "unreadable shift: [dict get $spec shift]"
        }
        set vector [instance $device $model delvto]
        set lines [split [probe [join $lines \n] \
            [list "let shifted = $vector + $delta" "alter $vector = shifted"] {}] \n]
    }
    return [join $lines \n]
}

# A parameter of one kit device of the comparator as an ngspice vector.
proc karlatch::trip::instance {device model parameter} {
    return "@m.xdut.x[string tolower $device].msky130_fd_pr__$model\[$parameter\]"
}

# Control lines put before the first step and after the last one.
proc karlatch::trip::probe {text before after} {
    set lines [split $text \n]
    set start [lsearch -exact $lines ".control"]
    set end [lsearch -exact $lines ".endc"]
    if {$start < 0 || $end < $start} {
        fail "the bench has no control block"
    }
    if {[lindex $lines [expr {$start + 1}]] eq "set num_threads=1"} {
        incr start
    }
    set lines [linsert $lines $end {*}$after]
    set lines [linsert $lines [expr {$start + 1}] {*}$before]
    return [join $lines \n]
}

# ==============================================================================
# Runs
# ==============================================================================

# The trip point in mV from the log of one run.
proc karlatch::trip::offset {log} {
    set found [regexp -all -inline -line {^\s*offset_mv\s*=\s*(\S+)\s*$} $log]
    if {[llength $found] != 2} {
        set reason [expr {[regexp -line {^offset: .*$} $log line] ? $line : "no offset_mv printed"}]
        fail $reason
    }
    set value [lindex $found 1]
    if {![number $value]} {
        fail "offset_mv is not a number: $value"
    }
    return $value
}

# Runs every case of a dict of name to spec under folder, a few at a time,
# and returns a dict of name to trip point in mV. Any failed run fails all.
proc karlatch::trip::run {folder cases} {
    variable bench
    variable parallel

    if {[dict size $cases] == 0} {
        fail "no cases to run"
    }
    if {[catch {karlatch::tables::slurp $bench bench} text]} {
        fail $text
    }
    if {[catch {karlatch::pool::simulator} simulator]} {
        fail $simulator
    }

    set folders [dict create]
    dict for {name spec} $cases {
        dict set folders $name [karlatch::pool::place [file join $folder $name] [deck $text $spec] \
            [dict get $spec pdk]]
    }

    lassign [karlatch::pool::gather $folders $parallel $simulator karlatch::trip::offset] results errors
    if {[llength $errors] > 0} {
        fail [join [lmap error $errors {
            lassign $error name state message
            expr {$state eq "unread" ? "$name: [regsub {^trip: } $message {}]" : "$name: ngspice $state: $message"}
        }] "; "]
    }
    return $results
}

# signoff sim run from the project's root. A missed row exits 1 and is the
# caller's to judge from the run folder; any other failure fails here.
proc karlatch::trip::simulate {root args} {
    set here [pwd]
    cd $root
    set failed [catch {exec signoff sim {*}$args 2>@1} output options]
    cd $here
    if {$failed && ([lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS" ||
            [lindex [dict get $options -errorcode] 2] != 1)} {
        fail "signoff sim $args: $output"
    }
    return $output
}

# ==============================================================================
# Threshold shifts
# ==============================================================================

# Trip-point shift of each pair for a threshold shift of delta volts on one
# of its devices, at each common mode: a dict of vcm to pair to shift in mV.
proc karlatch::trip::shifts {folder spec vcms delta {names {}}} {
    variable pairs
    if {$names eq {}} {
        set names [dict keys $pairs]
    }
    set cases [dict create]
    foreach vcm $vcms {
        dict set cases base_$vcm [dict merge $spec [dict create vcm $vcm]]
        foreach pair $names {
            if {![dict exists $pairs $pair]} {
                fail "no pair $pair"
            }
            set shift [list [dict get $pairs $pair device] [dict get $pairs $pair model] $delta]
            dict set cases ${pair}_$vcm [dict merge $spec [dict create vcm $vcm shift $shift]]
        }
    }
    set trips [run $folder $cases]
    set result [dict create]
    foreach vcm $vcms {
        set base [dict get $trips base_$vcm]
        dict set result $vcm base $base
        foreach pair $names {
            dict set result $vcm $pair [expr {[dict get $trips ${pair}_$vcm] - $base}]
        }
    }
    return $result
}

# ==============================================================================
# Model against bench
# ==============================================================================

# A predicted trip-point shift against the bench's: the same sign and a
# ratio within band either way. Returns the ratio or fails with the reason.
proc karlatch::trip::judge_shift {predicted simulated {band 1.3}} {
    foreach {name value} [list predicted $predicted simulated $simulated band $band] {
        if {![number $value]} {
            fail "$name shift is not a number: $value"
        }
    }
    if {$simulated == 0 || $predicted == 0} {
        fail "a shift of zero has no ratio: predicted $predicted, simulated $simulated"
    }
    set ratio [expr {double($predicted) / $simulated}]
    if {$ratio < 0} {
        fail [format "predicted %.4g mV against %.4g mV, opposite signs" $predicted $simulated]
    }
    if {$ratio > $band || $ratio < 1.0 / $band} {
        fail [format "predicted %.4g mV against %.4g mV, ratio %.3f outside %.2fx" \
            $predicted $simulated $ratio $band]
    }
    return $ratio
}

# A model sigma against the sigma of count bench samples, within errors
# standard errors of the bench's, whose relative standard error is
# 1/sqrt(2(count-1)). Returns the distance in standard errors.
proc karlatch::trip::judge_sigma {model bench count {errors 3}} {
    foreach {name value} [list model $model bench $bench count $count] {
        if {![number $value] || $value <= 0} {
            fail "$name sigma is not a positive number: $value"
        }
    }
    if {![string is integer -strict $count] || $count < 2} {
        fail "count must be a whole number of at least 2, got $count"
    }
    set error [expr {$bench / sqrt(2.0 * ($count - 1))}]
    set distance [expr {($model - $bench) / $error}]
    if {abs($distance) > $errors} {
        fail [format "model %.3f mV against %.3f mV of %d samples, %.2f standard errors apart" \
            $model $bench $count $distance]
    }
    return $distance
}

package provide karlatch::trip 0.1
