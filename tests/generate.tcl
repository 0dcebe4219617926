# ------------------------------------------------------------------------------
# generate.tcl  runs the layout generator for layout tests
# ------------------------------------------------------------------------------

set generate_root [file dirname [file dirname [file normalize [info script]]]]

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
