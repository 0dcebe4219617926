# ------------------------------------------------------------------------------
# netcompare.tcl  devices, resistance and capacitance of extracted nets
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval karlatch::netcompare {
    namespace export parse summary compare
}

proc karlatch::netcompare::fail {message} {
    return -code error -errorcode {KARLATCH NETCOMPARE} "netcompare: $message"
}

proc karlatch::netcompare::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# Net of an extracted node: Magic names the pieces of net fn fn__label0xt5,
# fn__label0xn3 and so on, and ground is 0.
proc karlatch::netcompare::net_of {node} {
    if {$node eq "0"} {
        return VSS
    }
    return [lindex [split [string map {__ \x01} $node] \x01] 0]
}

proc karlatch::netcompare::value_of {table key} {
    if {[dict exists $table $key]} {
        return [dict get $table $key]
    }
    return 0.0
}

# ==============================================================================
# Reading
# ==============================================================================

# Devices, resistors and capacitors of one Magic-extracted subcircuit.
# Returns a dict with devices (a list of normalised device lines), resistance
# (net -> summed ohms) and coupling (sorted net pair -> summed farads).
proc karlatch::netcompare::parse {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: extracted netlist not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set devices {}
    set resistance [dict create]
    set coupling [dict create]
    set inside 0
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set kind [string toupper [string index $line 0]]
        if {[string tolower [lindex $fields 0]] eq ".subckt"} {
            incr inside
            continue
        }
        if {[string tolower [lindex $fields 0]] eq ".ends"} {
            set ended 1
            continue
        }
        if {!$inside || $ended} {
            fail "$path line $number: outside the subcircuit: $line"
        }
        switch -- $kind {
            X {
                if {[llength $fields] < 6} {
                    fail "$path line $number: device line too short: $line"
                }
                set nets [lmap node [lrange $fields 1 4] {net_of $node}]
                set model [lindex $fields 5]
                set parameters [lsort [lrange $fields 6 end]]
                lappend devices [concat $model $nets $parameters]
            }
            R - C {
                if {[llength $fields] != 4 || ![number [lindex $fields 3]]} {
                    fail "$path line $number: not an element with two nodes and a value: $line"
                }
                lassign $fields name first second value
                set nets [lsort [list [net_of $first] [net_of $second]]]
                if {$kind eq "R"} {
                    if {[lindex $nets 0] ne [lindex $nets 1]} {
                        fail "$path line $number: resistor between nets $nets"
                    }
                    dict set resistance [lindex $nets 0] \
                        [expr {[value_of $resistance [lindex $nets 0]] + $value}]
                } else {
                    dict set coupling $nets [expr {[value_of $coupling $nets] + $value}]
                }
            }
            default {
                fail "$path line $number: unknown element: $line"
            }
        }
    }
    if {$inside != 1 || !$ended} {
        fail "$path: no single complete subcircuit"
    }
    if {[llength $devices] == 0} {
        fail "$path: no devices"
    }
    return [dict create devices [lsort $devices] resistance $resistance coupling $coupling]
}

# Total capacitance of every net: its coupling to every other net and to
# itself counted once.
proc karlatch::netcompare::summary {netlist} {
    set total [dict create]
    dict for {pair value} [dict get $netlist coupling] {
        foreach net [lsort -unique $pair] {
            dict set total $net [expr {[value_of $total $net] + $value}]
        }
    }
    return $total
}

# ==============================================================================
# Comparison
# ==============================================================================

proc karlatch::netcompare::relative {before after} {
    if {$before == 0 && $after == 0} {
        return 0.0
    }
    return [expr {abs($after - $before) / max(abs($before), abs($after))}]
}

# Rows of net, resistance before and after, capacitance before and after, and
# the largest relative change of any figure with the figure it belongs to.
# The device lines must match as a multiset.
proc karlatch::netcompare::compare {before after} {
    set devices_before [dict get $before devices]
    set devices_after [dict get $after devices]
    set extra [list]
    set missing [list]
    set pool $devices_after
    foreach device $devices_before {
        set index [lsearch -exact $pool $device]
        if {$index < 0} {
            lappend missing $device
        } else {
            set pool [lreplace $pool $index $index]
        }
    }
    set extra $pool

    set capacitance_before [summary $before]
    set capacitance_after [summary $after]
    set nets [lsort -unique [concat \
        [dict keys $capacitance_before] [dict keys $capacitance_after] \
        [dict keys [dict get $before resistance]] [dict keys [dict get $after resistance]]]]
    set rows {}
    set worst 0.0
    set worst_what "none"
    foreach net $nets {
        set r1 [value_of [dict get $before resistance] $net]
        set r2 [value_of [dict get $after resistance] $net]
        set c1 [value_of $capacitance_before $net]
        set c2 [value_of $capacitance_after $net]
        lappend rows [list $net $r1 $r2 $c1 $c2]
        foreach {what change} [list "resistance of $net" [relative $r1 $r2] \
                "capacitance of $net" [relative $c1 $c2]] {
            if {$change > $worst} {
                set worst $change
                set worst_what $what
            }
        }
    }
    set pairs [lsort -unique [concat [dict keys [dict get $before coupling]] \
        [dict keys [dict get $after coupling]]]]
    foreach pair $pairs {
        set change [relative [value_of [dict get $before coupling] $pair] \
            [value_of [dict get $after coupling] $pair]]
        if {$change > $worst} {
            set worst $change
            set worst_what "coupling of [join $pair { to }]"
        }
    }
    return [dict create rows $rows missing $missing extra $extra \
        worst $worst worst_what $worst_what]
}

package provide karlatch::netcompare 0.1
