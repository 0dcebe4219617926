# ------------------------------------------------------------------------------
# offset.tcl  input-referred offset of the modified double-tail comparator
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require karlatch::tables
package require karlatch::schematic
package require karlatch::model

namespace eval karlatch::offset {
    namespace export context sensitivities sigma coefficients

    # pair, the device whose threshold is shifted, and its partner
    variable pairs {
        input    {MINP MINN}
        switch   {MSWN MSWP}
        control  {MCN  MCP}
        release  {MRP  MRN}
        latch_n  {MLN1 MLN2}
        latch_p  {MLP1 MLP2}
    }

    # other devices that the trajectory reads, and MEQ and the output reset
    # PMOS when the sizes hold them
    variable others {MTAIL1 MTAIL2 MRSTN MCKN MCKP MOPN MOPP}
    variable optional {MEQ MOPR}

    variable commons  {0.45 0.6 1.1}
    variable target   6.5

    # clock edge and the longest evaluation the trajectory follows, s
    variable edge     20e-12
    variable horizon  20e-9

    # time step: first and longest, s, the largest node move, V, and the
    # largest growth of a difference in one step
    variable first_step  1e-12
    variable longest     200e-12
    variable move        0.05
    variable growth      0.3

    # move of the node that sets most of a capacitance, V, after which it is
    # summed again, and twice that for the other nodes on it
    variable recharge    0.15

    # Where the latch outputs stay below the latch NMOS threshold (Vcm
    # 0.45 V), the latch PMOS pair regenerates on its own and the responses
    # end once the latch difference has grown e^7 times since its loop gain
    # turned positive, when later sources no longer count.
    variable settled     7.0

    # cached tables, curve sets, lines of bias and trajectories
    variable loaded      [dict create]
    variable curves      [dict create]
    variable lines       [dict create]
    variable solved      [dict create]
}

proc karlatch::offset::fail {message} {
    return -code error -errorcode {KARLATCH OFFSET} "offset: $message"
}

proc karlatch::offset::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# ==============================================================================
# Limits
# ==============================================================================

# Blocks of one kind ([[corner]] or [[spec]]) of a limits file, each a dict
# of its plain key = value lines.
proc karlatch::offset::blocks {file kind} {
    set text [karlatch::tables::slurp $file "limits file"]
    set found {}
    set marker "\[\[$kind\]\]"
    foreach block [lrange [split [string map [list $marker \x01] $text] \x01] 1 end] {
        set block [lindex [regexp -inline {^[^\[]*} $block] 0]
        set fields [dict create]
        foreach {line key value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(.*?)\s*$} $block] {
            dict set fields $key [string trim $value \"]
        }
        lappend found $fields
    }
    return $found
}

# Supply of every corner, as a dict of corner to vdd.
proc karlatch::offset::supplies {file} {
    set supplies [dict create]
    foreach corner [blocks $file corner] {
        foreach key {name vdd} {
            if {![dict exists $corner $key]} {
                fail "$file: a corner without $key"
            }
        }
        set vdd [dict get $corner vdd]
        if {![number $vdd] || $vdd <= 0} {
            fail "$file: corner [dict get $corner name]: vdd is not a positive number: $vdd"
        }
        dict set supplies [dict get $corner name] $vdd
    }
    if {[dict size $supplies] == 0} {
        fail "$file: no corners"
    }
    return $supplies
}

# Maximum of one spec row.
proc karlatch::offset::limit {file name} {
    foreach spec [blocks $file spec] {
        if {[dict exists $spec name] && [dict get $spec name] eq $name} {
            if {![dict exists $spec max] || ![number [dict get $spec max]]} {
                fail "$file: $name has no numeric max"
            }
            return [dict get $spec max]
        }
    }
    fail "$file: no spec $name"
}

# ==============================================================================
# Device curves
# ==============================================================================

# Curves of one device read once from its table: the drain and body axes, the
# gate grid and, per body and drain voltage, rows of id gm gds gmb and rows of
# vth cgg cgd cdd css cjd cjs qd per um, one a gate step. A row holds the
# values at its own gate voltage and at the next, so that one index fetches
# both ends of an interval.
proc karlatch::offset::curve_set {table l column} {
    variable curves
    set stamp [expr {[dict exists $table stamp] ? [dict get $table stamp] : {}}]
    set key [list [dict get $table file] $stamp $l $column]
    if {[dict exists $curves $key]} {
        return [dict get $curves $key]
    }

    set length [karlatch::tables::nearest $table sizes l 0 $l]
    set drains [karlatch::tables::axis $table 3]
    set bodies [karlatch::tables::axis $table 2]
    set small [lmap quantity {id gm gds gmb} {karlatch::tables::column $quantity}]
    set large [lmap quantity {vth cgg cgd cdd css cjd cjs qd} {karlatch::tables::column $quantity}]

    set gates {}
    set signal {}
    set charge {}
    foreach body $bodies {
        set signal_row {}
        set charge_row {}
        foreach drain $drains {
            set rows [karlatch::tables::curve $table sizes $length $column $body $drain]
            set grid [lmap row $rows {lindex $row 0}]
            if {$gates eq {}} {
                set gates $grid
            } elseif {$grid ne $gates} {
                fail "[dict get $table file]: gate voltages differ between curves"
            }
            foreach indices [list $small $large] name {signal_row charge_row} {
                set values [lmap row $rows {lmap index $indices {lindex $row $index}}]
                lappend $name [lmap low [lrange $values 0 end-1] high [lrange $values 1 end] {
                    concat $low $high
                }]
            }
        }
        lappend signal $signal_row
        lappend charge $charge_row
    }

    # the lookup steps straight to a gate index, so the grid must be even
    set count [llength $gates]
    if {$count < 2} {
        fail "[dict get $table file]: fewer than two gate voltages"
    }
    set start [lindex $gates 0]
    set step [expr {([lindex $gates end] - $start) / ($count - 1)}]
    for {set i 0} {$i < $count} {incr i} {
        if {abs([lindex $gates $i] - $start - $i * $step) > 1e-6} {
            fail "[dict get $table file]: gate voltages are not evenly spaced"
        }
    }

    set set [list $drains $bodies $start $step $count $signal $charge]
    dict set curves $key $set
    return $set
}

# Curve set, width and fingers of a device of the sizes.
proc karlatch::offset::device_curves {context name} {
    set sizes [dict get $context sizes]
    if {![dict exists $sizes $name]} {
        fail "no device $name in the sizes"
    }
    set entry [dict get $sizes $name]
    foreach key {model w l nf} {
        if {![dict exists $entry $key]} {
            fail "$name: no $key in the sizes"
        }
    }
    set model [dict get $entry model]
    if {![dict exists $context tables $model]} {
        fail "no table of $model for $name"
    }
    foreach key {w l nf} {
        if {![number [dict get $entry $key]] || [dict get $entry $key] <= 0} {
            fail "$name: $key is not a positive number: [dict get $entry $key]"
        }
    }
    set table [dict get $context tables $model]
    set w [dict get $entry w]
    set nf [dict get $entry nf]
    set finger [expr {$w / double($nf)}]

    set column [karlatch::model::width_column $table $finger]
    set stamp [expr {[dict exists $table stamp] ? [dict get $table stamp] : {}}]
    set key [list [dict get $table file] $stamp [dict get $entry l] $column $w $nf]
    return [list [curve_set $table [dict get $entry l] $column] $w $nf $key]
}

# id, gm and gds of a device along one line of bias, sampled once: the gate
# and the drain voltage are each either a fixed voltage or u, which runs from
# 0 to span in even steps. Returns {span step values}.
proc karlatch::offset::line {device gate drain span {points 120}} {
    variable lines
    set key [list [lindex $device 3] $gate $drain $span $points]
    if {[dict exists $lines $key]} {
        return [dict get $lines $key]
    }
    set step [expr {double($span) / $points}]
    set values {}
    for {set k 0} {$k <= $points} {incr k} {
        set u [expr {$k * $step}]
        set vgs [expr {$gate eq "u" ? $u : $gate}]
        set vds [expr {$drain eq "u" ? $u : $drain}]
        lappend values {*}[lrange [figures $device $vgs $vds 0] 0 2]
    }
    set result [list $span $step $values]
    dict set lines $key $result
    return $result
}

# id, gm and gds at u on a line, linear between its samples.
proc karlatch::offset::along {line u} {
    lassign $line span step values
    set x [expr {min($span, max(0.0, $u)) / $step}]
    set k [expr {min(int($x), int(round($span / $step)) - 1)}]
    set w [expr {$x - $k}]
    set base [expr {3 * $k}]
    lassign [lrange $values $base [expr {$base + 5}]] i0 g0 d0 i1 g1 d1
    list [expr {$i0 + $w * ($i1 - $i0)}] [expr {$g0 + $w * ($g1 - $g0)}] [expr {$d0 + $w * ($d1 - $d0)}]
}

# Lower index of the tabulated interval that holds value, and the fraction
# of the way across it, clamped to the ends of the axis.
proc karlatch::offset::interval {axis value} {
    set upper 1
    set last [expr {[llength $axis] - 1}]
    while {$upper < $last && [lindex $axis $upper] < $value} {incr upper}
    set low [lindex $axis [expr {$upper - 1}]]
    list [expr {$upper - 1}] [expr {min(1.0, max(0.0, ($value - $low) / ([lindex $axis $upper] - $low)))}]
}

# id, gm, gds and gmb of a whole device at VGS, VDS and VSB (VSG, VSD and VBS
# of a PMOS), linear between the tabulated voltages. Below the lowest drain
# voltage the channel is taken as a resistor: id and gm fall in proportion to
# VDS and gds is id over VDS there, so a switch in deep triode has the small
# gm that it really has. The sizer calls this some thousand times a corner,
# so the interpolation is written out.
proc karlatch::offset::figures {device vgs vds vsb} {
    lassign $device set width
    lassign $set drains bodies start step count signal
    if {$vds < 0 || $vsb < -1e-9} {
        fail [format "figures below 0 V: VDS %.4f V, VSB %.4f V" $vds $vsb]
    }
    set x [expr {($vgs - $start) / $step}]
    if {$x < -1e-6 || $x > $count - 1 + 1e-6} {
        fail [format "VGS %.4f V outside the table's %.3f to %.3f V" $vgs $start \
            [expr {$start + ($count - 1) * $step}]]
    }
    set i [expr {min($count - 2, max(0, int($x)))}]
    set u [expr {$x - $i}]

    # drain and body voltages around the bias
    set bottom [lindex $drains 0]
    set below [expr {$vds < $bottom}]
    set read [expr {$below ? $bottom : $vds}]
    if {$read > [lindex $drains end] + 1e-9 || $vsb > [lindex $bodies end] + 1e-9} {
        fail [format "VDS %.4f V or VSB %.4f V above the table's %s V and %s V" $vds $vsb \
            [lindex $drains end] [lindex $bodies end]]
    }

    # interval written out, as it is called here most
    set d1 1
    set last [expr {[llength $drains] - 1}]
    while {$d1 < $last && [lindex $drains $d1] < $read} {incr d1}
    set d0 [expr {$d1 - 1}]
    set low [lindex $drains $d0]
    set p [expr {min(1.0, max(0.0, ($read - $low) / ([lindex $drains $d1] - $low)))}]
    if {$vsb <= 0} {
        set b0 0
        set q 0.0
    } else {
        lassign [interval $bodies $vsb] b0 q
        set b1 [expr {$b0 + 1}]
    }

    lassign [lindex $signal $b0 $d0 $i] a0 a1 a2 a3 c0 c1 c2 c3
    lassign [lindex $signal $b0 $d1 $i] e0 e1 e2 e3 g0 g1 g2 g3
    set r [expr {(1 - $q) * (1 - $p)}]
    set s [expr {(1 - $q) * $p}]
    set id  [expr {$r * ($a0 + $u * ($c0 - $a0)) + $s * ($e0 + $u * ($g0 - $e0))}]
    set gm  [expr {$r * ($a1 + $u * ($c1 - $a1)) + $s * ($e1 + $u * ($g1 - $e1))}]
    set gds [expr {$r * ($a2 + $u * ($c2 - $a2)) + $s * ($e2 + $u * ($g2 - $e2))}]
    set gmb [expr {$r * ($a3 + $u * ($c3 - $a3)) + $s * ($e3 + $u * ($g3 - $e3))}]
    if {$q > 0} {
        lassign [lindex $signal $b1 $d0 $i] a0 a1 a2 a3 c0 c1 c2 c3
        lassign [lindex $signal $b1 $d1 $i] e0 e1 e2 e3 g0 g1 g2 g3
        set r [expr {$q * (1 - $p)}]
        set s [expr {$q * $p}]
        set id  [expr {$id  + $r * ($a0 + $u * ($c0 - $a0)) + $s * ($e0 + $u * ($g0 - $e0))}]
        set gm  [expr {$gm  + $r * ($a1 + $u * ($c1 - $a1)) + $s * ($e1 + $u * ($g1 - $e1))}]
        set gds [expr {$gds + $r * ($a2 + $u * ($c2 - $a2)) + $s * ($e2 + $u * ($g2 - $e2))}]
        set gmb [expr {$gmb + $r * ($a3 + $u * ($c3 - $a3)) + $s * ($e3 + $u * ($g3 - $e3))}]
    }
    if {$below} {
        set ratio [expr {$vds / $bottom * $width}]
        return [list [expr {$id * $ratio}] [expr {$gm * $ratio}] \
            [expr {$id / $bottom * $width}] [expr {$gmb * $ratio}]]
    }
    return [list [expr {$id * $width}] [expr {$gm * $width}] [expr {$gds * $width}] [expr {$gmb * $width}]]
}

# One of vth cgg cgd cdd css qd of a whole device, with the junctions of nf
# fingers shared as the delay model shares them. vth is per device, not per
# um. Drain voltages below the table's lowest are read there.
proc karlatch::offset::charge {device quantity vgs vds vsb} {
    lassign $device set width nf
    lassign $set drains bodies start step count signal rows
    switch -- $quantity {
        vth {set column 0; set junction -1}
        cgg {set column 1; set junction -1}
        cgd {set column 2; set junction -1}
        cdd {set column 3; set junction 5}
        css {set column 4; set junction 6}
        qd  {set column 7; set junction -1}
        default {fail "no quantity $quantity"}
    }
    set x [expr {max(0.0, min($count - 1, ($vgs - $start) / $step))}]
    set i [expr {min($count - 2, int($x))}]
    set u [expr {$x - $i}]
    set read [expr {max($vds, [lindex $drains 0])}]
    if {$read > [lindex $drains end] + 1e-9 || $vsb > [lindex $bodies end] + 1e-9 || $vsb < -1e-9} {
        fail [format "%s at VDS %.4f V and VSB %.4f V lies outside the table" $quantity $vds $vsb]
    }
    lassign [interval $drains $read] d0 p
    set d1 [expr {$d0 + 1}]
    if {$vsb <= 0} {
        set b0 0
        set q 0.0
    } else {
        lassign [interval $bodies $vsb] b0 q
    }
    set b1 [expr {$b0 + 1}]

    set value 0.0
    set share 0.0
    set high [expr {$column + 8}]
    foreach b [list $b0 $b1] wb [list [expr {1 - $q}] $q] {
        if {$wb == 0} continue
        foreach d [list $d0 $d1] wd [list [expr {1 - $p}] $p] {
            if {$wd == 0} continue
            set row [lindex $rows $b $d $i]
            set low [lindex $row $column]
            set value [expr {$value + $wb * $wd * ($low + $u * ([lindex $row $high] - $low))}]
            if {$junction >= 0} {
                set low [lindex $row $junction]
                set share [expr {$share + $wb * $wd * ($low + $u * ([lindex $row $junction+8] - $low))}]
            }
        }
    }
    switch -- $quantity {
        vth {return $value}
        cdd {set value [expr {$value - $share + $share * int(($nf + 1) / 2) / double($nf)}]}
        css {set value [expr {$value - $share + $share * int(($nf + 2) / 2) / double($nf)}]}
    }
    return [expr {$value * $width}]
}

# ==============================================================================
# Mismatch coefficients
# ==============================================================================

# The coefficient file of karlatch mismatch-fit as a dict of model to
# {vt A_VT beta A_beta}, A_VT in mV um and A_beta in % um, both per device.
proc karlatch::offset::coefficients {file} {
    set text [karlatch::tables::slurp $file "coefficient file"]
    set found [dict create]
    set header 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq {device a_vt_mv_um a_beta_pct_um}} {
            set header 1
            continue
        }
        if {!$header} {
            fail "$file: no column line before: $line"
        }
        if {[llength $fields] != 3} {
            fail "$file: unreadable line: $line"
        }
        lassign $fields model vt beta
        if {![number $vt] || $vt <= 0} {
            fail "$file: $model: A_VT is not a positive number: $vt"
        }
        if {![number $beta] || $beta < 0} {
            fail "$file: $model: A_beta is not a number of at least 0: $beta"
        }
        if {[dict exists $found $model]} {
            fail "$file: $model listed twice"
        }
        dict set found $model [dict create vt $vt beta $beta]
    }
    foreach model {nfet_01v8_lvt pfet_01v8_lvt} {
        if {![dict exists $found $model]} {
            fail "$file: no coefficients of $model"
        }
    }
    return $found
}

# ==============================================================================
# Context
# ==============================================================================

# A table read once per process. A file rewritten since is read again.
proc karlatch::offset::table {folder model corner} {
    variable loaded
    set file [file join $folder ${model}_$corner.tbl]
    set stamp {}
    if {[file exists $file]} {
        set stamp [list [file mtime $file] [file size $file]]
    }
    set key [list $file $stamp]
    if {![dict exists $loaded $key]} {
        set table [karlatch::tables::load $folder $model $corner]
        dict set table stamp $stamp
        dict set loaded $key $table
    }
    return [dict get $loaded $key]
}

# Context of one corner and common mode: sizes, tables, supply and the
# curves of every device that the model reads.
proc karlatch::offset::context {root corner vcm {sizes {}}} {
    if {$sizes eq ""} {
        set sizes [file join $root design comparator sizes.tcl]
    }
    set limits [file join $root signoff comparator.limits.toml]
    set supplies [supplies $limits]
    if {![dict exists $supplies $corner]} {
        fail "no corner $corner in $limits"
    }
    set vdd [dict get $supplies $corner]
    if {![number $vcm] || $vcm <= 0 || $vcm >= $vdd} {
        fail "common mode $vcm V lies outside 0 to $vdd V"
    }
    set entries [karlatch::schematic::read_sizes $sizes]
    set tables [dict create]
    foreach model {nfet_01v8_lvt pfet_01v8_lvt} {
        dict set tables $model [table [file join $root build tables] $model $corner]
    }
    set context [dict create corner $corner vcm $vcm vdd $vdd sizes $entries \
        tables $tables extra {}]
    dict set context devices [devices $context]
    dict set context lines [bias_lines $context]
    return $context
}

# Lines of bias of the devices whose bias follows one node: the control PMOS
# and the latch NMOS with gate and drain together, the latch tail and the
# first-stage tail fully on.
proc karlatch::offset::bias_lines {context} {
    dict with context {}
    set reach [lindex [dict get $devices MTAIL1] 0 1 end]
    dict create \
        control [line [dict get $devices MCN] u u $vdd] \
        down    [line [dict get $devices MLN1] u u $vdd] \
        supply  [line [dict get $devices MTAIL2] $vdd u $vdd] \
        tail    [line [dict get $devices MTAIL1] $vdd u $reach]
}

# Curves of every device that the model reads, keyed by name. Each must be
# of the polarity that its place in the circuit takes.
proc karlatch::offset::devices {context} {
    variable pairs
    variable others
    variable optional
    set names $others
    foreach {pair members} $pairs {
        lappend names {*}$members
    }
    foreach name $optional {
        if {[dict exists $context sizes $name]} {
            lappend names $name
        }
    }
    set devices [dict create]
    foreach name $names {
        if {![dict exists $context sizes $name]} {
            fail "no device $name in the sizes"
        }
        set wanted [expr {$name in {MCN MCP MLP1 MLP2 MTAIL2 MRSTN MCKP MOPP MOPR} ?
            "pfet_01v8_lvt" : "nfet_01v8_lvt"}]
        set model [dict get $context sizes $name model]
        if {$model ne $wanted} {
            fail "$name is $model, the circuit takes $wanted"
        }
        dict set devices $name [device_curves $context $name]
    }
    return $devices
}

proc karlatch::offset::wiring {context node} {
    if {![dict exists $context extra $node]} {
        return 0.0
    }
    return [dict get $context extra $node]
}

# ==============================================================================
# Start of evaluation
# ==============================================================================

# Reset state: the input sources where MINP carries what MTAIL1 leaks (the
# tables' top body voltage at most), and the latch top node where the
# leakage of MTAIL2 meets the latch PMOS pair.
proc karlatch::offset::reset_state {context} {
    dict with context {}
    set input [dict get $devices MINP]
    set reach [lindex $input 0 1 end]
    set top [expr {min($vcm, $reach)}]
    set source [karlatch::model::solve [list apply {{devices vdd vcm v} {
        expr {[lindex [karlatch::offset::figures [dict get $devices MTAIL1] 0 $v 0] 0] -
            [lindex [karlatch::offset::figures [dict get $devices MINP] \
                [expr {$vcm - $v}] [expr {$vdd - $v}] $v] 0]}
    }} $devices $vdd $vcm] 0.0 $top 11]

    set latch [karlatch::model::solve [list apply {{devices vdd reach v} {
        set body [expr {min($reach, $vdd - $v)}]
        expr {2 * [lindex [karlatch::offset::figures [dict get $devices MLP1] $v $v $body] 0] -
            [lindex [karlatch::offset::figures [dict get $devices MTAIL2] 0 [expr {$vdd - $v}] 0] 0]}
    }} $devices $vdd $reach] 0.0 [expr {$vdd / 2}] 11]
    return [list $source $latch]
}

# Charge that the reset PMOS puts on fn as its gate rises over a fast edge:
# half its channel charge and its whole overlap step, as the delay model
# takes it in that limit.
proc karlatch::offset::injection {device vdd} {
    set off [charge $device cgg 0 0.05 0]
    set steps 6
    set sum 0.0
    for {set k 0} {$k <= $steps} {incr k} {
        set weight [expr {$k == 0 || $k == $steps ? 1 : ($k % 2 ? 4 : 2)}]
        set value [charge $device cgg [expr {$vdd * $k / $steps}] 0.05 0]
        set sum [expr {$sum + $weight * max(0.0, $value - $off)}]
    }
    set channel [expr {$sum * $vdd / $steps / 3}]
    return [expr {$channel / 2 + [charge $device cgd 0 0.05 0] * $vdd}]
}

# Time from the start of the clock edge until clkb has fallen halfway, which
# turns MEQ off and MTAIL2 on.
proc karlatch::offset::inverter_delay {context top} {
    variable edge
    dict with context {}
    set half [expr {$vdd / 2}]
    set load [expr {[charge [dict get $devices MTAIL2] cgg $half [expr {$vdd - $top}] 0] +
        [charge [dict get $devices MCKN] cdd $vdd $half 0] +
        [charge [dict get $devices MCKP] cdd 0 $half 0]}]
    if {[dict exists $devices MEQ]} {
        set load [expr {$load + [charge [dict get $devices MEQ] cgg $half 0.05 0]}]
    }
    set pull [lindex [figures [dict get $devices MCKN] $vdd $half 0] 0]
    if {$pull <= 0} {
        fail "MCKN carries no current"
    }
    return [expr {$edge / 2 + $load * $half / $pull}]
}

# Capacitances of the first stage at a bias: fn, its coupling to fp, the
# source node sn and the gate of MSWP on fn.
proc karlatch::offset::first_capacitance {context fn sn vt l} {
    dict with context {}
    set high [expr {min($fn, $vdd)}]
    set fall [expr {$vdd - $high}]
    set below [expr {max(0.0, $sn - $vt)}]
    set swp [charge [dict get $devices MSWP] cgg [expr {$high - $vt}] $below $vt]
    set node [expr {
        [charge [dict get $devices MINP] cdd [expr {max(0.0, $vcm - $sn)}] [expr {max(0.0, $high - $sn)}] $sn] +
        [charge [dict get $devices MRSTN] cdd 0 [expr {max(0.05, $fall)}] 0] +
        [charge [dict get $devices MRP] cgg $high $l 0] +
        [charge [dict get $devices MCN] cdd $fall $fall 0] +
        [charge [dict get $devices MCP] cgg $fall $fall 0] + $swp + [wiring $context fn]}]
    set cross [expr {[charge [dict get $devices MCN] cgd $fall $fall 0] +
        [charge [dict get $devices MCP] cgd $fall $fall 0] + [wiring $context fn-fp]}]
    set source [expr {
        [charge [dict get $devices MINP] css [expr {max(0.0, $vcm - $sn)}] [expr {max(0.0, $high - $sn)}] $sn] +
        [charge [dict get $devices MSWN] cdd [expr {$high - $vt}] $below $vt] + [wiring $context sn]}]
    if {[dict exists $devices MEQ]} {
        set source [expr {$source + [charge [dict get $devices MEQ] cdd 0 0.05 0]}]
    }
    return [list $node $cross $source $swp]
}

# Capacitances of a latch output at a bias: lp and its coupling to ln.
proc karlatch::offset::latch_capacitance {context fn l top} {
    dict with context {}
    set high [expr {min($fn, $vdd)}]
    set reach [lindex [dict get $devices MLP1] 0 1 end]
    set up [expr {max(0.0, $top - $l)}]
    set body [expr {min($reach, $vdd - $top)}]
    set node [expr {
        [charge [dict get $devices MLP1] cdd $up $up $body] +
        [charge [dict get $devices MLN1] cdd $l $l 0] +
        [charge [dict get $devices MRP] cdd $high $l 0] +
        [charge [dict get $devices MLP2] cgg $up $up $body] +
        [charge [dict get $devices MLN2] cgg $l $l 0] +
        [charge [dict get $devices MOPN] cgg $l $vdd 0] +
        [charge [dict get $devices MOPP] cgg [expr {$vdd - $l}] 0.05 0] + [wiring $context lp]}]
    set cross [expr {
        [charge [dict get $devices MLP1] cgd $up $up $body] +
        [charge [dict get $devices MLP2] cgd $up $up $body] +
        [charge [dict get $devices MLN1] cgd $l $l 0] +
        [charge [dict get $devices MLN2] cgd $l $l 0] + [wiring $context lp-ln]}]
    return [list $node $cross]
}

# ==============================================================================
# Trajectory
# ==============================================================================

# The threshold sensitivity of the switch in a half circuit whose tail node
# is held: the switch and the input device share the branch current through
# the source node, so the switch acts through the drop it leaves there.
proc karlatch::offset::switch_ratio {gm_switch gds_switch gm_input gmb_input gds_input} {
    if {$gds_switch <= 0 || $gm_input <= 0} {
        fail "switch ratio: gds of the switch and gm of the input must be positive"
    }
    return [expr {$gm_switch * ($gm_input + $gmb_input + $gds_input) / ($gds_switch * $gm_input)}]
}

# Moves of two coupled nodes over a step dt, from their net currents f, the
# derivatives j of the currents by the node voltages, their capacitances c,
# and the currents and moves of the last step. The step is implicit in the
# whole Jacobian, so two stiff nodes that feed each other do not ring, and
# the drift of the currents with the other nodes is taken from the last
# step. Its weight theta follows the exponential integrator of one node,
# 1/2 for a slow node and 1 for a stiff one, which keeps the lag of a stiff
# node behind its moving balance right and the step of second order.
proc karlatch::offset::advance {f1 f2 j11 j12 j21 j22 c1 c2 previous last dt previous_dt} {
    set drift1 0.0
    set drift2 0.0
    if {$previous ne ""} {
        lassign $previous p1 p2
        lassign $last m1 m2
        set drift1 [expr {($f1 - $p1 - $j11 * $m1 - $j12 * $m2) / $previous_dt}]
        set drift2 [expr {($f2 - $p2 - $j21 * $m1 - $j22 * $m2) / $previous_dt}]
    }
    set h [expr {max(-$j11 * $dt / $c1, -$j22 * $dt / $c2)}]
    set theta [expr {$h < 1e-3 ? 0.5 : (1 / ((1 - exp(-$h)) / $h) - 1) / $h}]
    set r1 [expr {$f1 + $theta * $drift1 * $dt}]
    set r2 [expr {$f2 + $theta * $drift2 * $dt}]
    set a11 [expr {$c1 / $dt - $theta * $j11}]
    set a12 [expr {-$theta * $j12}]
    set a21 [expr {-$theta * $j21}]
    set a22 [expr {$c2 / $dt - $theta * $j22}]
    set determinant [expr {$a11 * $a22 - $a12 * $a21}]
    list [expr {($r1 * $a22 - $a12 * $r2) / $determinant}] [expr {($a11 * $r2 - $a21 * $r1) / $determinant}]
}

# The balanced comparator from the clock edge to the start of regeneration,
# and beside it the response of the fn-fp difference (x), the sn-sp
# difference (z) and the lp-ln difference (y) to the input and to each
# shifted device, linearised about the balanced nodes. Returns the final
# responses and the figures of the causes.
proc karlatch::offset::trajectory {context} {
    variable solved
    variable edge
    variable horizon
    variable first_step
    variable longest
    variable move
    variable growth
    variable recharge
    variable settled

    # a sizer asks for many candidates, so the cache is dropped once it is large
    if {[dict size $solved] > 1000} {
        set solved [dict create]
    }
    set follow [expr {[dict exists $context follow] ? [dict get $context follow] : {}}]
    set record [expr {[dict exists $context record] && [dict get $context record]}]
    set key [list [dict get $context corner] [dict get $context vcm] [dict get $context vdd] \
        [dict get $context sizes] [dict get $context extra] $follow $record \
        [lmap {model table} [dict get $context tables] {
            list [dict get $table file] [expr {[dict exists $table stamp] ? [dict get $table stamp] : {}}]
        }]]
    if {[dict exists $solved $key]} {
        return [dict get $solved $key]
    }

    dict with context {}
    foreach {name role} {MINP input MSWN switch MTAIL1 tail MCN control MLP1 up MRP release
            MLN1 down MTAIL2 supply} {
        set $role [dict get $devices $name]
    }
    foreach {name line} $lines {
        set ${name}_line $line
    }
    lassign [lindex $input 0] drains bodies start step count
    set gate_top [expr {$start + ($count - 1) * $step}]
    set drain_top [lindex $drains end]
    set reach [lindex $bodies end]

    # start of evaluation
    set vthn [charge $down vth 0.6 0.6 0]
    lassign [reset_state $context] source_reset top
    set equalised [inverter_delay $context $top]
    set fn $vdd
    set sn $source_reset
    set vt $source_reset
    set l 0.0
    lassign [first_capacitance $context $fn $sn $vt $l] c_f c_fx c_s c_swp
    lassign [latch_capacitance $context $fn $l $top] c_out c_x
    set c_top [expr {[charge $supply cdd $vdd 0.2 0] + 2 * [charge $up css 0.6 0.6 $reach] +
        [wiring $context top]}]
    set inject [expr {[injection [dict get $devices MRSTN] $vdd] / $c_f}]
    set drawn [charge $input qd [expr {max(0.0, $vcm - $sn)}] [expr {min($drain_top, $fn - $sn)}] $sn]
    set drawn_at $sn
    set taken_at $vt
    set first_at [list $fn $sn $l]
    set latch_at [list $fn $l $top]

    # responses to the input and to each shifted device
    set sources {input switch control beta release latch_n latch_p}
    foreach source $sources {
        set x($source) 0.0
        set z($source) 0.0
        set y($source) 0.0
    }

    # Followed past the start of regeneration, the balanced first stage gives
    # the lowest fn up to a time after the clock edge's midpoint, and the
    # input response the time at which dvin has parted lp and ln by VDD/2.
    set window_end 0.0
    set dvin 0.0
    if {$follow ne ""} {
        set window_end [expr {$edge / 2 + [dict get $follow plateau]}]
        set dvin [dict get $follow dvin]
    }
    set lowest $fn
    set decided {}
    set result {}

    set t 0.0
    set dt $first_step
    set previous_dt $dt
    set first_before {}
    set second_before {}
    set first_last {}
    set second_last {}
    set then {}
    set steps 0
    set grown 0.0
    set recorded {}
    while {1} {
        if {$t > $horizon} {
            if {$follow ne ""} {
                break
            }
            fail [format "the latch neither reaches the threshold of %.3f V nor regenerates within %.3f ns" \
                $vthn [expr {$horizon * 1e9}]]
        }
        incr steps
        set high [expr {min($fn, $vdd)}]
        set fall [expr {max(0.0, $vdd - $fn)}]
        set clock [expr {min($vdd, $vdd * ($t + $dt / 2) / $edge)}]

        # device figures at the balanced nodes
        set s_in [expr {min($reach, max(0.0, $sn))}]
        lassign [figures $input [expr {min($gate_top, max(0.0, $vcm - $sn))}] \
            [expr {min($drain_top, max(0.0, $fn - $sn))}] $s_in] i_in gm_i gds_i gmb_i
        set s_t [expr {min($reach, max(0.0, $vt))}]
        lassign [figures $switch [expr {min($gate_top, max(0.0, $high - $vt))}] \
            [expr {max(0.0, $sn - $vt)}] $s_t] i_sw gm_s gds_s gmb_s
        if {$clock < $vdd} {
            lassign [figures $tail $clock [expr {max(0.0, $vt)}] 0] i_t gm_t gds_t
        } else {
            lassign [along $tail_line $vt] i_t gm_t gds_t
        }
        lassign [along $control_line $fall] i_c gm_c gds_c
        set up_v [expr {min($gate_top, max(0.0, $top - $l))}]
        lassign [figures $up $up_v $up_v [expr {min($reach, max(0.0, $vdd - $top))}]] i_lp gm_lp gds_lp gmb_lp
        lassign [figures $release $high $l 0] i_r gm_r gds_r
        lassign [along $down_line $l] i_ln gm_ln gds_ln
        if {$t < $equalised} {
            set i_t2 0.0
            set gds_t2 0.0
        } else {
            lassign [along $supply_line [expr {$vdd - $top}]] i_t2 gm_t2 gds_t2
        }

        # Differential coefficients, taken at the middle of the step by
        # extrapolating from the last one, which makes the responses of
        # second order in the step.
        set g_in [expr {$gm_i + $gds_i + $gmb_i}]
        set now [list [expr {$gm_c - $gds_c - $gds_i}] $g_in [expr {$gm_s + $gds_i}] \
            [expr {-($g_in + $gds_s)}] [expr {($gm_lp + $gm_ln - $gds_lp - $gds_ln - $gds_r)}] \
            $gm_r $gm_ln $gm_lp $gm_i $gm_s $gm_c $i_c]
        if {$then eq ""} {
            set middle $now
        } else {
            set ahead [expr {$dt / (2 * $previous_dt)}]
            set middle [lmap value $now last $then {expr {$value + ($value - $last) * $ahead}}]
        }
        set then $now
        lassign $middle a11 a12 a21 a22 loop r_gm ln_gm lp_gm in_gm sw_gm c_gm c_id
        set c_fd [expr {$c_f + $c_fx}]
        set c_d [expr {$c_out + $c_x}]
        set gain [expr {$loop / $c_d}]
        set rise [expr {exp($gain * $dt)}]
        set lead [expr {abs($gain * $dt) < 1e-6 ? $dt : ($rise - 1) / $gain}]

        # The x and z nodes step by the trapezoidal rule, or implicitly where
        # z settles within the step.
        set held [expr {$t < $equalised}]
        set theta [expr {-$a22 * $dt / $c_s > 2 ? 1.0 : 0.5}]
        set decay [expr {$c_fd / $dt}]
        set hold [expr {$c_s / $dt}]
        set m11 [expr {$decay - $theta * $a11}]
        set m12 [expr {-$theta * $a12}]
        set m21 [expr {-$theta * $a21}]
        set m22 [expr {$hold - $theta * $a22}]
        set keep [expr {1 - $theta}]
        set determinant [expr {$held ? $m11 : $m11 * $m22 - $m12 * $m21}]

        # The noise model sweeps these steps backwards, so it needs the
        # coefficients of each step and the small-signal figures of its
        # devices.
        if {$record} {
            lappend recorded [list $t $dt $held $decay $hold $keep $a11 $a12 $a21 $a22 \
                $m11 $m12 $m21 $m22 $rise $lead $c_d $r_gm $in_gm $sw_gm $c_gm $ln_gm $lp_gm \
                $gm_i $gds_i $gm_s $gds_s $gm_c $gds_c $gm_r $gds_r $gm_ln $gds_ln $gm_lp $gds_lp \
                $c_fd $c_s $loop $fn $sn $vt $l $top]
        }

        # Responses of the first stage: input, switch, control threshold and
        # current factor. Each source enters the x or the z node.
        foreach source {input switch control beta} ux [list $in_gm 0.0 [expr {-$c_gm}] [expr {-$c_id}]] \
                uz [list [expr {-$in_gm}] [expr {-$sw_gm}] 0.0 0.0] {
            set x0 $x($source)
            set z0 $z($source)
            if {$held} {
                set x1 [expr {($decay * $x0 + $keep * $a11 * $x0 + $ux) / $m11}]
                set z1 0.0
            } else {
                set r1 [expr {$decay * $x0 + $keep * ($a11 * $x0 + $a12 * $z0) + $ux}]
                set r2 [expr {$hold * $z0 + $keep * ($a21 * $x0 + $a22 * $z0) + $uz}]
                set x1 [expr {($r1 * $m22 - $m12 * $r2) / $determinant}]
                set z1 [expr {($m11 * $r2 - $m21 * $r1) / $determinant}]
            }
            set y($source) [expr {$y($source) * $rise + $r_gm * ($x0 + $x1) / 2 / $c_d * $lead}]
            set x($source) $x1
            set z($source) $z1
        }

        # responses of the latch to its own devices
        foreach source {release latch_n latch_p} uy [list $r_gm $ln_gm $lp_gm] {
            set y($source) [expr {$y($source) * $rise + $uy / $c_d * $lead}]
        }

        # Balanced nodes in two coupled pairs. The control PMOS and the
        # switches take fp for their gates, which moves with fn here.
        set c_cm [expr {$c_out - $c_x}]
        set first [list [expr {$i_c - $i_in}] [expr {$i_in - $i_sw}]]
        set second [list [expr {$i_lp - $i_r - $i_ln}] [expr {$i_t2 - 2 * $i_lp}]]
        set first_moves [advance {*}$first [expr {-($gm_c + $gds_c + $gds_i)}] $g_in \
            [expr {$gds_i - $gm_s}] [expr {-($g_in + $gds_s)}] $c_f $c_s \
            $first_before $first_last $dt $previous_dt]
        set second_moves [advance {*}$second [expr {-($gm_lp + $gds_lp + $gds_r + $gm_ln + $gds_ln)}] \
            [expr {$gm_lp + $gds_lp + $gmb_lp}] [expr {2 * ($gm_lp + $gds_lp)}] \
            [expr {-($gds_t2 + 2 * ($gm_lp + $gds_lp + $gmb_lp))}] $c_cm $c_top \
            $second_before $second_last $dt $previous_dt]
        set first_before $first
        set second_before $second
        set first_last $first_moves
        set second_last $second_moves
        set previous_dt $dt
        lassign $first_moves d_fn d_sn
        lassign $second_moves d_l d_top
        if {$t < $edge} {
            set d_fn [expr {$d_fn + $inject * $dt / $edge}]
        }
        set fn [expr {$fn + $d_fn}]
        set sn [expr {max(0.0, $sn + $d_sn)}]
        set l [expr {max(0.0, $l + $d_l)}]
        set top [expr {min($vdd, $top + $d_top)}]
        set vt [expr {min($sn, max(0.0, $vt - ($i_t - 2 * $i_sw) /
            ($gds_t + 2 * ($gm_s + $gds_s + $gmb_s))))}]
        set last $t
        set t [expr {$t + $dt}]
        if {$last < $window_end} {
            set lowest [expr {min($lowest, $fn)}]
        }
        if {$dvin > 0 && $decided eq "" && $dvin * $y(input) >= $vdd / 2} {
            set before [expr {$dvin * $y(input) / $rise}]
            set part [expr {$rise > 1 && $before > 0 ? log($vdd / 2 / $before) / log($rise) : 1.0}]
            set decided [expr {$last + max(0.0, min(1.0, $part)) * $dt}]
        }

        # As the sources fall MINP draws its channel charge partly from fn and
        # the gate of MSWP takes charge from it, both of which the node
        # currents above leave out.
        if {abs($sn - $drawn_at) > 0.01 || abs($vt - $taken_at) > 0.01} {
            set now [charge $input qd [expr {max(0.0, $vcm - $sn)}] \
                [expr {min($drain_top, max(0.0, $fn - $sn))}] [expr {min($reach, $sn)}]]
            set fn [expr {$fn + ($drawn - $now - $c_swp * ($taken_at - $vt)) / $c_f}]
            set drawn $now
            set drawn_at $sn
            set taken_at $vt
        }

        # capacitances follow the nodes
        if {abs($fn - [lindex $first_at 0]) > $recharge || abs($sn - [lindex $first_at 1]) > 2 * $recharge ||
                abs($l - [lindex $first_at 2]) > 2 * $recharge} {
            lassign [first_capacitance $context $fn [expr {min($reach, $sn)}] [expr {min($reach, $vt)}] $l] \
                c_f c_fx c_s c_swp
            set first_at [list $fn $sn $l]
        }
        if {abs($fn - [lindex $latch_at 0]) > 2 * $recharge || abs($l - [lindex $latch_at 1]) > $recharge ||
                abs($top - [lindex $latch_at 2]) > 2 * $recharge} {
            lassign [latch_capacitance $context $fn $l $top] c_out c_x
            set latch_at [list $fn $l $top]
        }

        if {$gain > 0} {
            set grown [expr {$grown + $gain * $dt}]
        }
        if {$result eq ""} {
            if {$l >= $vthn} {
                set result [ending $context $t $last $steps threshold $vthn $fn $gm_s $gds_s $gm_i $gmb_i \
                    $gds_i $gm_c $source_reset $equalised [array get y]]
            } elseif {$l < $vthn && $grown >= $settled} {
                set result [ending $context $t $last $steps regenerated $vthn $fn $gm_s $gds_s $gm_i $gmb_i \
                    $gds_i $gm_c $source_reset $equalised [array get y]]
            }
        }
        if {$follow eq ""} {
            if {$result ne ""} {
                break
            }
        } elseif {$decided ne "" && $t >= $window_end} {
            break
        }

        # next step
        set largest [expr {max(abs($d_fn), abs($d_sn), abs($d_l), abs($d_top))}]
        set limit [expr {$largest > 0 ? $dt * $move / $largest : $longest}]
        set fastest [expr {max(abs($gain), abs($a11 / $c_fd))}]
        if {$fastest > 0} {
            set limit [expr {min($limit, $growth / $fastest)}]
        }
        if {$t < $edge + $equalised} {
            set limit [expr {min($limit, $first_step * 4)}]
        }
        set dt [expr {max($first_step, min($longest, 1.5 * $dt, $limit))}]
    }

    if {$follow ne ""} {
        if {$result eq ""} {
            set result [dict create end followed time $t vthn $vthn]
        }
        dict set result lowest $lowest
        dict set result decided $decided
    }
    if {$record} {
        dict set result record $recorded
    }
    dict set solved $key $result
    return $result
}

# Figures of the trajectory at the start of regeneration.
proc karlatch::offset::ending {context t last steps end vthn fn gm_s gds_s gm_i gmb_i gds_i gm_c
        source_reset equalised responses} {
    array set y $responses
    if {$y(input) <= 0} {
        fail "the input leaves no difference at the latch outputs"
    }
    set g_in [expr {$gm_i + $gds_i + $gmb_i}]
    set result [dict create time $t last $last steps $steps end $end vthn $vthn \
        fall [expr {[dict get $context vdd] - $fn}] \
        ratio [switch_ratio $gm_s $gds_s $gm_i $gmb_i $gds_i] \
        control_ratio [expr {$gm_c / ($gm_i * $gds_s / ($g_in + $gds_s))}] \
        source_reset $source_reset equalised $equalised]
    foreach source {input switch control beta release latch_n latch_p} {
        dict set result y $source $y($source)
    }
    return $result
}

# Cached trajectories are dropped, so that the next call solves afresh.
proc karlatch::offset::forget {} {
    variable solved
    set solved [dict create]
}

# ==============================================================================
# Sensitivities
# ==============================================================================

# Input-referred sensitivity of each pair to a threshold shift of its named
# device, as a dict of pair to {device NAME sensitivity S cause TEXT}. The
# control pair also holds the sensitivity to its current factor (beta, in V
# per unit of dbeta/beta).
proc karlatch::offset::sensitivities {context} {
    variable pairs
    set path [trajectory $context]
    set y [dict get $path y]
    set reference [dict get $y input]
    set figures [dict create input 1.0]
    foreach source {switch control beta release latch_n latch_p} {
        dict set figures $source [expr {-[dict get $y $source] / $reference}]
    }

    set release [dict get $figures release]
    set gain [expr {$release < 0 ? -1 / $release : 0.0}]
    set start [format "%.3f ns, fn %.0f mV down" [expr {[dict get $path time] * 1e9}] \
        [expr {[dict get $path fall] * 1000}]]
    if {[dict get $path end] eq "threshold"} {
        set start "start of regeneration at $start"
    } else {
        set start "latch PMOS pair regenerated below the NMOS threshold at $start"
    }
    set causes [dict create \
        input "the threshold of MINP acts as its gate voltage" \
        switch [format "MSWN sets the branch current through the source of MINP, weighted over the fall (%.3f by the static ratio at the end); %s" \
            [dict get $path ratio] $start] \
        control [format "MCN conducts as fn and fp fall (%.3f by gm over the input's share at the end); %s" \
            [dict get $path control_ratio] $start] \
        release [format "MRP shifts the release of lp, divided by the first-stage gain of %.2f; %s" $gain $start] \
        latch_n [format "MLN1 against MRP on lp, weighted current ratio %.3f, over the first-stage gain" \
            [ratio $figures latch_n release]] \
        latch_p [format "MLP1 against MRP on lp, weighted current ratio %.3f, over the first-stage gain" \
            [ratio $figures latch_p release]]]

    set result [dict create]
    foreach {pair members} $pairs {
        dict set result $pair [dict create device [lindex $members 0] \
            sensitivity [dict get $figures $pair] cause [dict get $causes $pair]]
    }
    dict set result control beta [dict get $figures beta]
    return $result
}

proc karlatch::offset::ratio {figures top bottom} {
    set divisor [dict get $figures $bottom]
    expr {$divisor == 0 ? 0.0 : [dict get $figures $top] / $divisor}
}

# ==============================================================================
# Sigma
# ==============================================================================

# Sigma of each pair in mV from its sensitivity, the area of its named
# device and the coefficient of that device's model, the control pair's
# current-factor term apart, and their root sum of squares.
proc karlatch::offset::compose {sensitivities sizes coefficients} {
    set result [dict create]
    set squares 0.0
    dict for {pair entry} $sensitivities {
        set name [dict get $entry device]
        if {![dict exists $sizes $name]} {
            fail "no device $name in the sizes"
        }
        set model [dict get $sizes $name model]
        if {![dict exists $coefficients $model]} {
            fail "no coefficients of $model"
        }
        set area [expr {[dict get $sizes $name w] * [dict get $sizes $name l]}]
        set spread [expr {sqrt(2.0 / $area)}]
        set value [expr {abs([dict get $entry sensitivity]) * [dict get $coefficients $model vt] * $spread}]
        dict set result $pair $value
        set squares [expr {$squares + $value * $value}]
        if {[dict exists $entry beta]} {
            # A_beta is in % um, the sensitivity in V per unit dbeta/beta
            set value [expr {abs([dict get $entry beta]) * [dict get $coefficients $model beta] * 10 * $spread}]
            dict set result ${pair}_beta $value
            set squares [expr {$squares + $value * $value}]
        }
    }
    dict set result total [expr {sqrt($squares)}]
    return $result
}

proc karlatch::offset::sigma {context coefficients} {
    compose [sensitivities $context] [dict get $context sizes] $coefficients
}

# ==============================================================================
# Report
# ==============================================================================

# Key of the largest value of a dict.
proc karlatch::offset::worst {values} {
    if {[dict size $values] == 0} {
        fail "nothing to rank"
    }
    set found {}
    dict for {key value} $values {
        if {![number $value]} {
            fail "$key: not a number: $value"
        }
        if {$found eq {} || $value > $largest} {
            set found $key
            set largest $value
        }
    }
    return $found
}

# Share of each pair in a sigma dict, the control pair's two terms joined.
proc karlatch::offset::shares {sigma} {
    variable pairs
    set shares [dict create]
    foreach pair [dict keys $pairs] {
        set value [dict get $sigma $pair]
        if {[dict exists $sigma ${pair}_beta]} {
            set value [expr {hypot($value, [dict get $sigma ${pair}_beta])}]
        }
        dict set shares $pair $value
    }
    return $shares
}

# "meets" when a figure is at most its bound, else "exceeds".
proc karlatch::offset::verdict {value bound} {
    if {![number $value] || ![number $bound]} {
        fail "verdict of $value against $bound"
    }
    expr {$value <= $bound ? "meets" : "exceeds"}
}

package provide karlatch::offset 0.1
