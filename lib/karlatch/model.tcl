# ------------------------------------------------------------------------------
# model.tcl  delay model of the three comparator topologies
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require karlatch::tables

namespace eval karlatch::model {
    namespace export predict topologies

    # cell name to topology
    variable topologies {
        conventional  conventional
        double_tail   double_tail
        modified      modified
        comparator    modified
    }

    # bisection steps of the bias solves
    variable steps 40

    # time step of the release interval, s, and steps of the clock edge
    variable step 2e-12
    variable ramp_steps 200

    # width columns and curves of each table, and the bias of the
    # double-tail forms, which both inputs share
    variable grids  [dict create]
    variable biases [dict create]
}

proc karlatch::model::fail {message} {
    return -code error -errorcode {KARLATCH MODEL} "model: $message"
}

proc karlatch::model::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# ==============================================================================
# Device figures
# ==============================================================================

# Cached biases are dropped, so that the next prediction solves afresh. The
# curves read from the tables are kept.
proc karlatch::model::forget {} {
    variable biases
    set biases [dict create]
}

# A quantity per um at any drain and body voltage within the tables, linear
# between the tabulated ones. Below the lowest drain voltage the current falls
# linearly to zero and every other quantity keeps its value there.
proc karlatch::model::per_um {table quantity l w vsb vds vgs} {
    set drains [karlatch::tables::axis $table 3]
    set bodies [karlatch::tables::axis $table 2]
    foreach {name value axis} [list "drain voltage" $vds $drains "body voltage" $vsb $bodies] {
        if {![number $value]} {
            fail "$quantity: $name is not a number: $value"
        }
        if {$value > [lindex $axis end] + 1e-9} {
            fail [format "%s: %s %.3f V above the table's %s V" $quantity $name $value [lindex $axis end]]
        }
    }
    if {$vsb < -1e-9} {
        fail [format "%s: body voltage %.3f V below the table's 0 V" $quantity $vsb]
    }
    if {$vds < 0} {
        fail [format "%s: drain voltage %.3f V below 0 V" $quantity $vds]
    }

    set bottom [lindex $drains 0]
    if {$vds < $bottom} {
        set value [per_um $table $quantity $l $w $vsb $bottom $vgs]
        return [expr {$quantity eq "id" ? $value * $vds / $bottom : $value}]
    }

    lassign [bracket $drains $vds] d0 d1
    lassign [bracket $bodies $vsb] b0 b1
    set corners {}
    foreach d [list $d0 $d1] {
        foreach b [list $b0 $b1] {
            lappend corners [karlatch::tables::lookup $table $quantity $l $w $b $d $vgs]
        }
    }
    lassign $corners v00 v01 v10 v11
    set x [expr {$d1 == $d0 ? 0.0 : ($vds - $d0) / ($d1 - $d0)}]
    set y [expr {$b1 == $b0 ? 0.0 : ($vsb - $b0) / ($b1 - $b0)}]
    return [expr {(1 - $x) * ((1 - $y) * $v00 + $y * $v01) + $x * ((1 - $y) * $v10 + $y * $v11)}]
}

# The two tabulated values around a value inside the axis.
proc karlatch::model::bracket {axis value} {
    set low [lindex $axis 0]
    foreach high $axis {
        if {$high >= $value - 1e-12} {
            return [list $low $high]
        }
        set low $high
    }
    return [list $low $low]
}

# Width column of a finger: the nearer of the tabulated widths on a log scale.
proc karlatch::model::width_column {table finger} {
    set best {}
    foreach width [karlatch::tables::axis $table 1] {
        set distance [expr {abs(log($finger / double($width)))}]
        if {$best eq {} || $distance < $best_distance} {
            set best $width
            set best_distance $distance
        }
    }
    return $best
}

# Width column of a device and every quantity of its length and column as
# curves along an even gate grid: {column {drains bodies start step count
# values}}, values a dict of quantity to a list over bodies of a list over
# drains of the curve. The grid is empty when the gate voltages are not
# evenly spaced, and per_um then reads the table itself.
proc karlatch::model::grid {table l w nf} {
    variable grids
    set stamp [expr {[dict exists $table stamp] ? [dict get $table stamp] : {}}]
    set file [dict get $table file]
    set finger [expr {$w / double($nf)}]
    if {[dict exists $grids $file $stamp width $finger]} {
        set column [dict get $grids $file $stamp width $finger]
    } else {
        set column [width_column $table $finger]
        dict set grids $file $stamp width $finger $column
    }
    if {[dict exists $grids $file $stamp curves $l $column]} {
        return [list $column [dict get $grids $file $stamp curves $l $column]]
    }
    if {[dict exists $grids $file $stamp width] && [dict size [dict get $grids $file $stamp width]] > 5000} {
        dict set grids $file $stamp width [dict create]
    }

    set length [karlatch::tables::nearest $table sizes l 0 $l]
    set drains [karlatch::tables::axis $table 3]
    set bodies [karlatch::tables::axis $table 2]
    set names [lrange $karlatch::tables::columns 5 end]
    set values [dict create]
    set gates {}
    foreach body $bodies {
        set across [dict create]
        foreach drain $drains {
            set rows [karlatch::tables::curve $table sizes $length $column $body $drain]
            set here [lmap row $rows {lindex $row 0}]
            if {$gates eq {}} {
                set gates $here
            } elseif {$here ne $gates} {
                set gates {}
                break
            }
            set index 1
            foreach name $names {
                dict lappend across $name [lmap row $rows {lindex $row $index}]
                incr index
            }
        }
        if {$gates eq {}} {
            break
        }
        dict for {name curves} $across {
            dict lappend values $name $curves
        }
    }

    set result {}
    set count [llength $gates]
    if {$count >= 2} {
        set start [lindex $gates 0]
        set step [expr {([lindex $gates end] - $start) / ($count - 1)}]
        set even 1
        for {set i 0} {$i < $count} {incr i} {
            if {abs([lindex $gates $i] - $start - $i * $step) > 1e-6} {
                set even 0
            }
        }
        if {$even} {
            set result [list $drains $bodies $start $step $count $values]
        }
    }
    dict set grids $file $stamp curves $l $column $result
    return [list $column $result]
}

# per_um on a grid, or empty where a voltage lies outside it, so that
# per_um reports the error itself.
proc karlatch::model::on_grid {grid quantity vgs vds vsb} {
    lassign $grid drains bodies start step count values
    if {![string is double -strict $vgs] || ![string is double -strict $vds] ||
            ![string is double -strict $vsb] || $vds < 0 || $vsb < -1e-9 ||
            $vds > [lindex $drains end] + 1e-9 || $vsb > [lindex $bodies end] + 1e-9} {
        return {}
    }
    set x [expr {($vgs - $start) / $step}]
    if {$x < -1e-9 / $step || $x > $count - 1 + 1e-9 / $step} {
        return {}
    }
    set i [expr {min($count - 2, max(0, int($x)))}]
    set u [expr {$x - $i}]
    set bottom [lindex $drains 0]
    set scale 1.0
    if {$vds < $bottom} {
        if {$quantity eq "id"} {
            set scale [expr {$vds / $bottom}]
        }
        set vds $bottom
    }

    # the two tabulated drain and body voltages around the bias
    set d1 0
    while {[lindex $drains $d1] < $vds - 1e-12} {incr d1}
    set d0 [expr {max(0, $d1 - 1)}]
    set p [expr {$d1 == $d0 ? 0.0 : ($vds - [lindex $drains $d0]) / ([lindex $drains $d1] - [lindex $drains $d0])}]
    set b1 0
    while {[lindex $bodies $b1] < $vsb - 1e-12} {incr b1}
    set b0 [expr {max(0, $b1 - 1)}]
    set q [expr {$b1 == $b0 ? 0.0 : ($vsb - [lindex $bodies $b0]) / ([lindex $bodies $b1] - [lindex $bodies $b0])}]

    set curves [dict get $values $quantity]
    set j [expr {$i + 1}]
    set a [lindex $curves $b0 $d0]
    set b [lindex $curves $b1 $d0]
    set c [lindex $curves $b0 $d1]
    set d [lindex $curves $b1 $d1]
    set v00 [expr {[lindex $a $i] + $u * ([lindex $a $j] - [lindex $a $i])}]
    set v01 [expr {[lindex $b $i] + $u * ([lindex $b $j] - [lindex $b $i])}]
    set v10 [expr {[lindex $c $i] + $u * ([lindex $c $j] - [lindex $c $i])}]
    set v11 [expr {[lindex $d $i] + $u * ([lindex $d $j] - [lindex $d $i])}]
    return [expr {$scale * ((1 - $p) * ((1 - $q) * $v00 + $q * $v01) + $p * ((1 - $q) * $v10 + $q * $v11))}]
}

# A quantity of a whole device of the sizes at its bias. Voltages are VGS,
# VDS and VSB of an NMOS and VSG, VSD and VBS of a PMOS. The tables hold the
# junctions of one finger, so the drain and source junctions are scaled to
# the diffusions that nf fingers share.
proc karlatch::model::device {context name quantity vgs vds vsb} {
    lassign [sized $context $name] table l w nf column grid
    set value {}
    if {[llength $grid] > 0 && [dict exists [lindex $grid 5] $quantity]} {
        set value [on_grid $grid $quantity $vgs $vds $vsb]
    }
    if {$value eq {}} {
        set grid {}
        set value [per_um $table $quantity $l $column $vsb $vds $vgs]
    }
    switch -- $quantity {
        vth {
            return $value
        }
        cdd {
            set junction [expr {[llength $grid] > 0 ? [on_grid $grid cjd $vgs $vds $vsb] :
                [per_um $table cjd $l $column $vsb $vds $vgs]}]
            set share [expr {int(($nf + 1) / 2) / double($nf)}]
            set value [expr {$value - $junction + $junction * $share}]
        }
        css {
            set junction [expr {[llength $grid] > 0 ? [on_grid $grid cjs $vgs $vds $vsb] :
                [per_um $table cjs $l $column $vsb $vds $vgs]}]
            set share [expr {int(($nf + 2) / 2) / double($nf)}]
            set value [expr {$value - $junction + $junction * $share}]
        }
    }
    return [expr {$value * $w}]
}

# A device of the sizes for the stepped loops: its context, name and width,
# and the grid with its limits worked out, or no grid.
proc karlatch::model::handle {context name} {
    lassign [sized $context $name] table l w nf column grid
    if {[llength $grid] == 0} {
        return [list $context $name $w 0]
    }
    lassign $grid drains bodies start step count values
    return [list $context $name $w 1 $start $step [expr {-1e-9 / $step}] \
        [expr {$count - 1 + 1e-9 / $step}] [expr {$count - 2}] [expr {[lindex $drains end] + 1e-9}] \
        [expr {[lindex $bodies end] + 1e-9}] [lindex $drains 0] [expr {[llength $drains] - 1}] \
        [expr {[llength $bodies] - 1}] $drains $bodies $values]
}

# A quantity of a handle's device as device gives it, for every quantity
# but cdd and css, whose junctions it does not share. The loops call it
# with computed voltages, so it skips the number checks of on_grid and
# leaves every voltage off the grid to device.
proc karlatch::model::signal {handle quantity vgs vds vsb} {
    lassign $handle context name w gridded start step x_low x_high i_top d_high b_high bottom d_last b_last \
        drains bodies values
    if {!$gridded} {
        return [device $context $name $quantity $vgs $vds $vsb]
    }
    set x [expr {($vgs - $start) / $step}]
    if {$vds < 0 || $vsb < -1e-9 || $x < $x_low || $x > $x_high || $vds > $d_high || $vsb > $b_high} {
        return [device $context $name $quantity $vgs $vds $vsb]
    }
    set i [expr {min($i_top, max(0, int($x)))}]
    set u [expr {$x - $i}]
    set j [expr {$i + 1}]
    set scale $w
    if {$vds < $bottom} {
        if {$quantity eq "id"} {
            set scale [expr {$w * $vds / $bottom}]
        }
        set vds $bottom
    }
    # first tabulated drain voltage at or above vds, and the one below it
    set d1 [expr {min($d_last, [lsearch -bisect -real -increasing $drains [expr {$vds - 1e-12}]] + 1)}]
    if {$d1 > 0 && [lindex $drains $d1-1] >= $vds - 1e-12} {
        incr d1 -1
    }
    set curves [dict get $values $quantity]
    if {$d1 == 0} {
        set d0 0
        set p 0.0
    } else {
        set d0 [expr {$d1 - 1}]
        set low [lindex $drains $d0]
        set p [expr {($vds - $low) / ([lindex $drains $d1] - $low)}]
    }
    set a [lindex $curves 0 $d0]
    set c [lindex $curves 0 $d1]
    set ai [lindex $a $i]
    set ci [lindex $c $i]
    set v00 [expr {$ai + $u * ([lindex $a $j] - $ai)}]
    set v10 [expr {$ci + $u * ([lindex $c $j] - $ci)}]
    if {$vsb <= 1e-12} {
        return [expr {$scale * ((1 - $p) * $v00 + $p * $v10)}]
    }
    set b1 [expr {min($b_last, [lsearch -bisect -real -increasing $bodies [expr {$vsb - 1e-12}]] + 1)}]
    if {[lindex $bodies $b1-1] >= $vsb - 1e-12} {
        incr b1 -1
    }
    set b0 [expr {$b1 - 1}]
    set low [lindex $bodies $b0]
    set q [expr {($vsb - $low) / ([lindex $bodies $b1] - $low)}]
    if {$b0 > 0} {
        set a [lindex $curves $b0 $d0]
        set c [lindex $curves $b0 $d1]
        set ai [lindex $a $i]
        set ci [lindex $c $i]
        set v00 [expr {$ai + $u * ([lindex $a $j] - $ai)}]
        set v10 [expr {$ci + $u * ([lindex $c $j] - $ci)}]
    }
    set b [lindex $curves $b1 $d0]
    set d [lindex $curves $b1 $d1]
    set bi [lindex $b $i]
    set di [lindex $d $i]
    set v01 [expr {$bi + $u * ([lindex $b $j] - $bi)}]
    set v11 [expr {$di + $u * ([lindex $d $j] - $di)}]
    return [expr {$scale * ((1 - $p) * ((1 - $q) * $v00 + $q * $v01) + $p * ((1 - $q) * $v10 + $q * $v11))}]
}

# Table, length, width, fingers, width column and grid of a device of the
# sizes.
proc karlatch::model::sized {context name} {
    set sizes [dict get $context sizes]
    if {![dict exists $sizes $name]} {
        fail "no device $name in the sizes"
    }
    set entry [dict get $sizes $name]
    set model [dict get $entry model]
    if {![dict exists $context tables $model]} {
        fail "no table of $model"
    }
    set table [dict get $context tables $model]
    foreach key {w l nf} {
        if {![dict exists $entry $key] || ![number [dict get $entry $key]] || [dict get $entry $key] <= 0} {
            fail "$name: $key is missing or not a positive number"
        }
    }
    set w  [dict get $entry w]
    set l  [dict get $entry l]
    set nf [dict get $entry nf]
    lassign [grid $table $l $w $nf] column grid
    return [list $table $l $w $nf $column $grid]
}

# Wiring capacitance of an extracted netlist on a node, or between two nodes
# named a-b, which the context may carry in extra.
proc karlatch::model::wiring {context node} {
    if {![dict exists $context extra $node]} {
        return 0.0
    }
    set value [dict get $context extra $node]
    if {![string is double -strict $value] || $value < 0} {
        fail "wiring capacitance of $node is not a capacitance: $value"
    }
    return $value
}

# Lift of a node by a reset PMOS whose gate ramps from 0 to VDD within the
# clock edge. While the device is on, its channel puts half the change of
# its charge on the node and conducts the node back toward VDD, so a slow
# edge leaves less than the fast-edge half. The overlap couples throughout.
proc karlatch::model::injection {context reset node_capacitance} {
    variable ramp_steps
    set vdd [dict get $context vdd]
    set edge [expr {[dict exists $context edge] ? [dict get $context edge] : 20e-12}]
    set dt [expr {$edge / $ramp_steps}]
    set slope [expr {$vdd / $edge}]
    set overlap [device $context $reset cgd 0 0.05 0]
    set off [device $context $reset cgg 0 0.05 0]
    set lift 0.0
    set handle [handle $context $reset]
    for {set i 0} {$i < $ramp_steps} {incr i} {
        set vsg [expr {$vdd - ($i + 0.5) * $dt * $slope}]
        set channel [expr {max(0.0, [signal $handle cgg $vsg 0.05 0] - $off)}]
        set conductance [signal $handle gds $vsg 0.05 0]
        set charge [expr {($channel / 2 + $overlap) * $slope * $dt - $conductance * $lift * $dt}]
        set lift [expr {$lift + $charge / $node_capacitance}]
    }
    return $lift
}

# Charge an input device draws from its drain as its source falls from
# before to after, with its gate at gate and its drain at drain. Positive
# when the drain node is left with more positive charge.
proc karlatch::model::drawn {context name gate drain before after} {
    set start [device $context $name qd [expr {$gate - $before}] [expr {$drain - $before}] $before]
    set end   [device $context $name qd [expr {$gate - $after}] [expr {$drain - $after}] $after]
    return [expr {$start - $end}]
}

# Charge that a gate takes as its gate-source voltage rises from low to high
# with the drain at the source, from the cgg column.
proc karlatch::model::gate_charge {context name low high vsb} {
    set steps 50
    set step [expr {($high - $low) / $steps}]
    set charge 0.0
    set handle [handle $context $name]
    for {set i 0} {$i < $steps} {incr i} {
        set vgs [expr {$low + ($i + 0.5) * $step}]
        set charge [expr {$charge + [signal $handle cgg $vgs 0.05 $vsb] * $step}]
    }
    return $charge
}

# Highest source-body voltage of the table of a device, read once a table.
proc karlatch::model::reach {context name} {
    variable grids
    set table [table_of $context $name]
    set stamp [expr {[dict exists $table stamp] ? [dict get $table stamp] : {}}]
    set file [dict get $table file]
    if {![dict exists $grids $file $stamp reach]} {
        dict set grids $file $stamp reach [lindex [karlatch::tables::axis $table 2] end]
    }
    return [dict get $grids $file $stamp reach]
}

proc karlatch::model::table_of {context name} {
    set model [dict get $context sizes $name model]
    return [dict get $context tables $model]
}

# The gate voltage at which a device carries a current, at its drain and
# body voltage.
proc karlatch::model::gate_for_current {context name current vds vsb} {
    variable steps
    set low 0.0
    set high 1.2
    set handle [handle $context $name]
    if {[signal $handle id $high $vds $vsb] < $current} {
        fail [format "%s cannot carry %.1f uA at a drain voltage of %.3f V" \
            $name [expr {$current * 1e6}] $vds]
    }
    for {set i 0} {$i < $steps} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[signal $handle id $middle $vds $vsb] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Root of a rising function of one voltage between low and high, in count
# bisection steps (the model's own count unless given).
proc karlatch::model::solve {function low high {count {}}} {
    variable steps
    if {$count eq {}} {
        set count $steps
    }
    for {set i 0} {$i < $count} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$function $middle] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Root of a rising function between low and high by regula falsi with the
# Illinois step, to 1e-12 V. Where the function does not change sign the end
# nearer to the root is returned, as the bisection returns it.
proc karlatch::model::root {function low high} {
    set f_low [{*}$function $low]
    if {$f_low >= 0} {
        return $low
    }
    set f_high [{*}$function $high]
    if {$f_high < 0} {
        return $high
    }
    set side 0
    set x $low
    for {set i 0} {$i < 100 && $high - $low > 1e-12} {incr i} {
        set last $x
        set x [expr {($low * $f_high - $high * $f_low) / ($f_high - $f_low)}]
        if {$x <= $low || $x >= $high} {
            set x [expr {($low + $high) / 2}]
        }
        set f [{*}$function $x]
        if {$f < 0} {
            set low $x
            set f_low $f
            if {$side < 0} {
                set f_high [expr {$f_high / 2}]
            }
            set side -1
        } else {
            set high $x
            set f_high $f
            if {$side > 0} {
                set f_low [expr {$f_low / 2}]
            }
            set side 1
        }
        if {abs($x - $last) < 1e-13 || $f == 0} {
            break
        }
    }
    return $x
}

# ==============================================================================
# Bias at the start of evaluation
# ==============================================================================

# Tail node voltage at which the tail switch carries a current.
proc karlatch::model::tail_node {context tail current} {
    set vdd [dict get $context vdd]
    return [root [list apply {{handle current vdd v} {
        expr {[karlatch::model::signal $handle id $vdd $v 0] - $current}
    }} [handle $context $tail] $current $vdd] 0.0 [expr {$vdd / 2}]]
}

# First stage with fn and fp at VDD: each input device carries i1 with its
# source at vs, over the switch (when there is one) and the tail. Returns a
# dict of the branch current i1 and the node voltages vs and vt.
proc karlatch::model::first_stage {context input switch tail} {
    set vdd [dict get $context vdd]
    set vcm [dict get $context vcm]

    # source voltage at which the stack below carries what the input device does
    set balance [list apply {{context input switch tail vdd vcm vs} {
        set i1 [karlatch::model::signal $input id [expr {$vcm - $vs}] [expr {$vdd - $vs}] $vs]
        set vt [karlatch::model::tail_node $context $tail [expr {2 * $i1}]]
        if {[llength $switch] == 0} {
            return [expr {$vs - $vt}]
        }
        set below [karlatch::model::signal $switch id [expr {$vdd - $vt}] [expr {max($vs - $vt, 0)}] $vt]
        return [expr {$below - $i1}]
    }} $context [handle $context $input] {} $tail $vdd $vcm]
    if {$switch ne {}} {
        lset balance 4 [handle $context $switch]
    }
    # the tables reach a source-body voltage of 0.2 V
    set top [reach $context $input]
    set vs [root $balance 0.0 $top]
    if {$vs > $top - 1e-3} {
        fail [format "the source of %s sits above the tables' %s V" $input $top]
    }
    set i1 [device $context $input id [expr {$vcm - $vs}] [expr {$vdd - $vs}] $vs]
    set vt [tail_node $context $tail [expr {2 * $i1}]]
    return [dict create i1 $i1 vs $vs vt [expr {min($vt, $vs)}]]
}

# Source voltage of the input devices in reset, where the input device
# carries what the tail leaks.
proc karlatch::model::reset_source {context {tail MTAIL1}} {
    set vdd [dict get $context vdd]
    set vcm [dict get $context vcm]
    set reach [reach $context MINP]
    set balance [list apply {{tail input vdd vcm v} {
        expr {[karlatch::model::signal $tail id 0 $v 0] -
            [karlatch::model::signal $input id [expr {$vcm - $v}] [expr {$vdd - $v}] $v]}
    }} [handle $context $tail] [handle $context MINP] $vdd $vcm]
    set top [expr {min($vcm, $reach)}]
    set level [root $balance 0.0 $top]
    if {$level > $top - 1e-3} {
        fail [format "the input sources sit above %.3f V in reset" $top]
    }
    return $level
}

# Latch supply with both outputs at level: each latch PMOS carries ib from
# the top node, which the second tail feeds. Returns ib and the top voltage.
proc karlatch::model::second_stage {context tail latch level} {
    set vdd [dict get $context vdd]
    set balance [list apply {{tail latch level vdd top} {
        set through [karlatch::model::signal $tail id $vdd [expr {$vdd - $top}] 0]
        set down [karlatch::model::signal $latch id [expr {$top - $level}] [expr {$top - $level}] [expr {$vdd - $top}]]
        expr {2 * $down - $through}
    }} [handle $context $tail] [handle $context $latch] $level $vdd]
    set reach [reach $context $latch]
    set low [expr {max($level, $vdd - $reach)}]
    set top [root $balance $low $vdd]
    if {$top < $low + 1e-3} {
        fail [format "the top node of %s sits below the tables' reach of %.3f V" $latch $low]
    }
    set ib [device $context $latch id [expr {$top - $level}] [expr {$top - $level}] [expr {$vdd - $top}]]
    return [dict create ib $ib top $top]
}

# ==============================================================================
# Topologies
# ==============================================================================

# Figures common to the double-tail forms: first stage, latch supply, node
# capacitances and the thresholds of eq. 8 and eq. 11. They do not depend on
# the input, so each is solved once for both inputs.
proc karlatch::model::double_tail_bias {context modified} {
    variable biases
    set key [list $modified [dict get $context sizes] [dict get $context vdd] [dict get $context vcm] \
        [dict get $context extra] [expr {[dict exists $context edge] ? [dict get $context edge] : {}}] \
        [lmap model {nfet_01v8_lvt pfet_01v8_lvt} {
            if {![dict exists $context tables $model]} continue
            set table [dict get $context tables $model]
            list [dict get $table file] [expr {[dict exists $table stamp] ? [dict get $table stamp] : {}}]
        }]]
    if {[dict exists $biases $key]} {
        return [dict get $biases $key]
    }
    if {[dict size $biases] > 200} {
        set biases [dict create]
    }
    set bias [solve_double_tail $context $modified]
    dict set biases $key $bias
    return $bias
}

proc karlatch::model::solve_double_tail {context modified} {
    set vdd [dict get $context vdd]
    set switch [expr {$modified ? "MSWN" : ""}]
    set first [first_stage $context MINP $switch MTAIL1]
    dict with first {}

    # latch NMOS threshold, where regeneration starts
    set vthn [device $context MLN1 vth 0.6 0.6 0]
    set half [expr {$vthn / 2}]
    set second [second_stage $context MTAIL2 MLP1 $half]
    dict with second {}

    # fn halfway down its first-stage swing, lp halfway to the threshold
    set vfn [expr {$vdd - 0.3}]
    set lf [expr {
        [device $context MINP cdd [expr {[dict get $context vcm] - $vs}] [expr {$vfn - $vs}] $vs] +
        [device $context MRSTN cdd 0 [expr {$vdd - $vfn}] 0] +
        [device $context MRP cgg $vfn $half 0]}]
    if {$modified} {
        set lf [expr {$lf +
            [device $context MCN cdd [expr {$vdd - $vfn}] [expr {$vdd - $vfn}] 0] +
            [device $context MCP cgg [expr {$vdd - $vfn}] [expr {$vdd - $vfn}] 0] +
            [device $context MSWP cgg [expr {$vfn - $vt}] [expr {$vs - $vt}] $vt]}]
    }
    set out [expr {
        [device $context MLP1 cdd [expr {$top - $half}] [expr {$top - $half}] [expr {$vdd - $top}]] +
        [device $context MLN1 cdd $half $half 0] +
        [device $context MRP cdd $vfn $half 0] +
        [device $context MLP2 cgg [expr {$top - $half}] [expr {$top - $half}] [expr {$vdd - $top}]] +
        [device $context MLN2 cgg $half $half 0] +
        [device $context MOPN cgg $half $vdd 0] +
        [device $context MOPP cgg [expr {$vdd - $half}] 0.05 0]}]
    set out [expr {$out + [wiring $context lp]}]
    set lf  [expr {$lf + [wiring $context fn]}]

    # Start of evaluation. In reset the input devices pull their sources up
    # until they carry no more than the tail leaks, so the tail must pull
    # them down before fn moves. The reset PMOS lifts fn above VDD as the
    # clock edge turns it off.
    set source_reset [reset_source $context]
    if {$modified} {
        set source_nodes [expr {2 * (
            [device $context MINP css 0 [expr {$vdd - $source_reset}] $source_reset] +
            [device $context MSWN cdd 0 0 0] + [device $context MSWN css 0 0 0]) +
            [device $context MTAIL1 cdd 0 $source_reset 0]}]
    } else {
        set source_nodes [expr {2 * [device $context MINP css 0 [expr {$vdd - $source_reset}] $source_reset] +
            [device $context MTAIL1 cdd 0 $source_reset 0]}]
    }
    if {[dict exists $context sizes MEQ]} {
        set source_nodes [expr {$source_nodes + [device $context MEQ cdd 0 0 0] + [device $context MEQ css 0 0 0]}]
    }
    set source_nodes [expr {$source_nodes + 2 * [wiring $context sn] + [wiring $context tail]}]
    set pull [device $context MTAIL1 id $vdd [expr {$source_reset / 2}] 0]
    set settle [expr {$source_nodes * ($source_reset - $vs) / $pull}]

    # As the sources fall, the input device draws its channel charge partly
    # from fn, which lifts fn further, and in the modified form the gate of
    # MSWP takes charge from fn as its source and drain fall.
    set drawn [drawn $context MINP [dict get $context vcm] $vdd $source_reset $vs]
    set taken 0.0
    if {$modified} {
        set taken [gate_charge $context MSWP [expr {$vdd - $source_reset}] [expr {$vdd - $vt}] $vt]
    }
    set lift [expr {[injection $context MRSTN $lf] + ($drawn - $taken) / $lf}]

    # top node of the latch
    set vthp_latch [device $context MLP1 vth $vdd 0.6 0]
    set c_top [expr {[device $context MTAIL2 cdd $vdd 0.2 0] +
        [device $context MLP1 css [expr {$top - $half}] [expr {$top - $half}] [expr {$vdd - $top}]] +
        [device $context MLP2 css [expr {$top - $half}] [expr {$top - $half}] [expr {$vdd - $top}]]}]
    set c_top [expr {$c_top + [wiring $context top]}]

    # lp to ln coupling counts twice in the difference mode
    set cross [expr {
        [device $context MLP1 cgd [expr {$top - $half}] [expr {$top - $half}] [expr {$vdd - $top}]] +
        [device $context MLP2 cgd [expr {$top - $half}] [expr {$top - $half}] [expr {$vdd - $top}]] +
        [device $context MLN1 cgd $half $half 0] + [device $context MLN2 cgd $half $half 0] +
        [wiring $context lp-ln]}]
    set first_cross [wiring $context fn-fp]

    set gmin [device $context MINP gm [expr {[dict get $context vcm] - $vs}] [expr {$vdd - $vs}] $vs]
    return [dict create i1 $i1 vs $vs vt $vt vthn $vthn ib $ib top $top \
        c_out $out c_lf $lf c_cross $cross c_first_cross $first_cross gm_in $gmin \
        source_reset $source_reset c_source $source_nodes settle $settle lift $lift \
        drawn $drawn taken $taken \
        vthp_latch $vthp_latch c_top $c_top]
}

# Latch transconductance at the start of regeneration: the latch PMOS at its
# share of the second tail current and the latch NMOS at its threshold.
proc karlatch::model::latch_gm {context bias} {
    dict with bias {}
    set vdd [dict get $context vdd]
    set vsd [expr {$top - $vthn}]
    set vsg [gate_for_current $context MLP1 $ib $vsd [expr {$vdd - $top}]]
    set gmp [device $context MLP1 gm $vsg $vsd [expr {$vdd - $top}]]
    set gmn [device $context MLN1 gm $vthn $vthn 0]
    return [expr {$gmp + $gmn}]
}

proc karlatch::model::predict {cell context} {
    variable topologies
    if {![dict exists $topologies $cell]} {
        fail "no topology for cell $cell"
    }
    set topology [dict get $topologies $cell]
    foreach key {vdd vcm dvin} {
        if {![dict exists $context $key]} {
            fail "no $key given"
        }
        if {![number [dict get $context $key]]} {
            fail "$key is not a number: [dict get $context $key]"
        }
    }
    if {[dict get $context dvin] <= 0} {
        fail "dvin must be positive, got [dict get $context dvin]"
    }
    if {![dict exists $context extra]} {
        dict set context extra {}
    }
    return [predict_$topology $context]
}

# Release interval: the charge balance of eq. 8 on both latch outputs, with
# the current of the release device subtracted. fn and fp fall as eq. 5 has
# them, and in the modified form their difference grows as eq. 10 once the
# control PMOS turns on. Returns the time at which the first output reaches
# the latch threshold and the output difference then (eq. 6, 9 and 12).
proc karlatch::model::release {context bias first} {
    variable step
    dict with bias {}
    set vdd [dict get $context vdd]
    set lp 0.0
    set ln 0.0
    set time 0.0

    # In reset the latch PMOS pull the top node down to their threshold.
    # While it is below VDD less the tables' reach, the latch PMOS are taken
    # at that body voltage, which slightly overstates their current.
    set node $vthp_latch
    set spread 0.0
    set c_ground [expr {$c_out - $c_cross}]
    set c_diff [expr {$c_out + $c_cross}]
    set reach [reach $context MLP1]
    foreach name {MLP1 MLP2 MTAIL2 MRP MRN MLN1 MLN2} {
        set handles($name) [handle $context $name]
    }
    set control [dict get $first control]
    if {$control ne ""} {
        set handles(control) [handle $context $control]
    }
    while {max($lp, $ln) < $vthn} {
        if {$time > 20e-9} {
            fail "the latch outputs never reach the threshold of [format %.3f $vthn] V"
        }
        set fall [expr {$time < $settle ? -$lift : $i1 * ($time - $settle) / $c_lf - $lift}]
        # the control PMOS sees the common fall of fn and fp
        if {$time >= $settle} {
            set gain 0.0
            if {$control ne "" && $fall > 0} {
                set vsg [expr {min($fall, $vdd)}]
                set gain [signal $handles(control) gm $vsg $vsg 0]
            }
            set spread [expr {$spread + ([dict get $first difference] + $gain * $spread) * $step / [dict get $first capacitance]}]
        }
        # fn above VDD drives the release device as VDD, the top of the tables
        set fn [expr {max(0.0, min($vdd, $vdd - $fall - $spread / 2))}]
        set fp [expr {max(0.0, min($vdd, $vdd - $fall + $spread / 2))}]
        set body [expr {min($vdd - $node, $reach)}]
        set up_lp [signal $handles(MLP1) id [expr {max(0.0, $node - $ln)}] [expr {max(0.0, $node - $lp)}] $body]
        set up_ln [signal $handles(MLP2) id [expr {max(0.0, $node - $lp)}] [expr {max(0.0, $node - $ln)}] $body]
        set feed [signal $handles(MTAIL2) id $vdd [expr {$vdd - $node}] 0]
        set into_lp [expr {$up_lp - [signal $handles(MRP) id $fn $lp 0] - [signal $handles(MLN1) id $ln $lp 0]}]
        set into_ln [expr {$up_ln - [signal $handles(MRN) id $fp $ln 0] - [signal $handles(MLN2) id $lp $ln 0]}]
        set sum [expr {$lp + $ln + ($into_lp + $into_ln) * $step / $c_ground}]
        set difference [expr {$lp - $ln + ($into_lp - $into_ln) * $step / $c_diff}]
        set lp [expr {max(0.0, ($sum + $difference) / 2)}]
        set ln [expr {max(0.0, ($sum - $difference) / 2)}]
        set node [expr {min($vdd, $node + ($feed - $up_lp - $up_ln) * $step / $c_top)}]
        set time [expr {$time + $step}]
    }
    return [dict create discharge $time initial [expr {abs($lp - $ln)}] vfn $fn vfp $fp spread $spread]
}

# Branch current difference of eq. 5, I_N1 - I_N2, taken from the tables at
# both gate voltages rather than as gm times the input, because 50 mV is not
# small against the overdrive of the input devices.
proc karlatch::model::input_difference {context bias} {
    set vdd  [dict get $context vdd]
    set vcm  [dict get $context vcm]
    set dvin [dict get $context dvin]
    set vs   [dict get $bias vs]
    set high [device $context MINP id [expr {$vcm + $dvin / 2 - $vs}] [expr {$vdd - $vs}] $vs]
    set low  [device $context MINP id [expr {$vcm - $dvin / 2 - $vs}] [expr {$vdd - $vs}] $vs]
    return [expr {$high - $low}]
}

# Latch time of eq. 7 and eq. 14 from the output difference at the start.
# An output difference already past VDD/2 gives one time step.
proc karlatch::model::regenerate {context bias initial} {
    variable step
    set vdd [dict get $context vdd]
    set gm_eff [latch_gm $context $bias]
    set c_diff [expr {[dict get $bias c_out] + [dict get $bias c_cross]}]
    set latch [expr {max($step, $initial >= $vdd / 2 ? 0.0 : $c_diff / $gm_eff * log($vdd / 2 / $initial))}]
    return [dict create latch $latch gm_eff $gm_eff c_diff $c_diff]
}

# Conventional double-tail: eq. 1, 5, 6 and 7.
proc karlatch::model::predict_double_tail {context} {
    set bias [double_tail_bias $context 0]
    set first [dict create difference [input_difference $context $bias] control {} \
        capacitance [expr {[dict get $bias c_lf] + [dict get $bias c_first_cross]}]]
    set result [release $context $bias $first]
    set second [regenerate $context $bias [dict get $result initial]]
    return [finish $bias [dict merge $result $second [dict create vstart [dict get $bias vthn]]]]
}

# Modified double-tail: eq. 8 to 15.
proc karlatch::model::predict_modified {context} {
    set bias [double_tail_bias $context 1]
    dict with bias {}
    set vdd  [dict get $context vdd]
    set dvin [dict get $context dvin]

    # Eq. 11 gives the time at which the faster node turns its control PMOS
    # on, printed for reference. The integration keeps the input current
    # difference after that time, which eq. 10 drops, and takes the gm of
    # the control PMOS at the first-stage level of each step.
    set vthp [device $context MCP vth 0.6 0.3 0]
    set control [expr {$c_lf * $vthp / $i1}]
    set difference [input_difference $context $bias]
    set spread_at_control [expr {$vthp * $difference / $i1}]
    set first [dict create difference $difference control MCP \
        capacitance [expr {$c_lf + $c_first_cross}]]

    set result [release $context $bias $first]
    set second [regenerate $context $bias [dict get $result initial]]
    return [finish $bias [dict merge $result $second [dict create vthp $vthp \
        control $control spread_at_control $spread_at_control vstart $vthn]]]
}

# Capacitance of one conventional latch output at a level, and the part of
# it that couples to the other output through the gates on this one. The
# devices are read with both outputs at the level, except the latch PMOS
# gated by this output, whose drain (the other output) is read near VDD,
# where it sits until the latch has decided. That gate and the gate of the
# output inverter take on their channel as the output falls, so both
# figures grow during regeneration.
proc karlatch::model::conventional_output {context level half reach} {
    set vdd  [dict get $context vdd]
    set body [expr {min($half, $reach)}]
    set nmos [expr {min($vdd, max(0.0, $level - $half))}]
    set pmos [expr {min($vdd, max(0.0, $vdd - $level))}]
    set total [expr {
        [device $context MLN1 cdd $nmos $nmos $body] +
        [device $context MLP1 cdd $pmos $pmos 0] +
        [device $context MRSTP cdd 0 $pmos 0] +
        [device $context MLN2 cgg $nmos $nmos $body] +
        [device $context MLP2 cgg $pmos 0.05 0] +
        [device $context MBPN cgg [expr {min($vdd, $level)}] 0.05 0] +
        [device $context MBPP cgg $pmos $vdd 0]}]
    set coupling [expr {[device $context MLP2 cgd $pmos 0.05 0] + [device $context MLN2 cgd $nmos $nmos $body]}]
    return [list $total $coupling]
}

# Value at v of a list sampled every spacing volts from 0 V, linear between
# the samples and held beyond the ends.
proc karlatch::model::sampled {values spacing v} {
    set top [expr {[llength $values] - 1}]
    if {$top < 1} {
        fail "fewer than two samples"
    }
    set x [expr {min(max($v / $spacing, 0.0), double($top))}]
    set i [expr {min(int($x), $top - 1)}]
    set fraction [expr {$x - $i}]
    return [expr {(1 - $fraction) * [lindex $values $i] + $fraction * [lindex $values $i+1]}]
}

# Current of a latch PMOS from VDD into its drain. A drain above VDD acts
# as the source, so the current reverses. The tables hold no forward body
# bias, so the reversed device is read at zero body voltage, which
# understates its current.
proc karlatch::model::pull_up {context name gate drain} {
    set vdd [dict get $context vdd]
    if {$drain <= $vdd} {
        return [device $context $name id [expr {max(0.0, $vdd - $gate)}] [expr {$vdd - $drain}] 0]
    }
    return [expr {-[device $context $name id [expr {max(0.0, $drain - $gate)}] [expr {$drain - $vdd}] 0]}]
}

# Conventional dynamic comparator: eq. 1 to 4 with the latch PMOS threshold.
# The outputs fall from their reset level through the latch NMOS and the
# input devices until the first reaches VDD less the latch PMOS threshold.
# dp and dn start where the latch NMOS left them in reset and must fall
# first. The same stepping carries on through regeneration until the
# outputs are VDD/2 apart, in place of eq. 7.
proc karlatch::model::predict_conventional {context} {
    variable step
    set vdd  [dict get $context vdd]
    set vcm  [dict get $context vcm]
    set dvin [dict get $context dvin]

    set first [first_stage $context MINP {} MTAIL]
    set vs [dict get $first vs]
    set i1 [dict get $first i1]
    set vthn [device $context MLN1 vth 0.6 0.6 0]
    set vthp [device $context MLP1 vth 0.6 0.6 0]
    set reach [reach $context MLN1]

    # In reset dp and dn creep up until the latch NMOS carry no more than
    # the tail leaks, at the body voltage the tables reach.
    set source_reset [reset_source $context MTAIL]
    set leak [device $context MTAIL id 0 $source_reset 0]
    set balance [list apply {{context vdd reach leak v} {
        expr {$leak - [karlatch::model::device $context MLN1 id [expr {$vdd - $v}] [expr {$vdd - $v}] [expr {min($v, $reach)}]]}
    }} $context $vdd $reach $leak]
    set drain_reset [solve $balance $source_reset $vdd]
    set mid [expr {$vdd - $vthp / 2}]
    set half [expr {($drain_reset + $vs) / 2}]

    # output capacitance and coupling over the swing
    set spacing 0.1
    set totals {}
    set couplings {}
    for {set i 0} {$i * $spacing < $vdd + 1e-9} {incr i} {
        lassign [conventional_output $context [expr {$i * $spacing}] $half $reach] total coupling
        lappend totals [expr {$total + [wiring $context lp]}]
        lappend couplings $coupling
    }

    # node capacitances at the start of evaluation
    lassign [conventional_output $context $mid $half $reach] c_l c_cross
    set c_l [expr {$c_l + [wiring $context lp]}]
    set c_cross [expr {2 * $c_cross + [wiring $context lp-ln]}]
    set c_d [expr {
        [device $context MINP cdd [expr {$vcm - $vs}] [expr {$half - $vs}] $vs] +
        [device $context MLN1 css [expr {$mid - $half}] [expr {$mid - $half}] [expr {min($half, $reach)}]]}]
    set c_d [expr {$c_d + [wiring $context dp]}]

    # start: the tail pulls the sources down, the reset PMOS lift the outputs
    set c_source [expr {2 * [device $context MINP css 0 [expr {$drain_reset - $source_reset}] $source_reset] +
        [device $context MTAIL cdd 0 $source_reset 0]}]
    set pull [device $context MTAIL id $vdd [expr {$source_reset / 2}] 0]
    set settle [expr {$c_source * ($source_reset - $vs) / $pull}]
    set lift [injection $context MRSTP $c_l]

    # The input device draws its channel charge partly from dp as its source
    # falls, which lifts dp. The latch NMOS is not taken to conduct back from
    # dp to the output while dp sits above it.
    set drawn [drawn $context MINP $vcm $drain_reset $source_reset $vs]

    # charge balance of the four nodes
    set lp [expr {$vdd + $lift}]
    set ln $lp
    set dp [expr {$drain_reset + $lift + $drawn / $c_d}]
    set dn $dp
    set time 0.0
    set level [expr {$vdd - $vthp}]
    set apart [expr {$vdd / 2}]
    set start {}
    while 1 {
        if {$time > 20e-9} {
            if {$start eq {}} {
                fail "the latch outputs never fall to [format %.3f $level] V"
            }
            fail "the latch outputs never part by [format %.3f $apart] V"
        }
        if {$time < $settle} {
            set down_p 0.0
            set down_n 0.0
        } else {
            # lifted above VDD, the input devices are read at the top of the
            # tables, deep in saturation
            set down_p [device $context MINP id [expr {$vcm + $dvin / 2 - $vs}] [expr {min($vdd, max(0.0, $dp - $vs))}] $vs]
            set down_n [device $context MINN id [expr {$vcm - $dvin / 2 - $vs}] [expr {min($vdd, max(0.0, $dn - $vs))}] $vs]
        }
        set through_p [device $context MLN1 id [expr {min($vdd, max(0.0, $ln - $dp))}] [expr {min($vdd, max(0.0, $lp - $dp))}] [expr {min($dp, $reach)}]]
        set through_n [device $context MLN2 id [expr {min($vdd, max(0.0, $lp - $dn))}] [expr {min($vdd, max(0.0, $ln - $dn))}] [expr {min($dn, $reach)}]]
        set into_lp [expr {[pull_up $context MLP1 $ln $lp] - $through_p}]
        set into_ln [expr {[pull_up $context MLP2 $lp $ln] - $through_n}]

        # lp and ln each at their own capacitance, coupled by the gates on both
        set coupling [expr {[sampled $couplings $spacing $lp] + [sampled $couplings $spacing $ln] + [wiring $context lp-ln]}]
        set c_p [sampled $totals $spacing $lp]
        set c_n [sampled $totals $spacing $ln]
        set determinant [expr {$c_p * $c_n - $coupling * $coupling}]
        if {$determinant <= 0} {
            fail "the coupling of lp and ln exceeds their own capacitance"
        }
        set low_before [expr {min($lp, $ln)}]
        set apart_before [expr {abs($lp - $ln)}]
        set lp_next [expr {$lp + ($c_n * $into_lp + $coupling * $into_ln) * $step / $determinant}]
        set ln [expr {$ln + ($c_p * $into_ln + $coupling * $into_lp) * $step / $determinant}]
        set lp $lp_next
        set dp [expr {max(0.0, $dp + ($through_p - $down_p) * $step / $c_d)}]
        set dn [expr {max(0.0, $dn + ($through_n - $down_n) * $step / $c_d)}]
        set time [expr {$time + $step}]

        # start and end of regeneration, each placed within its step
        if {$start eq {} && min($lp, $ln) <= $level} {
            set part [expr {($low_before - $level) / ($low_before - min($lp, $ln))}]
            set start [expr {$time - $step + $part * $step}]
            set initial [expr {$apart_before + $part * (abs($lp - $ln) - $apart_before)}]
            set vdp $dp
            if {$initial >= $apart} {
                set latch $step
                break
            }
        }
        if {$start ne {} && abs($lp - $ln) >= $apart} {
            set part [expr {($apart - $apart_before) / (abs($lp - $ln) - $apart_before)}]
            set latch [expr {$time - $step + $part * $step - $start}]
            break
        }
    }

    return [finish [dict create i1 $i1 vs $vs vthn $vthn vthp $vthp c_l $c_l c_d $c_d \
        c_cross $c_cross source_reset $source_reset settle $settle lift $lift \
        drain_reset $drain_reset drawn $drawn] [dict create discharge $start initial $initial \
        latch $latch vstart $vthp vdp $vdp vlp $lp vln $ln]]
}

# Times in ns, the total, and every figure of the bias.
proc karlatch::model::finish {bias terms} {
    set result [dict merge $bias $terms]
    foreach term {discharge latch control} {
        if {![dict exists $result $term]} {
            continue
        }
        dict set result $term [expr {[dict get $result $term] * 1e9}]
    }
    dict set result total [expr {[dict get $result discharge] + [dict get $result latch]}]
    return $result
}

package provide karlatch::model 0.1
