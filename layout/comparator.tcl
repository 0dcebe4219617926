# ------------------------------------------------------------------------------
# comparator.tcl  Magic layout generator of the comparator
# ------------------------------------------------------------------------------

namespace eval comparator {

# ==============================================================================
# Circuit
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] circuit.tcl]

# Internal nets labelled for probes
variable probes {fn fp lp ln}

#   model          type   lmin
variable models {
    nfet_01v8_lvt  {nfet  0.15}
    pfet_01v8_lvt  {pfet  0.35}
}

# ==============================================================================
# Floorplan
# ==============================================================================

# The cell is mirror symmetric about x = 0. A row holds its centre devices
# and, from the centre outwards, the left devices; each right partner is the
# mirror image of its left device. fn, lp and outp_b live on the left.

#   left   right
variable partners {
    MINP   MINN
    MSWP   MSWN
    MRP    MRN
    MOPN   MONN
    MLN1   MLN2
    MRSTN  MRSTP
    MCN    MCP
    MOPP   MONP
    MLP1   MLP2
}

# Entries: device, gate pad side, gate contact, drain side, source side and
# the columns of the drain. Drains on odd columns keep their junction small.

proc input_pair_region {} {
    return {MINP    left   bottom  up    down  odd}
}

proc first_stage_row {} {
    dict create \
        centre  {{MTAIL1  left   bottom  up    down  odd}} \
        sides   [list \
                    {MSWP    left   top     down  up    odd} \
                    [input_pair_region]]
}

# The latch row aligns its gate pads and drains with the PMOS row above.
# The equaliser's pad sits on its gate between its two columns, so that sn
# and sp meet it in mirror image.

proc latch_row {} {
    dict create \
        centre  {
                    {MCKN    left   top     up    down  odd}
                    {MEQ     centre top     down  down  even}
                } \
        sides   {
                    {MLN1    right  top     up    down  even}
                    {MOPN    right  top     up    down  even}
                    {MRP     left   bottom  up    down  odd}
                } \
        anchors {
                    MLN1  {pad  MLP1  pad}
                    MOPN  {pad  MOPP  pad}
                    MRP   {pad  MCN   drain}
                }
}

proc pmos_row {} {
    dict create \
        centre  {
                    {MCKP    left   bottom  down  up    odd}
                    {MTAIL2  left   bottom  up    up    odd}
                } \
        sides   {
                    {MLP1    right  bottom  down  up    even}
                    {MOPP    right  bottom  down  up    even}
                    {MCN     left   bottom  down  up    odd}
                    {MRSTN   left   top     down  up    odd}
                }
}

# ==============================================================================
# Geometry rules
# ==============================================================================

# All lengths are Magic internal units of 5 nm
variable rule

# Metal, vias and contacts. Via spaces lie between the drawn via areas, whose
# cuts Magic insets.
set rule(metal_space)     28
set rule(via_space)       12
set rule(via_size)        52
set rule(via_pad)         36
set rule(contact_half)    17
set rule(pad_size)        66
set rule(li_overlap)      16

# Device wiring
set rule(stripe_half)     23
set rule(bus_gap)         28
set rule(bus_height)      52
set rule(gate_offset)     90
set rule(long_gate)       100
set rule(pin_offset)      54

# Tracks; the wide pitches keep the critical nets apart
set rule(track_height)    52
set rule(low_pitch)       80
set rule(metal2_pitch)    100
set rule(cross_pitch)     200
set rule(latch_pitch)     100
set rule(vertical_gap)    90

# The row gap keeps the diffusions of neighbouring devices 0.3 um apart
set rule(row_gap)         60
set rule(edge_margin)     60

# Rails and taps
set rule(rail_height)     96
set rule(rail_margin)     60
set rule(tap_half)        41
set rule(tap_inset)       40
set rule(tap_enclosure)   28
set rule(tap_pitch)      1000

# ==============================================================================
# Messages
# ==============================================================================

proc fail {message} {
    puts stderr "comparator.tcl: $message"
    exit 1
}

# ==============================================================================
# Sizes
# ==============================================================================

proc read_sizes {path} {
    variable circuit
    variable models

    if {![file readable $path]} {
        fail "$path: cannot read the sizes file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # The file is evaluated in a safe interpreter so it can only set variables.
    set reader [interp create -safe]
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        fail "$path: cannot evaluate the sizes file: $message"
    }
    if {![$reader eval {info exists sizes}]} {
        interp delete $reader
        fail "$path: the file sets no dict sizes"
    }
    set sizes [$reader eval {set sizes}]
    interp delete $reader
    if {[catch {dict size $sizes}]} {
        fail "$path: sizes is not a dict"
    }

    set checked [dict create]
    foreach {device type drain gate source} $circuit {
        if {![dict exists $sizes $device]} {
            fail "$path: device $device is missing"
        }
        set entry [dict get $sizes $device]
        if {[catch {dict size $entry}]} {
            fail "$path: device $device: entry is not a dict"
        }
        foreach key [dict keys $entry] {
            if {$key ni {model w l nf}} {
                fail "$path: device $device: unknown key $key"
            }
        }
        foreach key {model w l nf} {
            if {![dict exists $entry $key]} {
                fail "$path: device $device: key $key is missing"
            }
        }
        set model   [dict get $entry model]
        set width   [dict get $entry w]
        set length  [dict get $entry l]
        set fingers [dict get $entry nf]
        if {![dict exists $models $model]} {
            fail "$path: device $device: unknown model $model"
        }
        lassign [dict get $models $model] model_type length_min
        if {$model_type ne $type} {
            fail "$path: device $device: model $model is no $type"
        }
        foreach {key value} [list w $width l $length] {
            if {![string is double -strict $value] || $value <= 0} {
                fail "$path: device $device: $key is not a positive number: $value"
            }
        }
        if {![string is integer -strict $fingers] || $fingers < 1} {
            fail "$path: device $device: nf is not a positive integer: $fingers"
        }
        if {$length < $length_min - 1e-9} {
            fail "$path: device $device: l $length is below $length_min"
        }
        if {abs($length * 100.0 - round($length * 100.0)) > 1e-6} {
            fail "$path: device $device: l $length is not a multiple of 0.01"
        }

        # Fingers snap to 10 nm so that both edges stay on the 5 nm grid
        set finger [expr {round($width * 100.0 / $fingers) / 100.0}]
        if {$finger < 0.42 - 1e-9} {
            fail "$path: device $device: w/nf [expr {$width / $fingers}] is below 0.42"
        }
        set change [expr {abs($finger * $fingers - $width) / $width * 100.0}]
        if {$change > 1.0} {
            fail "$path: device $device: w/nf on the 10 nm grid changes w by\
                [format %.2f $change] %"
        }
        if {$change > 0.5} {
            puts stderr "comparator.tcl: $path: device $device: w/nf on the 10 nm grid\
                changes w by [format %.2f $change] %"
        }
        dict set checked $device [dict create \
            model   $model \
            type    $type \
            finger  $finger \
            l       $length \
            nf      $fingers \
            drain   $drain \
            gate    $gate \
            source  $source]
    }
    foreach device [dict keys $sizes] {
        if {![dict exists $checked $device]} {
            fail "$path: device $device is not in the circuit"
        }
    }
    return $checked
}


# ==============================================================================
# Devices
# ==============================================================================

# Magic renames a cell saved under a path, so the save runs in the folder
proc save_in {folder cell} {
    set here [pwd]
    cd $folder
    save $cell
    cd $here
}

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
# of short gates, and each gate contact carries its own metal1.
proc draw_device {device size gate_side scratch} {
    variable rule

    set cell    dev_[string tolower $device]
    set gencell sky130_fd_pr__[dict get $size model]

    # Long gates are contacted at both ends. On shorter gates the second
    # row added more wiring capacitance than it saved resistance, 45 ps of
    # delay at tt. A finger too short for the metal2 crossings at both of
    # its ends keeps its row on the pad side only.
    set both [expr {round([dict get $size l] * 200) >= $rule(long_gate) \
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
    if {[dict get $size type] eq "nfet"} {
        set contact_layer ndiffc
        set gate_layer    nmoslvt
    } else {
        set contact_layer pdiffc
        set gate_layer    pmoslvt
    }
    foreach layer [list $contact_layer $gate_layer polycont] {
        if {![dict exists $rects $layer]} {
            fail "device $device: the kit generator drew no $layer"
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
            fail "device $device: the kit generator drew $layer"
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
                fail "device $device: the kit generator drew metal1 off its contact columns"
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
        fail "device $device: the kit generator drew an unexpected layout"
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
# Placement
# ==============================================================================

proc partner_of {device} {
    variable partners
    foreach {left right} $partners {
        if {$device eq $left} {
            return $right
        }
    }
    fail "device $device has no right partner"
}

# Columns, pad and footprint of a device entry, mirrored for a right partner.
# Lengths are relative to the device centre.
proc orient {entry shape mirror} {
    variable rule
    lassign $entry device pad gate drain_side source_side drain_parity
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
        set pad_x [expr {$low - $rule(gate_offset)}]
        set left  [expr {$pad_x - $rule(via_pad)}]
        set right [expr {max($kit_x2, $high + $rule(stripe_half))}]
    } else {
        set pad_x [expr {$high + $rule(gate_offset)}]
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

# Device forms and centres of one row. Centre devices sit at the given x;
# the sides grow outwards, with extra room before the devices in push, or
# align a pad or drain with one of an upper row. Returns the forms and the
# overlap of aligned neighbours.
proc place_row {spec geometry centres push anchors upper} {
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
        set partner [partner_of $device]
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
            foreach side {left right} target [list $other [partner_of $other]] {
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

# Where each terminal of a placed device goes: a rail, the tail bar, a bus
# joining its columns, a via on each column, or a bare stripe where the two
# columns of a single finger face one side too close for two vias
proc destinations {placed devices} {
    variable rule
    dict for {device form} $placed {
        set size [dict get $devices $device]
        foreach terminal {drain source} other {source drain} {
            set net  [dict get $size $terminal]
            set side [dict get $form ${terminal}_side]
            if {$net in {vss vdd}} {
                if {($net eq "vss") != ($side eq "down")} {
                    fail "device $device: its $net terminal faces away from the $net rail"
                }
                set destination rail
            } elseif {$net eq "tail"} {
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
# Drawing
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

# Least spacing of a routed layer or via. The level above routes over the
# cell on metal3, so any layer above metal2 stops the build here.
proc space_of {layer} {
    variable rule
    set spaces [dict create \
        metal1  $rule(metal_space) \
        metal2  $rule(metal_space) \
        via1    $rule(via_space)]
    if {![dict exists $spaces $layer]} {
        fail "$layer is no routing layer of the cell"
    }
    dict get $spaces $layer
}

# Shapes of a vertical from a track at y to the jog height, the metal1 jog
# and the rise to a pin
proc leg_shapes {x y y_jog rise_x pin_x pin_y} {
    variable rule
    set half [expr {$rule(via_size) / 2}]
    set pad  $rule(via_pad)
    set shapes {}
    foreach {via_x via_y} [list $x $y_jog $rise_x $y_jog $rise_x $pin_y] {
        lappend shapes \
            [list metal1 [expr {$via_x - $pad}] [expr {$via_y - $half}] \
                [expr {$via_x + $pad}] [expr {$via_y + $half}]] \
            [list metal2 [expr {$via_x - $half}] [expr {$via_y - $pad}] \
                [expr {$via_x + $half}] [expr {$via_y + $pad}]] \
            [list via1   [expr {$via_x - $half}] [expr {$via_y - $half}] \
                [expr {$via_x + $half}] [expr {$via_y + $half}]]
    }
    lappend shapes \
        [list metal2 [expr {$x - $half}] [expr {min($y, $y_jog) - $half}] \
            [expr {$x + $half}] [expr {max($y, $y_jog) + $half}]] \
        [list metal1 [expr {min($x, $rise_x) - $half}] [expr {$y_jog - $half}] \
            [expr {max($x, $rise_x) + $half}] [expr {$y_jog + $half}]] \
        [list metal2 [expr {$rise_x - $half}] [expr {min($y_jog, $pin_y) - $half}] \
            [expr {$rise_x + $half}] [expr {max($y_jog, $pin_y) + $half}]] \
        [list metal1 [expr {min($rise_x, $pin_x) - $half}] [expr {$pin_y - $half}] \
            [expr {max($rise_x, $pin_x) + $half}] [expr {$pin_y + $half}]]
    return $shapes
}

# Whether shapes of a net keep the space from the recorded metal of others
proc clear_of {shapes net} {
    variable wires
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        set space [space_of $layer]
        foreach wire $wires {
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
        fail "no metal was recorded for the spacing check"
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
                fail "$layer of $net and $other_net too close near [place_of $rect]\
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
                fail "$layer of $net leaves a notch narrower than the space near\
                    [place_of $rect] and [place_of $other_rect]"
            }
        }
    }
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

proc label_at {text x y} {
    box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $text FreeSans 40 0 0 0 c metal1
}

# ==============================================================================
# Build
# ==============================================================================

# Row entries with the right partners of the side devices
proc entries {row} {
    set list {}
    foreach entry [concat [dict get $row centre] [dict get $row sides]] {
        lappend list $entry
        if {$entry in [dict get $row sides]} {
            lappend list [lreplace $entry 0 0 [partner_of [lindex $entry 0]]]
        }
    }
    return $list
}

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

proc build {} {
    variable rule
    variable pins
    variable probes

    # Paths
    set root [file dirname [file dirname [file normalize [info script]]]]
    set sizes_path [file join $root design comparator sizes.tcl]
    if {[info exists ::env(KARLATCH_SIZES)] && $::env(KARLATCH_SIZES) ne ""} {
        set sizes_path $::env(KARLATCH_SIZES)
    }
    set out_dir [file join $root build layout]
    if {[info exists ::env(KARLATCH_LAYOUT_DIR)] && $::env(KARLATCH_LAYOUT_DIR) ne ""} {
        set out_dir $::env(KARLATCH_LAYOUT_DIR)
    }
    set devices [read_sizes $sizes_path]
    if {[dict get $devices MEQ nf] != 1} {
        fail "$sizes_path: device MEQ: nf [dict get $devices MEQ nf] is not drawn; the\
            equaliser has one finger so that its drain and source mirror about its gate"
    }

    file mkdir $out_dir
    set scratch [file join $out_dir devices]
    file delete -force $scratch
    file mkdir $scratch
    drc off
    units internal
    snap internal

    # Devices from the kit generators
    set rows [list [first_stage_row] [latch_row] [pmos_row]]
    set geometry [dict create]
    foreach row $rows {
        foreach entry [entries $row] {
            lassign $entry device pad gate
            dict set geometry $device \
                [draw_device $device [dict get $devices $device] $gate $scratch]
        }
    }
    if {[dict size $geometry] != [dict size $devices]} {
        fail "the floorplan places [dict size $geometry] of [dict size $devices] devices"
    }

    # Rows; the clock spine runs up through the gate pads of the centre column
    lassign $rows first latch pmos
    set tail [orient [lindex [dict get $first centre] 0] [dict get $geometry MTAIL1] 0]
    set spine [dict get $tail pad_x]
    lassign [place_row $first $geometry [dict create MTAIL1 0] {} {} {}] first_placed
    lassign [dict get $pmos centre] clock_entry well_entry
    set clock [orient $clock_entry [dict get $geometry MCKP] 0]
    set well  [orient $well_entry [dict get $geometry MTAIL2] 0]
    set clock_x [expr {$spine - [dict get $clock pad_x]}]
    set well_x [expr {$clock_x + [dict get $clock right] + $rule(row_gap) - [dict get $well left]}]
    lassign [dict get $latch centre] inverter_entry equaliser_entry
    set inverter [orient $inverter_entry [dict get $geometry MCKN] 0]
    set inverter_x [expr {$spine - [dict get $inverter pad_x]}]
    set equaliser [orient $equaliser_entry [dict get $geometry MEQ] 0]
    set equaliser_x [expr {max(0, $inverter_x + [dict get $inverter right] + $rule(row_gap) \
        - [dict get $equaliser left])}]
    set anchors [dict get $latch anchors]

    # The PMOS row spreads until the latch row aligned under it fits
    set push [dict create]
    for {set attempt 0} {1} {incr attempt} {
        lassign [place_row $pmos $geometry [dict create MCKP $clock_x MTAIL2 $well_x] \
            $push {} {}] pmos_placed
        lassign [place_row $latch $geometry \
            [dict create MCKN $inverter_x MEQ $equaliser_x] {} \
            $anchors $pmos_placed] latch_placed overlap
        if {[dict size $overlap] == 0} {
            break
        }
        if {$attempt > 20} {
            fail "the latch row does not fit under the PMOS row: [dict keys $overlap]"
        }
        set pushed 0
        dict for {pair missing} $overlap {
            set outer [lindex $pair 0]
            if {[dict exists $anchors $outer]} {
                dict incr push [lindex [dict get $anchors $outer] 1] $missing
                set pushed 1
            }
        }
        if {!$pushed} {
            fail "the latch row does not fit under the PMOS row: [dict keys $overlap]"
        }
    }
    set first_placed [destinations $first_placed $devices]
    set latch_placed [destinations $latch_placed $devices]
    set pmos_placed  [destinations $pmos_placed $devices]

    # fn and fp rise on verticals through the drain and the gate pad of the
    # cross-coupled PMOS pair
    set keeper  [dict get $pmos_placed MCN]
    set x_drain [expr {-([dict get $keeper x] + [offset $keeper drain])}]
    set x_gate  [expr {-([dict get $keeper x] + [dict get $keeper pad_x])}]
    if {$x_gate - $x_drain < $rule(vertical_gap)} {
        fail "device MCN: its drain lies too near its gate pad for the fn vertical"
    }

    # Tail bar over the centre of the first stage
    set bar_low 0
    dict for {device form} $first_placed {
        if {"bar" in [list [dict get $form drain_to] [dict get $form source_to]]} {
            set bar_low [expr {max($bar_low, [clearance [dict get $geometry $device] up])}]
        }
    }
    set bar_high [expr {$bar_low + $rule(bus_height)}]
    dict for {device form} $first_placed {
        dict set first_placed $device bar_high $bar_high
    }

    # Heights from the bottom: rail, channel, first stage, crossing, rail,
    # latch row, latch channel, PMOS row, rail. A VSS guard below the fn and
    # fp crossing tracks matches the rail above them. Vias on the sn track
    # sit under pins of the first stage, so their metal2 pads keep a space
    # from the row's lowest vias. The metal2 tracks of top and the clock run
    # along the lower and upper edges of the VDD rail, clear of each other.
    set track_half [expr {$rule(track_height) / 2}]
    set rail_half  [expr {$rule(rail_height) / 2}]
    set y_vss      $rail_half
    set y_clk      [expr {$rule(rail_height) + $rule(metal_space) + $track_half}]
    set y_sp       [expr {$y_clk + $rule(low_pitch)}]
    set y_sn       [expr {$y_sp + $rule(metal2_pitch)}]
    lassign [row_extent $first_placed $geometry] lower upper
    set upper      [expr {max($upper, $bar_high + $rule(via_pad) - $rule(via_size) / 2)}]
    set y1         [expr {$y_sn + $rule(via_pad) + $rule(metal_space) - $lower}]
    set y_guard    [expr {$y1 + $upper + $rule(metal_space) + $track_half}]
    set y_fn       [expr {$y_guard + $rule(cross_pitch)}]
    set y_fp       [expr {$y_fn + $rule(cross_pitch)}]
    set y_mid      [expr {$y_fp + $rule(cross_pitch) - $track_half + $rail_half}]
    lassign [row_extent $latch_placed $geometry] lower upper
    set y2         [expr {$y_mid + $rail_half + $rule(rail_margin) - $lower}]
    set y_lp       [expr {$y2 + $upper + $rule(metal_space) + $track_half}]
    set y_local    [expr {$y_lp + $rule(latch_pitch)}]
    set y_out      [expr {$y_local + $rule(latch_pitch)}]
    set y_ln       [expr {$y_out + $rule(latch_pitch)}]
    lassign [row_extent $pmos_placed $geometry] lower upper
    set y3         [expr {$y_ln + $track_half + $rule(metal_space) - $lower}]
    set y_vdd      [expr {$y3 + $upper + $rule(metal_space) + $track_half + $rail_half}]
    set y_top      [expr {$y_vdd - $rail_half}]
    set y_reset    [expr {$y_vdd + $rail_half}]
    set top        [expr {$y_vdd + $rail_half + $rule(rail_margin)}]

    # Work cell with the devices and their wiring
    cellname create comparator_work
    load comparator_work
    set placed [dict create]
    set terminals [dict create]
    set well_low Inf
    foreach list [list $first_placed $latch_placed $pmos_placed] y [list $y1 $y2 $y3] \
            rail [list $y_vss $y_mid $y_vdd] {
        dict for {device form} $list {
            set shape [dict get $geometry $device]
            dict set form y $y
            dict set placed $device $form
            box values 0 0 0 0
            set flip [expr {[dict get $form mirror] ? "h" : "0"}]
            getcell [dict get $shape cell] $flip child 0 0 parent [dict get $form x] $y
            dict set terminals $device [draw_wiring $form $shape $rail]
            if {[dict get $shape type] eq "pfet"} {
                set well_low [expr {min($well_low, $y + [dict get $shape well_y1])}]
            }
        }
    }

    # Outline; the clock rises beside the cell's left edge
    set inner [expr {-$x_gate - $track_half}]
    dict for {device form} $placed {
        set inner [expr {min($inner, [dict get $form x] + [dict get $form left])}]
    }
    set x_shield   [expr {$inner - $rule(metal_space) - $track_half}]
    set x_clk      [expr {$x_shield - $rule(low_pitch)}]
    set low_edge   [expr {$x_clk - $rule(via_pad) - 2 * $rule(edge_margin)}]
    set high_edge  [expr {-$low_edge}]

    # Tail bar
    set tail_xs {}
    dict for {device form} $first_placed {
        foreach terminal {drain source} {
            if {[dict get $form ${terminal}_to] eq "bar"} {
                foreach column [dict get $form $terminal] {
                    lappend tail_xs [expr {[dict get $form x] + $column}]
                }
            }
        }
    }
    set bar_x1 [expr {[tcl::mathfunc::min {*}$tail_xs] - $rule(stripe_half)}]
    set bar_x2 [expr {[tcl::mathfunc::max {*}$tail_xs] + $rule(stripe_half)}]
    rect metal1 $bar_x1 [expr {$y1 + $bar_low}] $bar_x2 [expr {$y1 + $bar_high}]
    record metal1 tail $bar_x1 [expr {$y1 + $bar_low}] $bar_x2 [expr {$y1 + $bar_high}]

    # Inputs to their edges
    foreach device {MINP MINN} net {inp inn} edge [list $low_edge $high_edge] {
        lassign [pin $terminals $device gate] x y
        wire metal1 $net $x $y [expr {$edge + ($edge < 0 ? $track_half : -$track_half)}] $y
    }

    # Sources of the input pair cross below the first stage
    foreach pair {MINP MINN} switch {MSWN MSWP} net {sn sp} y [list $y_sn $y_sp] {
        set drops [list [nearest $terminals $pair source 0] [nearest $terminals $switch drain 0]]
        foreach drop $drops {
            lassign $drop x pin_y
            wire metal1 $net $x $pin_y $x $y
            via1 $net $x $y
        }
        wire metal2 $net [lindex $drops 0 0] $y [lindex $drops 1 0] $y
        set xs [list [lindex $drops 0 0] [lindex $drops 1 0]]
        dict set track_span $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        dict set track_y $net $y
    }

    # Clock: bottom track, spine through the centre column, left vertical
    # and metal2 along the upper edge of the VDD rail to the reset devices
    lassign [pin $terminals MTAIL1 gate] x y
    wire metal1 clk [expr {$low_edge + $track_half}] $y_clk $x $y_clk
    wire metal1 clk $x $y_clk $x $y
    foreach device {MTAIL1 MCKN MCKP} {
        via1 clk {*}[pin $terminals $device gate]
    }
    wire metal2 clk $x $y $x [lindex [pin $terminals MCKP gate] 1]
    via1 clk $x_clk $y_clk
    wire metal2 clk $x_clk $y_clk $x_clk $y_reset
    set reset_xs {}
    foreach device {MRSTN MRSTP} {
        lassign [pin $terminals $device gate] x y
        via1 clk $x $y
        wire metal2 clk $x $y $x $y_reset
        lappend reset_xs $x
    }
    wire metal2 clk $x_clk $y_reset [tcl::mathfunc::max {*}$reset_xs] $y_reset

    # fn and fp: first stage bus, a vertical through the latch reset gate to
    # the keeper's drain, and a crossing track to the other keeper's gate
    foreach pair {MINP MINN} switch {MSWP MSWN} reset {MRSTN MRSTP} \
            keeper {MCN MCP} other {MCP MCN} release {MRP MRN} \
            net {fn fp} sign {-1 1} y_cross [list $y_fn $y_fp] {
        set form [dict get $placed $pair]
        set columns [lmap column [dict get $form drain] {expr {[dict get $form x] + $column}}]
        set bus_y  [lindex [pin $terminals $pair drain] 1]
        set bus_y1 [expr {$bus_y - $rule(bus_height) / 2}]
        set bus_y2 [expr {$bus_y + $rule(bus_height) / 2}]
        lassign [pin $terminals $switch gate] switch_x switch_y
        set x [expr {$sign * $x_drain}]
        set xs [concat $columns $x $switch_x]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $track_half}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $track_half}]
        rect metal1 $x1 $bus_y1 $x2 $bus_y2
        record metal1 $net $x1 $bus_y1 $x2 $bus_y2
        drop $net $switch_x $rule(stripe_half) $switch_y $bus_y

        # A gate row or pad of the switch just below the bus is filled up
        # to it
        set switch_form [dict get $placed $switch]
        set switch_rows [dict get $switch_form bars]
        set pad_x [dict get $switch_form pad_x]
        lappend switch_rows [list [expr {$pad_x - $rule(pad_size) / 2}] - \
            [expr {$pad_x + $rule(pad_size) / 2}] [lindex $switch_rows 0 3]]
        foreach gate_bar $switch_rows {
            lassign $gate_bar bar_x1 - bar_x2 bar_y2
            set bar_x1 [expr {max($x1, [dict get $switch_form x] + $bar_x1)}]
            set bar_x2 [expr {min($x2, [dict get $switch_form x] + $bar_x2)}]
            set bar_y2 [expr {[dict get $switch_form y] + $bar_y2}]
            if {$bar_x1 < $bar_x2 && $bar_y2 < $bus_y1 && $bus_y1 - $bar_y2 < $rule(metal_space)} {
                rect metal1 $bar_x1 $bar_y2 $bar_x2 $bus_y1
                record metal1 $net $bar_x1 $bar_y2 $bar_x2 $bus_y1
            }
        }

        # A bus via within a via pitch of the vertical shares one via with it
        set pitch [expr {$rule(via_size) + $rule(metal_space)}]
        foreach column $columns {
            if {$column != $x && abs($column - $x) < $pitch} {
                via_row $net [expr {min($column, $x)}] [expr {max($column, $x)}] $bus_y
            }
        }

        lassign [pin $terminals $keeper drain] keeper_x keeper_y
        lassign [pin $terminals $release gate] release_x release_y
        if {$keeper_x != $x || $release_x != $x} {
            fail "devices $keeper and $release: their pins are off the $net vertical"
        }
        stub $net $x $bus_y $keeper_y
        foreach y [list $y_cross $release_y $y_ln] {
            via1 $net $x $y
        }
        track $net $y_ln [list [list $x $y_ln] [pin $terminals $reset drain]]

        lassign [pin $terminals $other gate] other_x other_y
        wire metal1 $net $x $y_cross $other_x $y_cross
        stub $net $other_x $y_cross $other_y
        dict set probe_x $net [expr {($x + $other_x) / 2}]
    }

    # lp and ln: local track on their own side, crossing track to the gates
    # of the other side. The crossing joins the innermost local stub that
    # passes its track already, so that no new stub runs beside another.
    set local {{MRP drain} {MOPN gate} {MLN1 drain} {MLP1 drain} {MOPP gate}}
    set other {{MLN2 gate} {MLP2 gate}}
    foreach net {lp ln} side {left right} y_cross [list $y_lp $y_ln] {
        if {$side eq "right"} {
            set local [lmap item $local {lreplace $item 0 0 [partner_of [lindex $item 0]]}]
            set other {{MLN1 gate} {MLP1 gate}}
        }
        set local_pins [lmap item $local {pin $terminals {*}$item}]
        set span [track $net $y_local $local_pins]
        set sign [expr {$y_cross > $y_local ? 1 : -1}]
        set passing {}
        foreach pin $local_pins {
            if {([lindex $pin 1] - $y_cross) * $sign > 0} {
                lappend passing [lindex $pin 0]
            }
        }
        if {$passing eq {}} {
            fail "net $net: no local stub passes its crossing track"
        }
        set join [expr {$side eq "left" ? [tcl::mathfunc::max {*}$passing] \
            : [tcl::mathfunc::min {*}$passing]}]
        track $net $y_cross [concat [list [list $join $y_local]] \
            [lmap item $other {pin $terminals {*}$item}]]
        dict set probe_x $net [expr {([lindex $span 0] + [lindex $span 1]) / 2}]
    }

    # Outputs to their edges
    foreach net {outp_b outn_b} devices {{MOPN MOPP} {MONN MONP}} edge [list $low_edge $high_edge] {
        set span [track $net $y_out [lmap device $devices {pin $terminals $device drain}]]
        set end [expr {$edge < 0 ? [lindex $span 0] : [lindex $span 1]}]
        wire metal1 $net $end $y_out [expr {$edge + ($edge < 0 ? $track_half : -$track_half)}] $y_out
    }

    # clkb: inverter drains to the gate pad of the second stage tail. The
    # metal2 jog is as tall as the via pads it joins, so that it leaves no
    # notch; a drain on a bus has no via of its own.
    lassign [pin $terminals MTAIL2 gate] gate_x y_clkb
    lassign [pin $terminals MCKN drain] x y
    lassign [pin $terminals MCKP drain] drain_x drain_y
    set via_half [expr {$rule(via_size) / 2}]
    via1 clkb $x $y
    via1 clkb $drain_x $drain_y
    wire metal2 clkb $x $y $x $drain_y
    set jog [list [expr {min($x, $drain_x) - $via_half}] [expr {$drain_y - $rule(via_pad)}] \
        [expr {max($x, $drain_x) + $via_half}] [expr {$drain_y + $rule(via_pad)}]]
    rect metal2 {*}$jog
    record metal2 clkb {*}$jog
    drop clkb $drain_x $rule(via_pad) $drain_y $y_clkb

    # The equaliser's gate rises on the axis to the second stage tail's
    # gate row, clear of sn and sp in equal measure
    lassign [pin $terminals MEQ gate] equaliser_x equaliser_y
    via1 clkb $equaliser_x $equaliser_y
    wire metal2 clkb $equaliser_x $equaliser_y $equaliser_x $y_clkb
    via1 clkb $equaliser_x $y_clkb
    set xs [list $drain_x $gate_x $equaliser_x]
    wire metal1 clkb [tcl::mathfunc::min {*}$xs] $y_clkb [tcl::mathfunc::max {*}$xs] $y_clkb

    # sn and sp: mirror verticals from their tracks past the first stage,
    # a metal1 jog midway between the fn and fp tracks, and a rise to the
    # equaliser. Each vertical stands where the other net's track has ended,
    # and the clock spine crosses the jogs on metal2.
    set y_jog [expr {($y_fn + $y_fp) / 2}]
    set legs {}
    foreach net {sn sp} terminal {drain source} sign {-1 1} {
        lassign [pin $terminals MEQ $terminal] pin_x pin_y
        set rise_x [expr {$sign * max(abs($pin_x), $rule(via_pad) + $rule(metal_space) / 2)}]
        lappend legs [list $net $sign [dict get $track_y $net] $rise_x $pin_x $pin_y]
    }
    set x_rise ""
    for {set x $rule(via_pad)} {$x < $high_edge} {incr x} {
        set clear 1
        foreach leg $legs {
            lassign $leg net sign y rise_x pin_x pin_y
            lassign [dict get $track_span $net] span_x1 span_x2
            set leg_x [expr {$sign * $x}]
            if {$leg_x < $span_x1 || $leg_x > $span_x2
                    || ![clear_of [leg_shapes $leg_x $y $y_jog $rise_x $pin_x $pin_y] $net]} {
                set clear 0
                break
            }
        }
        if {$clear} {
            set x_rise $x
            break
        }
    }
    if {$x_rise eq ""} {
        fail "device MEQ: no free column for the sn and sp verticals"
    }
    foreach leg $legs {
        lassign $leg net sign y rise_x pin_x pin_y
        set x [expr {$sign * $x_rise}]
        wire metal2 $net $x $y $x $y_jog
        via1 $net $x $y_jog
        wire metal1 $net $x $y_jog $rise_x $y_jog
        via1 $net $rise_x $y_jog
        wire metal2 $net $rise_x $y_jog $rise_x $pin_y
        via1 $net $rise_x $pin_y
        wire metal1 $net $rise_x $pin_y $pin_x $pin_y
    }

    # top: second stage sources on metal2 along the lower edge of the VDD
    # rail. A pin on a bus has no via of its own, so each pin gets one.
    set xs {}
    foreach {device terminal} {MLP1 source MTAIL2 drain MLP2 source} {
        foreach pin [dict get $terminals $device $terminal] {
            lassign $pin x y
            via1 top $x $y
            wire metal2 top $x $y $x $y_top
            lappend xs $x
        }
    }
    wire metal2 top [tcl::mathfunc::min {*}$xs] $y_top [tcl::mathfunc::max {*}$xs] $y_top

    # VSS shields on both edges keep the clock vertical away from fn; they
    # also join the rails of the NMOS rows on metal, not only through the
    # substrate
    set shield_top [expr {$y_vdd - $rail_half - $rule(metal_space) - $rule(via_pad)}]
    foreach x [list $x_shield [expr {-$x_shield}]] {
        foreach y [list $y_vss $y_guard $y_mid] {
            via1 vss $x $y
        }
        wire metal2 vss $x $y_vss $x $shield_top
    }
    wire metal1 vss $x_shield $y_guard [expr {-$x_shield}] $y_guard

    # Rails with their taps
    foreach y [list $y_vss $y_mid $y_vdd] type {p p n} net {vss vss vdd} {
        rect metal1 $low_edge [expr {$y - $rail_half}] $high_edge [expr {$y + $rail_half}]
        record metal1 $net $low_edge [expr {$y - $rail_half}] $high_edge [expr {$y + $rail_half}]
        draw_tap $low_edge $high_edge $y $type
    }

    # One n-well over the PMOS row and the n-taps
    rect nwell $low_edge $well_low $high_edge $top
    check_wires

    # Flat cell with pins and probe labels
    flatten comparator
    load comparator
    set pin_y [dict create \
        CLK     $y_clk \
        INP     [lindex [pin $terminals MINP gate] 1] \
        INN     [lindex [pin $terminals MINN gate] 1] \
        OUTP_B  $y_out \
        OUTN_B  $y_out \
        VDD     $y_vdd \
        VSS     $y_vss]
    set pin_edge [dict create CLK left INP left INN right OUTP_B left OUTN_B right]
    foreach {name port class use edge} $pins {
        if {[dict exists $pin_edge $name] && [dict get $pin_edge $name] ne $edge} {
            fail "pin $name: the floorplan brings it out on the [dict get $pin_edge $name] edge"
        }
        set x [expr {$edge eq "right" ? $high_edge - $rule(edge_margin) \
            : $low_edge + $rule(edge_margin)}]
        label_at $name $x [dict get $pin_y $name]
        port make $port
        port $name class $class
        port $name use $use
    }
    set probe_y [dict create fn $y_fn fp $y_fp lp $y_local ln $y_local]
    foreach net $probes {
        label_at $net [dict get $probe_x $net] [dict get $probe_y $net]
    }

    save_in $out_dir comparator
    gds write [file join $out_dir comparator.gds]
    file delete -force $scratch

    set width  [expr {($high_edge - $low_edge) / 200.0}]
    set height [expr {$top / 200.0}]
    puts "comparator.tcl: wrote $out_dir/comparator.mag and .gds, $width x $height um"
}

}

if {[catch {comparator::build} message]} {
    puts stderr "comparator.tcl: $message"
    exit 1
}
exit 0
