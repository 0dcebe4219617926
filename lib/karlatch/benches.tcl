# ------------------------------------------------------------------------------
# benches.tcl  bench parameters held to the size file
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval karlatch::benches {
    namespace export deck_parameter reference_check
}

# Value of a parameter set on a .param line of a deck. Continuation lines are
# not read, and a parameter set twice is an error.
proc karlatch::benches::deck_parameter {path name} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such deck"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} {
            continue
        }
        foreach {match key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $assignments] {
            if {$key eq $name} {
                lappend found $value
            }
        }
    }
    if {[llength $found] == 0} {
        error "$path: no .param $name"
    }
    if {[llength $found] > 1} {
        error "$path: .param $name is set [llength $found] times"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value]} {
        error "$path: .param $name is not a number: $value"
    }
    return $value
}

# Holds the reference device of a deck (w and l parameters) to one device of
# a sizes dict, which must have nf 1 like the reference.
proc karlatch::benches::reference_check {path width_name length_name sizes device} {
    if {![dict exists $sizes $device]} {
        error "sizes: device $device: missing"
    }
    set size [dict get $sizes $device]
    if {[dict get $size nf] != 1} {
        error "sizes: device $device: nf [dict get $size nf], the reference has one finger"
    }
    foreach {key name} [list w $width_name l $length_name] {
        set deck [deck_parameter $path $name]
        set design [dict get $size $key]
        if {abs($deck - $design) > 1e-6} {
            error "$path: .param $name $deck, but $device has $key $design"
        }
    }
    return ok
}

package provide karlatch::benches 0.1
