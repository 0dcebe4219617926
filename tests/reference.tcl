# ------------------------------------------------------------------------------
# reference.tcl  reference netlist of the layout circuit for tests
# ------------------------------------------------------------------------------

set reference_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $reference_root lib]
package require karlatch::schematic
namespace eval comparator {
    source [file join $::reference_root layout circuit.tcl]
}

# Pins keep their upper-case names, as in the extracted netlist
proc reference_net {net} {
    foreach {pin port class use edge} $comparator::pins {
        if {[string tolower $pin] eq $net} {
            return $pin
        }
    }
    return $net
}

# Reference netlist of the circuit with the sizes of one file
proc write_reference {sizes_path path} {
    set sizes [karlatch::schematic::read_sizes $sizes_path]
    set ports {}
    foreach {pin port class use edge} $comparator::pins {
        lappend ports $pin
    }
    set handle [open $path w]
    puts $handle "* reference for [file tail $sizes_path]"
    puts $handle ".subckt comparator $ports"
    foreach {device type drain gate source} $comparator::circuit {
        set terminals {}
        foreach net [list $drain $gate $source [expr {$type eq "nfet" ? "vss" : "vdd"}]] {
            lappend terminals [reference_net $net]
        }
        set entry [dict get $sizes $device]
        puts $handle "X$device $terminals sky130_fd_pr__[dict get $entry model]\
            L=[dict get $entry l] W=[dict get $entry w] nf=[dict get $entry nf]"
    }
    puts $handle ".ends"
    close $handle
}
