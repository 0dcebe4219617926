# ------------------------------------------------------------------------------
# predict.tcl  every model figure of one corner in one call
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require karlatch::model
package require karlatch::offset
package require karlatch::window
package require karlatch::noise

namespace eval karlatch::predict {
    namespace export context resize corner forget

    variable inputs  {0.01 0.05}
    variable ends    {0.45 1.1}
}

proc karlatch::predict::fail {message} {
    return -code error -errorcode {KARLATCH PREDICT} "predict: $message"
}

# ==============================================================================
# Context
# ==============================================================================

# Context of one corner: the shipped cell's sizes unless a sizes file is
# given, the wiring of an extracted netlist when one is given, the mismatch
# coefficients, and the contexts of the window ends and of the noise bench.
proc karlatch::predict::context {root corner {sizes {}} {netlist {}}} {
    variable ends
    if {$sizes eq ""} {
        set sizes [file join $root design comparator sizes.tcl]
    }
    set coefficients [karlatch::offset::coefficients [file join $root build tables mismatch.txt]]
    set noise [karlatch::noise::context $root $corner $sizes $netlist]
    set context [dict create corner $corner coefficients $coefficients noise $noise ends {}]
    foreach vcm $ends {
        dict set context ends $vcm [karlatch::window::context $root $corner $vcm $sizes $netlist]
    }
    return $context
}

# The same corner with other sizes, as a dict of device to {model w l nf}.
# The curves of a length already read are kept.
proc karlatch::predict::resize {context entries} {
    set noise [dict get $context noise]
    dict set noise sizes $entries
    dict set noise devices [karlatch::offset::devices $noise]
    dict set noise lines [karlatch::offset::bias_lines $noise]
    foreach name {MINP MSWN MCN MRSTN MRP MLN1 MLP1} {
        dict set noise noise_curves $name [karlatch::noise::curves $noise $name]
    }
    dict set context noise $noise
    dict for {vcm end} [dict get $context ends] {
        foreach key {sizes devices lines} {
            dict set end $key [dict get $noise $key]
        }
        dict set context ends $vcm $end
    }
    return $context
}

# ==============================================================================
# Figures
# ==============================================================================

# Every figure of the corner: the delay terms of the cell at both inputs,
# the offset sigma at the noise bench's common mode, the window margins at
# both ends and the noise, and in timesVar the milliseconds of each. The
# offset takes the trajectory that the noise follows, because up to the
# start of regeneration the two are the same.
proc karlatch::predict::corner {context {timesVar {}}} {
    variable inputs
    if {$timesVar ne ""} {
        upvar 1 $timesVar times
    }
    set times [dict create]
    set noise [dict get $context noise]
    set result [dict create corner [dict get $context corner]]
    set start [clock microseconds]

    set delay [dict create sizes [dict get $noise sizes] tables [dict get $noise tables] \
        vdd [dict get $noise vdd] vcm [dict get $noise vcm] extra [dict get $noise extra]]
    foreach dvin $inputs {
        dict set delay dvin $dvin
        set terms [karlatch::model::predict comparator $delay]
        dict set result delay $dvin [dict create discharge [dict get $terms discharge] \
            latch [dict get $terms latch] total [dict get $terms total]]
    }
    lap times delay start

    set figures [karlatch::noise::figures $noise]
    dict set result noise [dict create rms_mv [dict get $figures rms_mv] \
        bench_mv [dict get $figures bench_mv] density_nv [dict get $figures static density_nv] \
        greatest [dict get $figures greatest]]
    lap times noise start
    # Where the noise's decision comes before the start of regeneration (at
    # ss_cold), the offset needs its own trajectory.
    set shared $noise
    if {![dict exists [karlatch::offset::trajectory $noise] y]} {
        set shared [dict remove $noise follow record]
    }
    set sigma [karlatch::offset::sigma $shared [dict get $context coefficients]]
    dict set result offset [dict create vcm [dict get $noise vcm] total [dict get $sigma total] \
        worst [karlatch::offset::worst [dict remove $sigma total]]]
    lap times offset start

    dict for {vcm end} [dict get $context ends] {
        set point [karlatch::window::point $end]
        dict set result window $vcm [dict filter $point key low high source_margin decision plateau call]
        lap times "window $vcm" start
    }
    return $result
}

# Milliseconds since a start into a dict of times, and a new start.
proc karlatch::predict::lap {timesVar name startVar} {
    upvar 1 $timesVar times $startVar start
    set now [clock microseconds]
    dict set times $name [expr {($now - $start) / 1000.0}]
    set start $now
}

# Cached trajectories and biases are dropped, so that the next prediction
# solves afresh. The curves read from the tables are kept.
proc karlatch::predict::forget {} {
    karlatch::offset::forget
    karlatch::model::forget
}

package provide karlatch::predict 0.1
