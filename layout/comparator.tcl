# ------------------------------------------------------------------------------
# comparator.tcl  Magic layout generator of the comparator
# ------------------------------------------------------------------------------

# Library and size reader
set layout_dir [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $layout_dir] lib]
package require karlatch::schematic
foreach part {rules sizes shapes devices rows} {
    source [file join $layout_dir lib $part.tcl]
}
set layout::program comparator.tcl

namespace eval comparator {

namespace import ::layout::*
namespace upvar ::layout rule rule
variable root [file dirname $::layout_dir]

# ==============================================================================
# Circuit
# ==============================================================================

source [file join $root layout circuit.tcl]

# Internal nets labelled for probes
variable probes {fn fp lp ln}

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
    MOPR   MONR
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

# The output reset device stands above the short finger of the output PMOS
# in its column, so that the row keeps its width. Its drain runs down over
# the host's drain column and the host's source ends on its source. The
# reset gate row lies on top, below the clock track above the VDD rail.

#    device  host  pad    gate   drain  source  drain columns
variable stacks {
    {MOPR    MOPP  right  top    down   up      even}
}

# ==============================================================================
# Floorplan rules
# ==============================================================================

# Track pitches in internal units; the wide pitches keep the critical nets
# apart
set rule(low_pitch)       80
set rule(metal2_pitch)    100
set rule(cross_pitch)     200
set rule(latch_pitch)     100
set rule(vertical_gap)    90

# Poly ends of a stacked device and its host 0.21 um apart
set rule(stack_space)     42

# ==============================================================================
# Routing
# ==============================================================================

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

# ==============================================================================
# Build
# ==============================================================================

proc build {} {
    variable rule
    variable root
    variable circuit
    variable partners
    variable pins
    variable probes
    variable stacks

    # Paths
    set sizes_path [file join $root design comparator sizes.tcl]
    if {[info exists ::env(KARLATCH_SIZES)] && $::env(KARLATCH_SIZES) ne ""} {
        set sizes_path $::env(KARLATCH_SIZES)
    }
    set out_dir [file join $root build layout]
    if {[info exists ::env(KARLATCH_LAYOUT_DIR)] && $::env(KARLATCH_LAYOUT_DIR) ne ""} {
        set out_dir $::env(KARLATCH_LAYOUT_DIR)
    }
    set sizes [karlatch::schematic::read_sizes $sizes_path]
    set devices [check_sizes $sizes_path $sizes $circuit]
    if {[dict get $devices MEQ nf] != 1} {
        error "$sizes_path: device MEQ: nf [dict get $devices MEQ nf] is not drawn; the\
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

    # A host keeps its gate row on the pad side only, so that the stacked
    # device above it faces a bare poly end.
    set hosts {}
    foreach stack $stacks {
        set host [lindex $stack 1]
        lappend hosts $host [partner_of $partners $host]
    }
    set geometry [dict create]
    foreach row $rows {
        foreach entry [entries $row $partners] {
            lassign $entry device pad gate
            dict set geometry $device [draw_device $device [dict get $devices $device] \
                $gate $scratch [expr {$device in $hosts}]]
        }
    }
    foreach stack $stacks {
        set entry [lreplace $stack 1 1]
        lassign $entry device pad gate
        foreach name [list $device [partner_of $partners $device]] {
            dict set geometry $name [draw_device $name [dict get $devices $name] $gate $scratch]
        }
    }
    if {[dict size $geometry] != [dict size $devices]} {
        error "the floorplan places [dict size $geometry] of [dict size $devices] devices"
    }

    # Rows; the clock spine runs up through the gate pads of the centre column.
    # The equaliser stays on the axis so that sn and sp reach it in mirror
    # image. Where the inverter under the spine would come too near it, the
    # tail's gate pad moves out and takes the spine and the inverter along.
    lassign $rows first latch pmos
    lassign [dict get $latch centre] inverter_entry equaliser_entry
    set inverter  [orient $inverter_entry [dict get $geometry MCKN] 0]
    set equaliser [orient $equaliser_entry [dict get $geometry MEQ] 0]
    set spine_max [expr {[dict get $equaliser left] - $rule(row_gap) \
        - [dict get $inverter right] + [dict get $inverter pad_x]}]
    set tail_entry [lindex [dict get $first centre] 0]
    set tail [orient $tail_entry [dict get $geometry MTAIL1] 0]
    if {[dict get $tail pad_x] > $spine_max} {
        lappend tail_entry [expr {$rule(gate_offset) + [dict get $tail pad_x] - $spine_max}]
        dict set first centre [list $tail_entry]
        set tail [orient $tail_entry [dict get $geometry MTAIL1] 0]
    }
    set spine [dict get $tail pad_x]
    lassign [place_row $first $partners $geometry [dict create MTAIL1 0] {} {} {}] first_placed
    lassign [dict get $pmos centre] clock_entry well_entry
    set clock [orient $clock_entry [dict get $geometry MCKP] 0]
    set well  [orient $well_entry [dict get $geometry MTAIL2] 0]
    set clock_x [expr {$spine - [dict get $clock pad_x]}]
    set well_x [expr {$clock_x + [dict get $clock right] + $rule(row_gap) - [dict get $well left]}]
    set inverter_x [expr {$spine - [dict get $inverter pad_x]}]
    set anchors [dict get $latch anchors]

    # The PMOS row spreads until the latch row aligned under it fits
    set push [dict create]
    for {set attempt 0} {1} {incr attempt} {
        lassign [place_row $pmos $partners $geometry [dict create MCKP $clock_x MTAIL2 $well_x] \
            $push {} {}] pmos_placed
        lassign [place_row $latch $partners $geometry \
            [dict create MCKN $inverter_x MEQ 0] {} \
            $anchors $pmos_placed] latch_placed overlap
        if {[dict size $overlap] == 0} {
            break
        }
        if {$attempt > 20} {
            error "the latch row does not fit under the PMOS row: [dict keys $overlap]"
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
            error "the latch row does not fit under the PMOS row: [dict keys $overlap]"
        }
    }
    set rails {vss down vdd up}
    set first_placed [destinations $first_placed $devices $rails tail]
    set latch_placed [destinations $latch_placed $devices $rails {}]
    set pmos_placed  [destinations $pmos_placed $devices $rails {}]

    # Stacked devices: first drain columns aligned, poly ends a space apart.
    # The host's source stops at a joint in the gap, and the stacked drain
    # runs down over the host's drain column.
    set stack_placed [dict create]
    set stack_joints {}
    set stack_rise {}
    foreach stack $stacks {
        set entry [lreplace $stack 1 1]
        set device [lindex $stack 0]
        set host [lindex $stack 1]
        set host_shape [dict get $geometry $host]
        set shape [dict get $geometry $device]
        if {[llength [dict get $host_shape columns]] != 2} {
            error "device $device: its host $host has more than one finger"
        }
        if {[dict get $host_shape row_up] > 0 || [dict get $shape row_down] > 0} {
            error "device $device: a gate row lies between it and its host $host"
        }
        set rise [expr {[dict get $host_shape kit_y2] + $rule(stack_space) - [dict get $shape kit_y1]}]
        set joint [expr {([dict get $host_shape end_up] + $rise - [dict get $shape end_down]) / 2}]
        lappend stack_rise $rise
        foreach name [list $device [partner_of $partners $device]] \
                host_name [list $host [partner_of $partners $host]] mirror {0 1} {
            set host_form [dict get $pmos_placed $host_name]
            set form [orient [lreplace $entry 0 0 $name] $shape $mirror]
            dict set form x [expr {[dict get $host_form x] + [offset $host_form drain] \
                - [offset $form drain]}]
            dict set form rise $rise
            dict set stack_placed $name $form
            dict set pmos_placed $host_name source_to stripe
            dict set pmos_placed $host_name source_pin $joint
            lappend stack_joints [list $name $host_name $joint]
        }
    }
    set stack_placed [destinations $stack_placed $devices $rails {}]
    dict for {device form} $stack_placed {
        dict set stack_placed $device drain_to stripe
        dict set stack_placed $device drain_pin [dict get $form rise]
    }

    # fn and fp rise on verticals through the drain and the gate pad of the
    # cross-coupled PMOS pair
    set keeper  [dict get $pmos_placed MCN]
    set x_drain [expr {-([dict get $keeper x] + [offset $keeper drain])}]
    set x_gate  [expr {-([dict get $keeper x] + [dict get $keeper pad_x])}]
    if {$x_gate - $x_drain < $rule(vertical_gap)} {
        error "device MCN: its drain lies too near its gate pad for the fn vertical"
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
    if {[dict size $stack_placed] > 0} {
        lassign [row_extent $stack_placed $geometry] - stack_upper
        set upper [expr {max($upper, [tcl::mathfunc::max {*}$stack_rise] + $stack_upper)}]
    }
    set y3         [expr {$y_ln + $track_half + $rule(metal_space) - $lower}]
    set y_vdd      [expr {$y3 + $upper + $rule(metal_space) + $track_half + $rail_half}]
    set y_top      [expr {$y_vdd - $rail_half}]
    set y_reset    [expr {$y_vdd + $rail_half}]
    set top        [expr {$y_vdd + $rail_half + $rule(rail_margin)}]

    # A first row that reaches too far from both rails gets a tap column
    # beyond each outer device, from rail to rail
    set tap_xs {}
    set outer 0
    set far 0
    dict for {device form} $first_placed {
        set shape [dict get $geometry $device]
        set outer [expr {min($outer, [dict get $form x] + [dict get $form left])}]
        set low  [expr {max($y1 + [dict get $shape kit_y1], $y_vss + $rule(tap_reach))}]
        set high [expr {min($y1 + [dict get $shape kit_y2], $y_mid - $rule(tap_reach))}]
        if {$low < $high} {
            set far 1
        }
    }
    if {$far} {
        set x_tap [expr {$outer - $rule(row_gap) - $rule(tap_half)}]
        if {-$x_tap > $rule(tap_reach)} {
            error "the first row is too wide for the latch-up reach of its tap columns"
        }
        set tap_xs [list $x_tap [expr {-$x_tap}]]
        puts "comparator.tcl: tap columns at x = +/-[expr {-$x_tap / 200.0}] um beside the first row"
    }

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
    dict for {device form} $stack_placed {
        set shape [dict get $geometry $device]
        dict set form y [expr {$y3 + [dict get $form rise]}]
        dict set placed $device $form
        box values 0 0 0 0
        set flip [expr {[dict get $form mirror] ? "h" : "0"}]
        getcell [dict get $shape cell] $flip child 0 0 parent [dict get $form x] [dict get $form y]
        dict set terminals $device [draw_wiring $form $shape $y_vdd]
    }

    # Source joint of each stacked device and its host in the gap between
    # them
    foreach joint $stack_joints {
        lassign $joint device host joint_y
        set form [dict get $placed $device]
        set host_form [dict get $placed $host]
        set x [expr {[dict get $form x] + [dict get $form source]}]
        set host_x [expr {[dict get $host_form x] + [dict get $host_form source]}]
        set y [expr {$y3 + $joint_y}]
        set stripe [list [expr {$x - $rule(stripe_half)}] $y \
            [expr {$x + $rule(stripe_half)}] [dict get $form y]]
        rect metal1 {*}$stripe
        record metal1 vdd {*}$stripe
        if {$x != $host_x} {
            wire metal1 vdd $host_x $y $x $y
        }
    }

    # Outline; the clock rises beside the cell's left edge
    set inner [expr {-$x_gate - $track_half}]
    dict for {device form} $placed {
        set inner [expr {min($inner, [dict get $form x] + [dict get $form left])}]
    }
    foreach x $tap_xs {
        set inner [expr {min($inner, $x - $rule(tap_half))}]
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
    foreach device [concat {MRSTN MRSTP} [dict keys $stack_placed]] {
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
            error "devices $keeper and $release: their pins are off the $net vertical"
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
            set local [lmap item $local {
                lreplace $item 0 0 [partner_of $partners [lindex $item 0]]
            }]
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
            error "net $net: no local stub passes its crossing track"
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
    lassign [pin $terminals MTAIL2 gate] gate_x gate_y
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

    # The clkb track may not run above the PMOS drain's via, where the
    # inverter's own gate row lies. A tail with fingers about as short as the
    # inverter's has its gate pad that high, so the pad drops to the track.
    set y_clkb [expr {min($gate_y, $drain_y)}]
    drop clkb $drain_x $rule(via_pad) $drain_y $y_clkb
    if {$gate_y > $y_clkb} {
        drop clkb $gate_x [expr {$rule(pad_size) / 2}] $gate_y $y_clkb
    }

    # The equaliser's gate rises on the axis to the clkb track, clear of sn
    # and sp in equal measure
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
    if {[lindex $legs 0 4] != -[lindex $legs 1 4]} {
        error "device MEQ: its sn and sp pins are no mirror images about the axis"
    }
    set x_rise ""
    for {set x $rule(via_pad)} {$x < $high_edge} {incr x} {
        set clear 1
        set planned {}
        foreach leg $legs {
            lassign $leg net sign y rise_x pin_x pin_y
            lassign [dict get $track_span $net] span_x1 span_x2
            set leg_x [expr {$sign * $x}]
            set shapes [leg_shapes $leg_x $y $y_jog $rise_x $pin_x $pin_y]
            if {$leg_x < $span_x1 || $leg_x > $span_x2 || ![clear_of $shapes $net $planned]} {
                set clear 0
                break
            }
            foreach shape $shapes {
                lappend planned [linsert $shape 1 $net]
            }
        }
        if {$clear} {
            set x_rise $x
            break
        }
    }
    if {$x_rise eq ""} {
        error "device MEQ: no free column for the sn and sp verticals"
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
    foreach x $tap_xs {
        draw_tap_column $x $y_vss $y_mid p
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
            error "pin $name: the floorplan brings it out on the\
                [dict get $pin_edge $name] edge"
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
