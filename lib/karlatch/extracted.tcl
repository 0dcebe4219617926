# ------------------------------------------------------------------------------
# extracted.tcl  device widths read from an extracted netlist
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval karlatch::extracted {
    namespace export tail_width width_check
}

# Summed width and count of the nfet_01v8_lvt devices on CLK between tail and
# VSS, which make up MTAIL1.
proc karlatch::extracted::tail_width {path} {
    if {![file readable $path]} {
        error "$path: no such netlist"
    }
    set handle [open $path r]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle

    set width 0.0
    set count 0
    foreach line [split $text \n] {
        if {![string match -nocase x* $line]} {
            continue
        }
        lassign $line name drain gate source bulk model
        if {![string match *nfet_01v8_lvt $model] || $gate ne "CLK"} {
            continue
        }
        if {[lsort [list $drain $source]] ne {VSS tail}} {
            continue
        }
        set found 0
        foreach parameter [lrange $line 6 end] {
            if {[regexp -nocase {^w=(.*)$} $parameter -> value]} {
                if {![string is double -strict $value] || $value <= 0} {
                    error "$path: device $name: width is not a positive number: $value"
                }
                set width [expr {$width + $value}]
                incr count
                set found 1
            }
        }
        if {!$found} {
            error "$path: device $name: no width"
        }
    }
    list $width $count
}

# Fails unless the extracted width lies within tolerance of the expected one.
proc karlatch::extracted::width_check {expected width count {tolerance 0.01}} {
    if {$count == 0} {
        error "no tail device in the netlist"
    }
    set deviation [expr {abs($width - $expected) / $expected}]
    if {$deviation > $tolerance + 1e-9} {
        error [format "width %g against %g, off by %.2f %%" $width $expected [expr {100 * $deviation}]]
    }
    return $deviation
}

package provide karlatch::extracted 0.1
