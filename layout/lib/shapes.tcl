# ------------------------------------------------------------------------------
# shapes.tcl  rectangles, wires, vias and their spacing check
# ------------------------------------------------------------------------------

namespace eval ::layout {

# ==============================================================================
# Shapes
# ==============================================================================

# Metal shapes of each net, checked for spacing before the cell is saved
variable wires {}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc record {layer net x1 y1 x2 y2} {
    variable wires
    lappend wires [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Via1 stretched from x1 to x2
proc via_row {net x1 x2 y} {
    variable rule
    set half [expr {$rule(via_size) / 2}]
    box values [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
    sky130::via1_draw
    record via1 $net [expr {$x1 - $half}] [expr {$y - $half}] \
        [expr {$x2 + $half}] [expr {$y + $half}]
    record metal1 $net [expr {$x1 - $rule(via_pad)}] [expr {$y - $half}] \
        [expr {$x2 + $rule(via_pad)}] [expr {$y + $half}]
    record metal2 $net [expr {$x1 - $half}] [expr {$y - $rule(via_pad)}] \
        [expr {$x2 + $half}] [expr {$y + $rule(via_pad)}]
}

proc via1 {net x y} {
    via_row $net $x $x $y
}

# Wire of track width between two points on one axis
proc wire {layer net x1 y1 x2 y2} {
    variable rule
    set half [expr {$rule(track_height) / 2}]
    set box [list [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
    rect $layer {*}$box
    record $layer $net {*}$box
}

# Metal2 stub from a pin to a track with a via at both ends
proc stub {net x y1 y2} {
    via1 $net $x $y1
    via1 $net $x $y2
    wire metal2 $net $x $y1 $x $y2
}

# Metal1 drop from a pad to a track. As wide as the pad, it leaves no notch
# however near the two lie.
proc drop {net x half y1 y2} {
    variable rule
    set track_half [expr {$rule(track_height) / 2}]
    set box [list [expr {$x - $half}] [expr {min($y1, $y2) - $track_half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $track_half}]]
    rect metal1 {*}$box
    record metal1 $net {*}$box
}

# Metal1 track at y joining pins by stubs; returns the track's x span.
# Stubs nearer than a via pitch share one via stretched along the track,
# and stubs from one side are filled between up to the nearer pin's via.
proc track {net y pins} {
    variable rule
    set half  [expr {$rule(via_size) / 2}]
    set pitch [expr {$rule(via_size) + $rule(metal_space)}]
    set pins  [lsort -real -index 0 $pins]
    set x1    [lindex $pins 0 0]
    set x2    [lindex $pins end 0]
    wire metal1 $net $x1 $y $x2 $y
    foreach pin $pins {
        lassign $pin x pin_y
        via1 $net $x $pin_y
        wire metal2 $net $x $pin_y $x $y
    }

    # Groups of stubs within a pitch
    set groups {}
    set group {}
    foreach pin $pins {
        if {$group ne {} && [lindex $pin 0] - [lindex $group end 0] >= $pitch} {
            lappend groups $group
            set group {}
        }
        lappend group $pin
    }
    lappend groups $group

    # Shared vias and side fills
    foreach group $groups {
        via_row $net [lindex $group 0 0] [lindex $group end 0] $y
        foreach sign {1 -1} {
            set side {}
            foreach pin $group {
                if {([lindex $pin 1] - $y) * $sign > 0} {
                    lappend side $pin
                }
            }
            if {[llength $side] < 2} {
                continue
            }
            set near [tcl::mathfunc::min {*}[lmap pin $side {expr {abs([lindex $pin 1] - $y)}}]]
            set end  [expr {$y + $sign * ($near + $rule(via_pad))}]
            set fill [list [expr {[lindex $side 0 0] - $half}] [expr {min($y, $end)}] \
                [expr {[lindex $side end 0] + $half}] [expr {max($y, $end)}]]
            rect metal2 {*}$fill
            record metal2 $net {*}$fill
        }
    }
    list $x1 $x2
}

# ==============================================================================
# Spacing check
# ==============================================================================

# Least spacing of a routed layer or via. The level above routes over the
# cell on metal3, so any layer above metal2 stops the build here.
proc space_of {layer} {
    variable rule
    set spaces [dict create \
        metal1  $rule(metal_space) \
        metal2  $rule(metal_space) \
        via1    $rule(via_space)]
    if {![dict exists $spaces $layer]} {
        error "$layer is no routing layer of the cell"
    }
    dict get $spaces $layer
}

# Whether shapes of a net keep the space from the recorded metal of other
# nets and from shapes planned but not drawn yet (records like the wires)
proc clear_of {shapes net {planned {}}} {
    variable wires
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        set space [space_of $layer]
        foreach wire [concat $wires $planned] {
            lassign $wire other_layer other_net u1 v1 u2 v2
            if {$other_layer ne $layer || $other_net eq $net} {
                continue
            }
            if {max($u1 - $x2, $x1 - $u2, $v1 - $y2, $y1 - $v2) < $space} {
                return 0
            }
        }
    }
    return 1
}

# Pieces of rectangle a outside rectangle b
proc subtract {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b u1 v1 u2 v2
    if {$u1 >= $x2 || $u2 <= $x1 || $v1 >= $y2 || $v2 <= $y1} {
        return [list $a]
    }
    set low  [expr {max($y1, $v1)}]
    set high [expr {min($y2, $v2)}]
    set pieces {}
    if {$y1 < $v1} {
        lappend pieces [list $x1 $y1 $x2 $v1]
    }
    if {$v2 < $y2} {
        lappend pieces [list $x1 $v2 $x2 $y2]
    }
    if {$x1 < $u1} {
        lappend pieces [list $x1 $low $u1 $high]
    }
    if {$u2 < $x2} {
        lappend pieces [list $u2 $low $x2 $high]
    }
    return $pieces
}

# Space between two rectangles that do not touch. Where they meet only in
# the projection on one axis, the space widens to one unit on that axis so
# that it keeps an area.
proc gap {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b u1 v1 u2 v2
    set edges {}
    foreach low [list [expr {max($x1, $u1)}] [expr {max($y1, $v1)}]] \
            high [list [expr {min($x2, $u2)}] [expr {min($y2, $v2)}]] {
        if {$low == $high} {
            lappend edges [expr {$low - 0.5}] [expr {$low + 0.5}]
        } else {
            lappend edges [expr {min($low, $high)}] [expr {max($low, $high)}]
        }
    }
    lassign $edges gap_x1 gap_x2 gap_y1 gap_y2
    list $gap_x1 $gap_y1 $gap_x2 $gap_y2
}

# Rectangle in um
proc place_of {rect} {
    lassign $rect x1 y1 x2 y2
    format "%.3f %.3f to %.3f %.3f um" \
        [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]
}

# Metal shapes closer than the layer's spacing: of different nets, or of
# one net where metal of that net does not fill the space between them,
# which leaves a notch
proc check_wires {} {
    variable wires
    set count [llength $wires]
    if {$count == 0} {
        error "no metal was recorded for the spacing check"
    }
    for {set i 0} {$i < $count} {incr i} {
        set rect [lrange [lindex $wires $i] 2 5]
        lassign [lindex $wires $i] layer net x1 y1 x2 y2
        set space [space_of $layer]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set other_rect [lrange [lindex $wires $j] 2 5]
            lassign [lindex $wires $j] other_layer other_net u1 v1 u2 v2
            if {$layer ne $other_layer} {
                continue
            }
            set dx [expr {max($u1 - $x2, $x1 - $u2)}]
            set dy [expr {max($v1 - $y2, $y1 - $v2)}]
            if {max($dx, $dy) >= $space} {
                continue
            }
            if {$net ne $other_net} {
                error "$layer of $net and $other_net too close near [place_of $rect]\
                    and [place_of $other_rect]"
            }
            if {$dx <= 0 && $dy <= 0} {
                continue
            }

            # Fill by the net's metal
            set pieces [list [gap $rect $other_rect]]
            foreach wire $wires {
                lassign $wire cover_layer cover_net
                if {$cover_layer eq $layer && $cover_net eq $net} {
                    set cover [lrange $wire 2 5]
                    set pieces [concat {*}[lmap piece $pieces {subtract $piece $cover}]]
                    if {$pieces eq {}} {
                        break
                    }
                }
            }
            if {$pieces ne {}} {
                error "$layer of $net leaves a notch narrower than the space near\
                    [place_of $rect] and [place_of $other_rect]"
            }
        }
    }
}

# ==============================================================================
# Labels and saving
# ==============================================================================

proc label_at {text x y} {
    box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $text FreeSans 40 0 0 0 c metal1
}

# Magic renames a cell saved under a path, so the save runs in the folder
proc save_in {folder cell} {
    set here [pwd]
    cd $folder
    save $cell
    cd $here
}

}
