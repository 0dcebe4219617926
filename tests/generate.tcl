# ------------------------------------------------------------------------------
# generate.tcl  generator runs and reference netlists for layout tests
# ------------------------------------------------------------------------------

set generate_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $generate_root lib]
package require karlatch::schematic

namespace eval reference {
    source [file join $::generate_root layout circuit.tcl]
}

# Draws the comparator from a sizes file into a folder of its own; returns the
# generator's exit code and its output.
proc generate {sizes folder} {
    if {![info exists ::env(PDK_ROOT)]} {
        return [list -1 "PDK_ROOT is not set"]
    }
    file delete -force $folder
    file mkdir $folder
    set log [file join $folder generate.log]
    set ::env(KARLATCH_SIZES)      $sizes
    set ::env(KARLATCH_LAYOUT_DIR) $folder
    set code 0
    if {[catch {
        exec magic -dnull -noconsole \
            -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
            [file join $::generate_root layout comparator.tcl] < /dev/null >& $log
    } message]} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    unset ::env(KARLATCH_SIZES) ::env(KARLATCH_LAYOUT_DIR)
    set output $message
    if {[file exists $log]} {
        set handle [open $log r]
        set output [read $handle]
        close $handle
    }
    list $code $output
}

# Pins keep their upper-case names, as in the extracted netlist
proc reference_net {net} {
    foreach {pin port class use edge} $reference::pins {
        if {[string tolower $pin] eq $net} {
            return $pin
        }
    }
    return $net
}

# Reference netlist of the layout's circuit with the sizes of one file
proc write_reference {sizes_path path} {
    set sizes [karlatch::schematic::read_sizes $sizes_path]
    set ports {}
    foreach {pin port class use edge} $reference::pins {
        lappend ports $pin
    }
    set handle [open $path w]
    puts $handle "* reference for [file tail $sizes_path]"
    puts $handle ".subckt comparator $ports"
    foreach {device type drain gate source} $reference::circuit {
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
