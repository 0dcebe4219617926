# ------------------------------------------------------------------------------
# devices.tcl  kit devices, their wiring and taps
# ------------------------------------------------------------------------------

namespace eval ::layout {

# ==============================================================================
# Kit devices
# ==============================================================================

# Rectangles of a saved cell in internal units. Magic writes a .mag in the
# coarsest scale that holds it, which its magscale line gives.
proc read_rects {path} {
    lassign [tech lambda] lambda_low lambda_high
    set scale [expr {$lambda_high / $lambda_low}]
    set rects [dict create]
    set layer ""
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        if {[lindex $line 0] eq "magscale"} {
            lassign [lrange $line 1 2] low high
            set scale [expr {$scale * $low / $high}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        } elseif {[lindex $line 0] eq "rect" && $layer ne "checkpaint"} {
            dict lappend rects $layer [lmap value [lrange $line 1 4] {expr {$value * $scale}}]
        }
    }
    close $handle
    return $rects
}

proc bounds {rects} {
    set x1 Inf
    set y1 Inf
    set x2 -Inf
    set y2 -Inf
    foreach rect $rects {
        lassign $rect left bottom right top
        set x1 [expr {min($x1, $left)}]
        set y1 [expr {min($y1, $bottom)}]
        set x2 [expr {max($x2, $right)}]
        set y2 [expr {max($y2, $top)}]
    }
    list $x1 $y1 $x2 $y2
}

# Kit device in its own cell, read back. Its fingers are contacted at both
# ends, or alternately at either end where the kit interleaves the contacts
# of short gates, and each gate contact carries its own metal1. A device
# drawn with one_row keeps only the gate row on its pad side.
proc draw_device {device size gate_side scratch {one_row 0}} {
    variable rule
    variable models

    set cell    dev_[string tolower $device]
    set gencell sky130_fd_pr__[dict get $size model]

    # Long gates are contacted at both ends. On the comparator's shorter
    # gates the second row added more wiring capacitance than it saved
    # resistance, 45 ps of delay at tt. A finger too short for the metal2
    # crossings at both of its ends keeps its row on the pad side only.
    set both [expr {!$one_row && round([dict get $size l] * 200) >= $rule(long_gate) \
        && round([dict get $size finger] * 200) >= 2 * $rule(via_size) + $rule(metal_space)}]
    set parameters [dict merge [sky130::${gencell}_defaults] [dict create \
        w           [dict get $size finger] \
        l           [dict get $size l] \
        nf          [dict get $size nf] \
        m           1 \
        guard       0 \
        topc        [expr {$both || $gate_side eq "top"}] \
        botc        [expr {$both || $gate_side eq "bottom"}] \
        viasrc      100 \
        viadrn      100 \
        viagate     100 \
        full_metal  1]]
    set parameters [sky130::${gencell}_check $parameters]

    cellname create $cell
    load $cell
    box values 0 0 0 0
    sky130::${gencell}_draw $parameters
    save_in $scratch $cell

    # Contact columns and gate contacts
    set rects [read_rects [file join $scratch $cell.mag]]
    set contact_layer [expr {[dict get $size type] eq "nfet" ? "ndiffc" : "pdiffc"}]
    set gate_layer    [lindex [dict get $models [dict get $size model]] 2]
    foreach layer [list $contact_layer $gate_layer polycont] {
        if {![dict exists $rects $layer]} {
            error "device $device: the kit generator drew no $layer"
        }
    }
    set columns {}
    foreach rect [dict get $rects $contact_layer] {
        lassign $rect x1 y1 x2 y2
        lappend columns [expr {($x1 + $x2) / 2}]
    }
    set columns [lsort -integer $columns]

    # Kit metal1 per contact column
    foreach layer {via1 metal2} {
        if {[dict exists $rects $layer]} {
            error "device $device: the kit generator drew $layer"
        }
    }
    lassign [bounds [dict get $rects $gate_layer]] - column_y1 - column_y2
    set metal [lmap column $columns {list Inf Inf -Inf -Inf}]
    set gate_metal {}
    foreach layer {metal1 viali} {
        if {![dict exists $rects $layer]} {
            continue
        }
        foreach rect [dict get $rects $layer] {
            lassign $rect x1 y1 x2 y2
            if {$y1 >= $column_y2 || $y2 <= $column_y1} {
                if {$layer eq "metal1"} {
                    lappend gate_metal $rect
                }
                continue
            }
            set near [lmap column $columns {expr {
                $x1 < $column + $rule(stripe_half) && $column - $rule(stripe_half) < $x2}}]
            set index [lsearch -exact $near 1]
            if {$index < 0} {
                error "device $device: the kit generator drew metal1 off its contact columns"
            }
            lassign [lindex $metal $index] u1 v1 u2 v2
            lset metal $index [list [expr {min($u1, $x1)}] [expr {min($v1, $y1)}] \
                [expr {max($u2, $x2)}] [expr {max($v2, $y2)}]]
        }
    }

    # Gate bars over the contact metal of each row, the pad side's first
    set near {}
    set far  {}
    foreach rect $gate_metal {
        if {([lindex $rect 1] > 0) == ($gate_side eq "top")} {
            lappend near $rect
        } else {
            lappend far $rect
        }
    }
    if {[llength $columns] != [dict get $size nf] + 1 || $near eq {}} {
        error "device $device: the kit generator drew an unexpected layout"
    }
    set bars {}
    set row_up   0
    set row_down 0
    foreach contacts [list $near $far] {
        if {$contacts ne {}} {
            lassign [bounds $contacts] x1 y1 x2 y2
            lappend bars [list $x1 $y1 $x2 $y2]
            if {$y1 > 0} {
                set row_up $y2
            } else {
                set row_down [expr {-$y1}]
            }
        }
    }

    # A via on the gate pad is taller than its row
    set pad_edge [expr {abs(([lindex $bars 0 1] + [lindex $bars 0 3]) / 2) + $rule(via_size) / 2}]
    if {$gate_side eq "top"} {
        set row_up [expr {max($row_up, $pad_edge)}]
    } else {
        set row_down [expr {max($row_down, $pad_edge)}]
    }

    # The n-well may reach past the row, as the cell's n-well covers it
    set shapes {}
    dict for {layer list} $rects {
        if {$layer ne "nwell"} {
            lappend shapes {*}$list
        }
    }
    lassign [bounds $shapes] kit_x1 kit_y1 kit_x2 kit_y2
    set well_y1 $kit_y1
    if {[dict exists $rects nwell]} {
        set well_y1 [lindex [bounds [dict get $rects nwell]] 1]
    }

    # The kit moves a device contacted on top below its cell's origin, so its
    # gate layer reaches further below the centre than above.
    lassign [bounds [dict get $rects $gate_layer]] gate_x1 gate_y1 gate_x2 gate_y2
    dict create \
        cell     $cell \
        type     [dict get $size type] \
        columns  $columns \
        metal    $metal \
        half     $gate_y2 \
        depth    [expr {max($gate_y2, -$gate_y1)}] \
        end_up   $gate_y2 \
        end_down [expr {-$gate_y1}] \
        gate_y   [expr {([lindex $bars 0 1] + [lindex $bars 0 3]) / 2}] \
        bars     $bars \
        row_up   $row_up \
        row_down $row_down \
        kit_x1   $kit_x1 \
        kit_x2   $kit_x2 \
        kit_y1   $kit_y1 \
        kit_y2   $kit_y2 \
        well_y1  $well_y1
}

# ==============================================================================
# Device wiring
# ==============================================================================

# Gate layer edge on one side
proc channel_edge {shape side} {
    dict get $shape [expr {$side eq "up" ? "half" : "depth"}]
}

# First height on one side where metal1 of a terminal may run: past the
# gate row if the side has one, else past the channel
proc clearance {shape side} {
    variable rule
    set row [dict get $shape row_$side]
    if {$row > 0} {
        return [expr {$row + $rule(metal_space)}]
    }
    expr {[channel_edge $shape $side] + $rule(bus_gap)}
}

# A terminal whose side has a gate row crosses it on metal2
proc crosses {shape side} {
    expr {[dict get $shape row_$side] > 0}
}

# Gate bar, pad, stripes and buses of one placed device; returns its pins
proc draw_wiring {form shape rail} {
    variable rule
    set x    [dict get $form x]
    set y    [dict get $form y]
    set pad  $rule(pad_size)

    # Gate rows on metal1, joined at the pad column
    set net    [dict get $form gate_net]
    set gate_y [expr {$y + [dict get $shape gate_y]}]
    set pad_x  [expr {$x + [dict get $form pad_x]}]
    set bar_ys {}
    foreach gate_bar [dict get $form bars] {
        lassign $gate_bar bar_x1 bar_y1 bar_x2 bar_y2
        set box [list [expr {$x + $bar_x1}] [expr {$y + $bar_y1}] \
            [expr {$x + $bar_x2}] [expr {$y + $bar_y2}]]
        rect metal1 {*}$box
        record metal1 $net {*}$box
        lappend bar_ys [expr {$y + ($bar_y1 + $bar_y2) / 2}]
    }
    set box [list [expr {$pad_x - $rule(stripe_half)}] [tcl::mathfunc::min {*}$bar_ys] \
        [expr {$pad_x + $rule(stripe_half)}] [tcl::mathfunc::max {*}$bar_ys]]
    rect metal1 {*}$box
    record metal1 $net {*}$box
    lassign [lindex [dict get $form bars] 0] - bar_y1 - bar_y2
    set box [list [expr {$pad_x - $pad / 2}] [expr {$y + $bar_y1}] \
        [expr {$pad_x + $pad / 2}] [expr {$y + $bar_y2}]]
    rect metal1 {*}$box
    record metal1 $net {*}$box
    set pins [dict create gate [list [list $pad_x $gate_y]]]

    # Kit metal1 for the check
    foreach rect [dict get $form metal] {
        lassign $rect terminal x1 y1 x2 y2
        record metal1 [dict get $form ${terminal}_net] [expr {$x + $x1}] [expr {$y + $y1}] \
            [expr {$x + $x2}] [expr {$y + $y2}]
    }

    # Stripes from the device centre to their rail, bar, bus or via
    foreach terminal {drain source} {
        set net    [dict get $form ${terminal}_net]
        set sign   [expr {[dict get $form ${terminal}_side] eq "up" ? 1 : -1}]
        set to     [dict get $form ${terminal}_to]
        set edge   [channel_edge $shape [dict get $form ${terminal}_side]]
        set clear  [clearance $shape [dict get $form ${terminal}_side]]
        set bus_y1 [expr {$y + $sign * $clear}]
        set bus_y2 [expr {$y + $sign * ($clear + $rule(bus_height))}]
        set via_y  [expr {$y + $sign * [dict get $form ${terminal}_pin]}]
        switch $to {
            rail  { set end $rail }
            bar   { set end [expr {$y + $sign * [dict get $form bar_high]}] }
            bus   { set end $bus_y2 }
            via   -
            stripe { set end $via_y }
        }
        set columns [lmap column [dict get $form $terminal] {expr {$x + $column}}]
        set spans [list [list $y $end]]

        # Across a gate row on metal2, from a via inside the diffusion end
        if {[crosses $shape [dict get $form ${terminal}_side]]} {
            set end_y [dict get $shape end_[dict get $form ${terminal}_side]]
            set inner [expr {$y + $sign * ($end_y - $rule(via_size) / 2)}]
            switch $to {
                rail  { set outer [expr {$y + $sign * ($clear + $rule(via_size) / 2)}] }
                bar   { set outer [expr {$end - $sign * $rule(bus_height) / 2}] }
                bus   { set outer [expr {($bus_y1 + $bus_y2) / 2}] }
                via   { set outer $via_y }
            }
            set spans [list [list $y $inner]]
            if {$to eq "rail"} {
                lappend spans [list $outer $end]
            }
            foreach column $columns {
                via1 $net $column $inner
                if {$to ne "via"} {
                    via1 $net $column $outer
                }
                wire metal2 $net $column $inner $column $outer
            }
        }
        foreach column $columns {
            foreach span $spans {
                lassign $span from to_y
                set stripe [list [expr {$column - $rule(stripe_half)}] [expr {min($from, $to_y)}] \
                    [expr {$column + $rule(stripe_half)}] [expr {max($from, $to_y)}]]
                rect metal1 {*}$stripe
                record metal1 $net {*}$stripe
            }
        }
        set terminal_pins {}
        if {$to eq "bus"} {
            set x1 [expr {[tcl::mathfunc::min {*}$columns] - $rule(stripe_half)}]
            set x2 [expr {[tcl::mathfunc::max {*}$columns] + $rule(stripe_half)}]
            rect metal1 $x1 [expr {min($bus_y1, $bus_y2)}] $x2 [expr {max($bus_y1, $bus_y2)}]
            record metal1 $net $x1 [expr {min($bus_y1, $bus_y2)}] $x2 [expr {max($bus_y1, $bus_y2)}]
            set bus_y [expr {($bus_y1 + $bus_y2) / 2}]
            set terminal_pins [lmap column $columns {list $column $bus_y}]
        } elseif {$to eq "via"} {
            foreach column $columns {
                via1 $net $column $via_y
                lappend terminal_pins [list $column $via_y]
            }
        } elseif {$to eq "stripe"} {
            set terminal_pins [lmap column $columns {list $column $via_y}]
        }
        dict set pins $terminal $terminal_pins
    }
    return $pins
}

# Tap strip under a rail: diffusion along the rail, contacted in short
# pieces. Magic's resistance extraction makes a node at every contact, so
# a contact along the whole strip would add hundreds of rail resistors.
proc draw_tap {x1 x2 y type} {
    variable rule
    if {$type eq "p"} {
        set contact   psc
        set diffusion psd
    } else {
        set contact   nsc
        set diffusion nsd
    }
    set half   $rule(contact_half)
    set inset  $rule(tap_inset)
    set cut    [expr {$inset + $rule(tap_enclosure)}]
    rect $diffusion [expr {$x1 + $inset}] [expr {$y - $rule(tap_half)}] \
        [expr {$x2 - $inset}] [expr {$y + $rule(tap_half)}]

    # Pieces at both ends and evenly between, at most a tap pitch apart
    set first  [expr {$x1 + $cut + $half}]
    set last   [expr {$x2 - $cut - $half}]
    set pieces [expr {int(ceil(double($last - $first) / $rule(tap_pitch))) + 1}]
    for {set i 0} {$i < $pieces} {incr i} {
        set x [expr {$first + round(double($last - $first) * $i / ($pieces - 1))}]
        rect locali [expr {$x - $half - $rule(li_overlap)}] [expr {$y - $half}] \
            [expr {$x + $half + $rule(li_overlap)}] [expr {$y + $half}]
        rect $contact [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Tap column between two rails, its diffusion joined to their tap strips.
# Its contacts end on li without mcon, so metal1 of any net may cross it.
proc draw_tap_column {x y1 y2 type} {
    variable rule
    if {$type eq "p"} {
        set contact   psc
        set diffusion psd
    } else {
        set contact   nsc
        set diffusion nsd
    }
    set half [expr {$rule(contact_half)}]
    rect $diffusion [expr {$x - $rule(tap_half)}] $y1 [expr {$x + $rule(tap_half)}] $y2

    # Pieces clear of the rails' own li, at most a tap pitch apart
    set first  [expr {$y1 + $rule(rail_height)}]
    set last   [expr {$y2 - $rule(rail_height)}]
    set pieces [expr {int(ceil(double($last - $first) / $rule(tap_pitch))) + 1}]
    for {set i 0} {$i < $pieces} {incr i} {
        set y [expr {$first + round(double($last - $first) * $i / ($pieces - 1))}]
        rect locali [expr {$x - $half}] [expr {$y - $half - $rule(li_overlap)}] \
            [expr {$x + $half}] [expr {$y + $half + $rule(li_overlap)}]
        rect $contact [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

}
