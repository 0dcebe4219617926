# ------------------------------------------------------------------------------
# rows.tcl  orientation, placement and pins of device rows
# ------------------------------------------------------------------------------

namespace eval ::layout {

# ==============================================================================
# Orientation
# ==============================================================================

# Columns, pad and footprint of a device entry, mirrored for a right partner.
# Lengths are relative to the device centre. An entry may end with the
# distance of a side pad from the outermost column.
proc orient {entry shape mirror} {
    variable rule
    lassign $entry device pad gate drain_side source_side drain_parity reach
    if {$reach eq ""} {
        set reach $rule(gate_offset)
    }
    set columns [dict get $shape columns]
    set sign   [expr {$mirror ? -1 : 1}]
    set drain  {}
    set source {}
    set metal  {}
    set index  0
    foreach column $columns rect [dict get $shape metal] {
        set x [expr {$sign * $column}]
        set terminal [expr {($index % 2 == 0) == ($drain_parity eq "even") ? "drain" : "source"}]
        lappend $terminal $x
        lassign $rect x1 y1 x2 y2
        if {$x1 < $x2} {
            lappend metal [list $terminal [expr {min($sign * $x1, $sign * $x2)}] $y1 \
                [expr {max($sign * $x1, $sign * $x2)}] $y2]
        }
        incr index
    }
    if {$mirror && $pad ne "centre"} {
        set pad [expr {$pad eq "left" ? "right" : "left"}]
    }
    set kit_x1 [expr {min($sign * [dict get $shape kit_x1], $sign * [dict get $shape kit_x2])}]
    set kit_x2 [expr {max($sign * [dict get $shape kit_x1], $sign * [dict get $shape kit_x2])}]
    set low  [expr {min([tcl::mathfunc::min {*}$columns], -[tcl::mathfunc::max {*}$columns])}]
    set high [expr {-$low}]
    if {$pad eq "centre"} {
        set pad_x 0
        set left  [expr {min($kit_x1, $low - $rule(stripe_half))}]
        set right [expr {max($kit_x2, $high + $rule(stripe_half))}]
    } elseif {$pad eq "left"} {
        set pad_x [expr {$low - $reach}]
        set left  [expr {$pad_x - $rule(via_pad)}]
        set right [expr {max($kit_x2, $high + $rule(stripe_half))}]
    } else {
        set pad_x [expr {$high + $reach}]
        set left  [expr {min($kit_x1, $low - $rule(stripe_half))}]
        set right [expr {$pad_x + $rule(via_pad)}]
    }

    # Gate bars from the pad across their contacts
    set bars {}
    foreach bar [dict get $shape bars] {
        lassign $bar x1 y1 x2 y2
        set x1 [expr {$sign * $x1}]
        set x2 [expr {$sign * $x2}]
        lappend bars [list \
            [expr {min($x1, $x2, $pad_x - $rule(stripe_half))}] $y1 \
            [expr {max($x1, $x2, $pad_x + $rule(stripe_half))}] $y2]
    }

    # A via moves out past the gate row on its side, and past the gate pad
    # where it lies beside it
    foreach terminal {drain source} side [list $drain_side $source_side] {
        set pin_y [expr {[dict get $shape half] + $rule(pin_offset)}]
        if {[dict get $shape row_$side] > 0} {
            set pin_y [expr {max($pin_y, [clearance $shape $side] + $rule(via_size) / 2)}]
        }
        set gap [tcl::mathfunc::min {*}[lmap x [set $terminal] {expr {abs($x - $pad_x)}}]]
        if {($side eq "up") == ($gate eq "top") \
                && $gap < $rule(pad_size) / 2 + $rule(metal_space) + $rule(via_pad)} {
            set pin_y [expr {max($pin_y, abs([dict get $shape gate_y]) \
                + ($rule(pad_size) + $rule(via_size)) / 2 + $rule(metal_space))}]
        }
        set ${terminal}_pin $pin_y
    }
    dict create \
        device       $device \
        mirror       $mirror \
        drain_pin    $drain_pin \
        source_pin   $source_pin \
        pad_x        $pad_x \
        bars         $bars \
        metal        $metal \
        left         $left \
        right        $right \
        gate_side    $gate \
        drain_side   $drain_side \
        source_side  $source_side \
        drain        $drain \
        source       $source
}

# Place of a device's pad or first drain column relative to its centre
proc offset {form key} {
    expr {$key eq "pad" ? [dict get $form pad_x] : [lindex [dict get $form drain] 0]}
}

# ==============================================================================
# Rows
# ==============================================================================

# Each left device of a row has a right partner, its mirror image about x = 0
proc partner_of {partners device} {
    foreach {left right} $partners {
        if {$device eq $left} {
            return $right
        }
    }
    error "device $device has no right partner"
}

# Row entries with the right partners of the side devices
proc entries {row partners} {
    set list {}
    foreach entry [concat [dict get $row centre] [dict get $row sides]] {
        lappend list $entry
        if {$entry in [dict get $row sides]} {
            lappend list [lreplace $entry 0 0 [partner_of $partners [lindex $entry 0]]]
        }
    }
    return $list
}

# Device forms and centres of one row. Centre devices sit at the given x;
# the sides grow outwards, with extra room before the devices in push, or
# align a pad or drain with one of an upper row. Returns the forms and the
# overlap of aligned neighbours.
proc place_row {spec partners geometry centres push anchors upper} {
    variable rule
    set placed [dict create]
    set half 0
    foreach entry [dict get $spec centre] {
        set device [lindex $entry 0]
        set form [orient $entry [dict get $geometry $device] 0]
        set x [dict get $centres $device]
        dict set form x $x
        dict set placed $device $form
        set half [expr {max($half, -($x + [dict get $form left]), $x + [dict get $form right])}]
    }
    foreach entry [dict get $spec sides] {
        set device  [lindex $entry 0]
        set partner [partner_of $partners $device]
        set left  [orient $entry [dict get $geometry $device] 0]
        set right [orient [lreplace $entry 0 0 $partner] [dict get $geometry $partner] 1]
        set edge [expr {$half + $rule(row_gap)}]
        if {[dict exists $push $device]} {
            set edge [expr {$edge + [dict get $push $device]}]
        }
        dict set left  x [expr {-$edge - [dict get $left right]}]
        dict set right x [expr {$edge - [dict get $right left]}]
        if {[dict exists $anchors $device]} {
            lassign [dict get $anchors $device] key other other_key
            foreach side {left right} target [list $other [partner_of $partners $other]] {
                set form [dict get $upper $target]
                dict set $side x [expr {[dict get $form x] + [offset $form $other_key] \
                    - [offset [set $side] $key]}]
            }
        }
        dict set placed $device  $left
        dict set placed $partner $right
        set half [expr {max(-([dict get $left x] + [dict get $left left]), \
            [dict get $right x] + [dict get $right right])}]
    }

    # Aligned devices may not overlap their neighbours
    set edges [lsort -real -index 0 [lmap {device form} $placed {
        list [expr {[dict get $form x] + [dict get $form left]}] \
            [expr {[dict get $form x] + [dict get $form right]}] $device
    }]]
    set overlap [dict create]
    foreach previous [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        set missing [expr {[lindex $previous 1] + $rule(row_gap) - [lindex $next 0]}]
        if {$missing > 0} {
            dict set overlap [list [lindex $previous 2] [lindex $next 2]] $missing
        }
    }
    list $placed $overlap
}

# Where each terminal of a placed device goes: a rail, a bar, a bus joining
# its columns, a via on each column, or a bare stripe where the two columns
# of a single finger face one side too close for two vias. Rails maps each
# rail net to the side it lies on (up or down), and bars lists the nets
# drawn as a bar across the row.
proc destinations {placed devices rails bars} {
    variable rule
    dict for {device form} $placed {
        set size [dict get $devices $device]
        foreach terminal {drain source} other {source drain} {
            set net  [dict get $size $terminal]
            set side [dict get $form ${terminal}_side]
            if {[dict exists $rails $net]} {
                if {[dict get $rails $net] ne $side} {
                    error "device $device: its $net terminal faces away from the $net rail"
                }
                set destination rail
            } elseif {$net in $bars} {
                set destination bar
            } elseif {$side eq [dict get $form ${other}_side] \
                    && [llength [dict get $form drain]] == 1 \
                    && [llength [dict get $form source]] == 1 \
                    && abs([dict get $form drain] - [dict get $form source]) \
                        < 2 * $rule(via_pad) + $rule(metal_space)} {
                set destination stripe
            } elseif {$side eq [dict get $form ${other}_side] \
                    || [llength [dict get $form $terminal]] == 1} {
                set destination via
            } else {
                set destination bus
            }
            dict set placed $device ${terminal}_net $net
            dict set placed $device ${terminal}_to  $destination
        }
        dict set placed $device gate_net [dict get $size gate]
    }
    return $placed
}

# Lowest and highest feature of a row around the device centres
proc row_extent {placed geometry} {
    variable rule
    set lower Inf
    set upper -Inf
    dict for {device form} $placed {
        set shape [dict get $geometry $device]
        set low   [dict get $shape kit_y1]
        set high  [dict get $shape kit_y2]
        foreach terminal {drain source} {
            set side  [dict get $form ${terminal}_side]
            set clear [clearance $shape $side]
            set via   [expr {[crosses $shape $side] ? $rule(via_pad) - $rule(via_size) / 2 : 0}]
            set reach [dict get [dict create \
                rail  [expr {[crosses $shape $side] ? $clear + $rule(via_size) + $via : -Inf}] \
                bar   -Inf \
                bus   [expr {$clear + $rule(bus_height) + $via}] \
                via   [expr {[dict get $form ${terminal}_pin] + $rule(via_pad)}] \
                stripe [expr {[dict get $form ${terminal}_pin] + $rule(via_pad)}]] \
                [dict get $form ${terminal}_to]]
            if {$side eq "up"} {
                set high [expr {max($high, $reach)}]
            } else {
                set low [expr {min($low, -$reach)}]
            }
        }
        set gate [expr {abs([dict get $shape gate_y]) + $rule(via_pad)}]
        if {[dict get $form gate_side] eq "top"} {
            set high [expr {max($high, $gate)}]
        } else {
            set low [expr {min($low, -$gate)}]
        }
        set high [expr {max($high, [dict get $shape row_up])}]
        set low  [expr {min($low, -[dict get $shape row_down])}]
        set lower [expr {min($lower, $low)}]
        set upper [expr {max($upper, $high)}]
    }
    list $lower $upper
}

# ==============================================================================
# Pins
# ==============================================================================

# First pin of a device terminal or gate
proc pin {terminals device key} {
    lindex [dict get $terminals $device $key] 0
}

# Pin of a multi-column terminal nearest to x
proc nearest {terminals device key x} {
    set best ""
    foreach pin [dict get $terminals $device $key] {
        if {$best eq "" || abs([lindex $pin 0] - $x) < abs([lindex $best 0] - $x)} {
            set best $pin
        }
    }
    return $best
}

}
