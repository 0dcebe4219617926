# ------------------------------------------------------------------------------
# energy.tcl  energy per comparison and standby current from the tables
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require karlatch::tables
package require karlatch::schematic
package require karlatch::proof

namespace eval karlatch::energy {
    namespace export context energy standby figures greatest bench_values check bands

    # bench conditions of benches/energy.sp and benches/standby.sp
    variable load      20e-15
    variable vcm       0.6

    # places and weights of the charge integral over a swing, on -1 to 1
    variable points    {-0.577350269189626 1.0 0.577350269189626 1.0}

    # bisection steps of the reset and standby levels, 0.3 mV at 1.2 V
    variable steps     12

    # drain current of the constant-current threshold, times W/L
    variable threshold_current 100e-9

    # nets whose extracted wiring is charged every cycle
    variable nets {fn fp lp ln OUTP_B OUTN_B clkb CLK top sn sp tail}

    # devices the figures read
    variable needed {
        MTAIL1 MSWN MSWP MINP MINN MRSTN MRSTP MCN MCP MCKN MCKP MTAIL2
        MLP1 MLP2 MLN1 MLN2 MRP MRN MOPN MOPP MONN MONP MEQ MOPR MONR
    }

    # per table file: axes, and curves cut into columns
    variable axes
    variable vectors
    array set axes {}
    array set vectors {}
}

proc karlatch::energy::fail {message} {
    return -code error -errorcode {KARLATCH ENERGY} "energy: $message"
}

proc karlatch::energy::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# ==============================================================================
# Table access
# ==============================================================================

# Axes of a table as lists of the literal values in its keys, sorted.
proc karlatch::energy::table_axes {table} {
    variable axes
    set file [dict get $table file]
    if {![info exists axes($file)]} {
        set found {}
        foreach position {0 1 2 3} {
            set values {}
            foreach key [dict keys [dict get $table curves]] {
                lappend values [lindex $key $position]
            }
            lappend found [lsort -real -unique $values]
        }
        set axes($file) $found
    }
    return $axes($file)
}

# One column of one curve as the first vgs, the vgs step and the values.
proc karlatch::energy::vector {table key quantity} {
    variable vectors
    set file [dict get $table file]
    set name "$file|$key|$quantity"
    if {[info exists vectors($name)]} {
        return $vectors($name)
    }
    if {![dict exists $table curves $key]} {
        fail "[file tail $file]: no curve at l w vsb vds = $key"
    }
    set rows [dict get $table curves $key]
    set index [karlatch::tables::column $quantity]
    set values [lmap row $rows {lindex $row $index}]
    set first [lindex $rows 0 0]
    set step [expr {[lindex $rows 1 0] - $first}]
    if {[llength $rows] < 2 || $step <= 0} {
        fail "[file tail $file]: curve $key holds no rising gate sweep"
    }
    set vectors($name) [list $first $step [expr {[llength $values] - 1}] $values]
    return $vectors($name)
}

# ==============================================================================
# Context
# ==============================================================================

# Tables, supply and sizes of one corner, and every device resolved to its
# table curve. With a netlist, the wiring capacitance of its nets.
proc karlatch::energy::context {root corner sizes {netlist {}} {tables_folder {}}} {
    variable nets
    set limits [file join $root signoff comparator.limits.toml]
    set corners [karlatch::tables::corners $limits]
    if {![dict exists $corners $corner]} {
        fail "no corner $corner in $limits"
    }
    set vdd [corner_supply $limits $corner]
    if {$tables_folder eq ""} {
        set tables_folder [file join $root build tables]
    }
    if {[catch {karlatch::schematic::read_sizes $sizes} entries]} {
        fail $entries
    }
    set tables [dict create]
    foreach model {nfet_01v8_lvt pfet_01v8_lvt} {
        dict set tables $model [karlatch::tables::load $tables_folder $model $corner]
    }
    set extra [dict create]
    if {$netlist ne ""} {
        set extra [karlatch::proof::wiring $netlist $nets]
    }
    return [resolve [dict create corner $corner vdd $vdd sizes $entries tables $tables extra $extra]]
}

# The supply of a corner of the limits.
proc karlatch::energy::corner_supply {limits corner} {
    set text [karlatch::tables::slurp $limits limits]
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text $start end]
        set next [string first "\[\[" $rest 1]
        if {$next > 0} {
            set rest [string range $rest 0 $next-1]
        }
        if {[regexp -line {^\s*name\s*=\s*"([^"]+)"} $rest -> name] && $name eq $corner} {
            if {![regexp -line {^\s*vdd\s*=\s*([^\s#]+)} $rest -> vdd] || ![number $vdd] || $vdd <= 0} {
                fail "$limits: corner $corner has no positive vdd"
            }
            return $vdd
        }
    }
    fail "$limits: no corner $corner"
}

# Every device the figures read, as its table, tabulated length and width
# column, total width and the junction shares of nf fingers.
proc karlatch::energy::resolve {context} {
    variable needed
    set sizes [dict get $context sizes]
    set devices [dict create]
    foreach name $needed {
        if {![dict exists $sizes $name]} {
            fail "sizes: no device $name"
        }
        set entry [dict get $sizes $name]
        if {![dict exists $entry model]} {
            fail "sizes: $name has no model"
        }
        set model [dict get $entry model]
        if {![dict exists $context tables $model]} {
            fail "sizes: $name: no table of $model"
        }
        foreach key {w l nf} {
            if {![dict exists $entry $key] || ![number [dict get $entry $key]] || [dict get $entry $key] <= 0} {
                fail "sizes: $name: $key is missing or not a positive number"
            }
        }
        set table [dict get $context tables $model]
        lassign [table_axes $table] lengths widths bodies drains
        set w  [dict get $entry w]
        set nf [dict get $entry nf]
        set l  [nearest $lengths [dict get $entry l]]
        set column {}
        foreach width $widths {
            set distance [expr {abs(log($w / $nf / double($width)))}]
            if {$column eq {} || $distance < $best} {
                set column $width
                set best $distance
            }
        }
        dict set devices $name [list $table $l $column $w \
            [expr {int(($nf + 1) / 2) / double($nf)}] [expr {int(($nf + 2) / 2) / double($nf)}] \
            [dict get $entry l] [dict get $table file] $drains $bodies]
    }
    dict set context devices $devices
    return $context
}

# The tabulated length nearest to a length, which must lie within the axis.
proc karlatch::energy::nearest {axis value} {
    if {$value < [lindex $axis 0] - 1e-9 || $value > [lindex $axis end] + 1e-9} {
        fail "length $value um outside the tables' [lindex $axis 0] to [lindex $axis end] um"
    }
    set best [lindex $axis 0]
    foreach candidate $axis {
        if {abs($candidate - $value) < abs($best - $value)} {
            set best $candidate
        }
    }
    return $best
}

# A quantity of a whole device at its bias: VGS, VDS and VSB of an NMOS and
# VSG, VSD and VBS of a PMOS, bilinear in drain and body voltage between
# the tabulated ones and linear in gate voltage. Below the lowest drain
# voltage the current falls linearly to zero and other quantities keep
# their value there, and junctions scale to the fingers' shared diffusions,
# both as in the delay model. The lookup is written out in one procedure
# because it runs some thousand times a corner.
proc karlatch::energy::device {context name quantity vgs vds vsb} {
    variable vectors
    lassign [dict get $context devices $name] table l column w drain_share source_share length \
        file drains bodies
    set scale 1.0
    set bottom [lindex $drains 0]
    if {$vds < $bottom} {
        if {$quantity eq "id"} {
            set scale [expr {max($vds, 0.0) / $bottom}]
        }
        set vds $bottom
    }
    if {$vds > [lindex $drains end] + 1e-9 || $vsb > [lindex $bodies end] + 1e-9 || $vsb < -1e-9} {
        fail [format "%s of %s: bias VDS %.3f V, VSB %.3f V outside the table" $quantity $name $vds $vsb]
    }
    for {set d 1} {$d < [llength $drains] - 1 && [lindex $drains $d] < $vds - 1e-12} {incr d} {}
    set d0 [lindex $drains $d-1]
    set d1 [lindex $drains $d]
    set x [expr {min(1.0, max(0.0, ($vds - $d0) / ($d1 - $d0)))}]
    for {set b 1} {$b < [llength $bodies] - 1 && [lindex $bodies $b] < $vsb - 1e-12} {incr b} {}
    set b0 [lindex $bodies $b-1]
    set b1 [lindex $bodies $b]
    set y [expr {min(1.0, max(0.0, ($vsb - $b0) / ($b1 - $b0)))}]

    switch -- $quantity {
        cdd     {set columns [list cdd 1.0 cjd [expr {$drain_share - 1}]]}
        css     {set columns [list css 1.0 cjs [expr {$source_share - 1}]]}
        default {set columns [list $quantity 1.0]}
    }
    set sum 0.0
    foreach {drain wd} [list $d0 [expr {1 - $x}] $d1 $x] {
        if {$wd == 0} {
            continue
        }
        foreach {body wb} [list $b0 [expr {1 - $y}] $b1 $y] {
            if {$wb == 0} {
                continue
            }
            foreach {column_name factor} $columns {
                set key "$file|$l $column $body $drain|$column_name"
                if {![info exists vectors($key)]} {
                    vector $table [list $l $column $body $drain] $column_name
                }
                lassign $vectors($key) first step top values
                set g [expr {($vgs - $first) / $step}]
                if {$g < -1e-6 || $g > $top + 1e-6} {
                    fail [format "%s of %s: gate voltage %.4f V outside the table" $quantity $name $vgs]
                }
                set i [expr {min(max(int($g), 0), $top - 1)}]
                set v0 [lindex $values $i]
                set sum [expr {$sum + $factor * $wd * $wb * ($v0 + ([lindex $values $i+1] - $v0) * ($g - $i))}]
            }
        }
    }
    return [expr {$sum * $scale * $w}]
}

# Gate voltage at which a device carries 100 nA times W/L at a drain
# voltage, from its current column.
proc karlatch::energy::threshold {context name vds} {
    variable threshold_current
    lassign [dict get $context devices $name] table l column w drain_share source_share length
    set bodies [lindex [table_axes $table] 2]
    set drains [lindex [table_axes $table] 3]
    set drain [nearest_value $drains $vds]
    lassign [vector $table [list $l $column [lindex $bodies 0] $drain] id] first step top values
    set target [expr {$threshold_current / $length}]
    set previous [lindex $values 0]
    if {$previous >= $target} {
        return $first
    }
    for {set i 1} {$i <= $top} {incr i} {
        set value [lindex $values $i]
        if {$value >= $target} {
            return [expr {$first + $step * ($i - 1 + ($target - $previous) / ($value - $previous))}]
        }
        set previous $value
    }
    fail "$name never carries [expr {$threshold_current * 1e9}] nA times W/L"
}

proc karlatch::energy::nearest_value {axis value} {
    set best [lindex $axis 0]
    foreach candidate $axis {
        if {abs($candidate - $value) < abs($best - $value)} {
            set best $candidate
        }
    }
    return $best
}

# ==============================================================================
# Energy
# ==============================================================================

# Charge that a node takes as it rises from low to high. Each term is a
# device, a capacitance column and its gate, drain and body voltage as
# a + b v of the node voltage v, clamped to the supply. Gauss-Legendre
# points over the swing.
proc karlatch::energy::charge {context terms wiring low high} {
    variable points
    set vdd [dict get $context vdd]
    set middle [expr {($high + $low) / 2}]
    set half [expr {($high - $low) / 2}]
    set sum 0.0
    foreach {place weight} $points {
        set v [expr {$middle + $place * $half}]
        set part 0.0
        foreach term $terms {
            lassign $term name quantity ag bg ad bd ab bb
            set part [expr {$part + [device $context $name $quantity \
                [expr {min($vdd, max(0.0, $ag + $bg * $v))}] \
                [expr {min($vdd, max(0.0, $ad + $bd * $v))}] \
                [expr {min(0.6, max(0.0, $ab + $bb * $v))}]]}]
        }
        set sum [expr {$sum + $weight * $part}]
    }
    return [expr {$sum * $half + $wiring * ($high - $low)}]
}

proc karlatch::energy::wiring {context net} {
    if {![dict exists $context extra $net]} {
        return 0.0
    }
    return [dict get $context extra $net]
}

# Terms of every node at the bias of its swing, as charge lists for
# charge. The nodes are taken one at a time with the others where they sit
# while it moves.
proc karlatch::energy::nodes {context} {
    variable vcm
    set vdd [dict get $context vdd]
    set nodes [dict create]

    # first stage, fn with the winner's branch on
    foreach {node input reset cross control switch release} {
            fn MINP MRSTN MCN MCP MSWP MRP
            fp MINN MRSTP MCP MCN MSWN MRN} {
        dict set nodes $node [list \
            [list $input  cdd $vcm 0   0 1          0 0] \
            [list $reset  cdd $vdd 0   $vdd -1      0 0] \
            [list $cross  cdd 0 0      $vdd -1      0 0] \
            [list $control cgg $vdd -1 0.05 0       0 0] \
            [list $switch cgg 0 1      0.05 0       0 0] \
            [list $release cgg 0 1     0.05 0       0 0]]
    }

    # latch outputs
    foreach {node up down release gate_p gate_n out_p out_n} {
            lp MLP1 MLN1 MRP MLP2 MLN2 MOPP MOPN
            ln MLP2 MLN2 MRN MLP1 MLN1 MONP MONN} {
        dict set nodes $node [list \
            [list $up      cdd $vdd 0  $vdd -1  0 0] \
            [list $down    cdd 0 0     0 1      0 0] \
            [list $release cdd 0 0     0 1      0 0] \
            [list $gate_p  cgg $vdd -1 $vdd 0   0 0] \
            [list $gate_n  cgg 0 1     0.05 0   0 0] \
            [list $out_p   cgg $vdd -1 0 1      0 0] \
            [list $out_n   cgg 0 1     $vdd -1  0 0]]
    }

    # outputs, recharged in reset through the output and reset PMOS
    foreach {node up reset down} {OUTP_B MOPP MOPR MOPN OUTN_B MONP MONR MONN} {
        dict set nodes $node [list \
            [list $up    cdd $vdd 0  $vdd -1  0 0] \
            [list $reset cdd $vdd 0  $vdd -1  0 0] \
            [list $down  cdd 0 0     0 1      0 0]]
    }

    # latch supply, from its reset level up to VDD
    dict set nodes top [list \
        [list MTAIL2 cdd $vdd 0  $vdd -1  0 0] \
        [list MLP1   css 0 1     0 1      $vdd -1] \
        [list MLP2   css 0 1     0 1      $vdd -1]]

    # clock inverter output, rising in reset
    dict set nodes clkb [list \
        [list MCKP   cdd $vdd 0  $vdd -1  0 0] \
        [list MCKN   cdd 0 0     0 1      0 0] \
        [list MTAIL2 cgg $vdd -1 0.05 0   0 0] \
        [list MEQ    cgg 0 1     0.05 0   0 0]]

    # sources and tail, charged in reset through the input devices
    dict set nodes sn [list \
        [list MINP css $vcm -1     $vdd -1  0 1] \
        [list MSWN cdd $vdd -1     0.05 0   0 1] \
        [list MEQ  cdd $vdd -1     0.05 0   0 1]]
    dict set nodes sp [list \
        [list MINN css $vcm -1     $vdd -1  0 1] \
        [list MSWP cdd $vdd -1     0.05 0   0 1] \
        [list MEQ  css $vdd -1     0.05 0   0 1]]
    dict set nodes tail [list \
        [list MSWN   css $vdd -1   0.05 0   0 1] \
        [list MSWP   css $vdd -1   0.05 0   0 1] \
        [list MTAIL1 cdd 0 0       0 1      0 0]]

    # clock pin, charged by the clock source
    set half [expr {$vdd / 2}]
    dict set nodes CLK [list \
        [list MTAIL1 cgg 0 1       0.05 0   0 0] \
        [list MRSTN  cgg $vdd -1   0.05 0   0 0] \
        [list MRSTP  cgg $vdd -1   0.05 0   0 0] \
        [list MCKN   cgg 0 1       $half 0  0 0] \
        [list MCKP   cgg $vdd -1   $half 0  0 0] \
        [list MOPR   cgg $vdd -1   0.05 0   0 0] \
        [list MONR   cgg $vdd -1   0.05 0   0 0]]
    return $nodes
}

# Swings of every node in one cycle as a list of low, high and weight. The
# decision alternates, so each side of the cell wins every other cycle. The
# winner's fn falls to ground, the loser's dips until the control PMOS that
# the winner drives turns on and is pulled back up from VDD. The winner's
# latch output rises to VDD, the loser's rises to about the latch NMOS
# threshold and is pulled back down.
proc karlatch::energy::swings {context} {
    set vdd [dict get $context vdd]
    set source [reset_source $context]
    set swings [dict create]
    foreach {node cross down} {fn MCN MLN1 fp MCP MLN2} {
        set dip [expr {min($vdd, [threshold $context $cross 0.6])}]
        dict set swings $node [list [list 0 $vdd 0.5] [list [expr {$vdd - $dip}] $vdd 0.5]]
    }
    foreach {node down} {lp MLN1 ln MLN2} {
        set rise [expr {min($vdd, [threshold $context $down 0.6])}]
        dict set swings $node [list [list 0 $vdd 0.5] [list 0 $rise 0.5]]
    }
    foreach node {OUTP_B OUTN_B} {
        dict set swings $node [list [list 0 $vdd 0.5]]
    }
    set floor [expr {min([threshold $context MLP1 0.3], [threshold $context MLP2 0.3], $vdd)}]
    dict set swings top [list [list $floor $vdd 1.0]]
    dict set swings clkb [list [list 0 $vdd 1.0]]
    foreach node {sn sp tail} {
        dict set swings $node [list [list 0 $source 1.0]]
    }
    dict set swings CLK [list [list 0 $vdd 1.0]]
    return [list $swings $source $floor]
}

# Level of the input sources in reset, where MINP carries what MTAIL1
# leaks, as in the delay model.
proc karlatch::energy::reset_source {context} {
    variable vcm
    variable steps
    if {[dict exists $context source]} {
        return [dict get $context source]
    }
    set vdd [dict get $context vdd]
    set low 0.0
    set high [expr {min($vcm, 0.6)}]
    for {set i 0} {$i < $steps} {incr i} {
        set v [expr {($low + $high) / 2}]
        set leak [device $context MTAIL1 id 0 $v 0]
        set follow [device $context MINP id [expr {$vcm - $v}] [expr {$vdd - $v}] $v]
        if {$leak > $follow} {
            set high $v
        } else {
            set low $v
        }
    }
    return [expr {($low + $high) / 2}]
}

# Energy per comparison in J, each node's share, and the part that the
# clock source delivers.
proc karlatch::energy::energy {context} {
    variable load
    set vdd [dict get $context vdd]
    set nodes [nodes $context]
    lassign [swings $context] swings source floor
    set shares [dict create]
    set total 0.0
    dict for {node terms} $nodes {
        set wire [wiring $context $node]
        if {$node in {OUTP_B OUTN_B}} {
            set wire [expr {$wire + $load}]
        }
        set charge 0.0
        foreach swing [dict get $swings $node] {
            lassign $swing low high weight
            set charge [expr {$charge + $weight * [charge $context $terms $wire $low $high]}]
        }
        set part [expr {$charge * $vdd}]
        dict set shares $node $part
        set total [expr {$total + $part}]
    }
    return [dict create total $total clock [dict get $shares CLK] \
        supply [expr {$total - [dict get $shares CLK]}] shares $shares \
        source $source floor $floor]
}

# ==============================================================================
# Standby
# ==============================================================================

# Supply current with the clock low and both inputs at 0.6 V. fn and fp sit
# at VDD, lp and ln at ground, clkb and both outputs at VDD. The devices off
# with a voltage across them leak: MTAIL2 into the top node, which the
# latch PMOS hold where they carry that leak; the output and clock inverter
# NMOS; MTAIL1 below the input sources.
proc karlatch::energy::standby {context} {
    variable steps
    set vdd [dict get $context vdd]

    # The latch PMOS sit with the body up to 1 V above their source, beyond
    # the tables' 0.6 V, so they are read at 0.6 V, which puts the top node
    # a little low and the drop across MTAIL2 a little high.
    set low 0.0
    set high $vdd
    for {set i 0} {$i < $steps} {incr i} {
        set top [expr {($low + $high) / 2}]
        set body [expr {min(0.6, $vdd - $top)}]
        set down [expr {[device $context MLP1 id $top $top $body] + [device $context MLP2 id $top $top $body]}]
        set leak [device $context MTAIL2 id 0 [expr {$vdd - $top}] 0]
        if {$down > $leak} {
            set high $top
        } else {
            set low $top
        }
    }
    set top [expr {($low + $high) / 2}]
    set source [reset_source $context]

    set leaks [dict create \
        MTAIL2 [device $context MTAIL2 id 0 [expr {$vdd - $top}] 0] \
        MOPN   [device $context MOPN id 0 $vdd 0] \
        MONN   [device $context MONN id 0 $vdd 0] \
        MCKN   [device $context MCKN id 0 $vdd 0] \
        MTAIL1 [device $context MTAIL1 id 0 $source 0]]
    set total 0.0
    dict for {name current} $leaks {
        set total [expr {$total + $current}]
    }
    return [dict create total $total shares $leaks top $top source $source]
}

# Both figures of one corner.
proc karlatch::energy::figures {context} {
    dict set context source [reset_source $context]
    return [dict create energy [energy $context] standby [standby $context]]
}

# The key of the greatest value of a dict; the first of equal ones.
proc karlatch::energy::greatest {values} {
    if {[dict size $values] == 0} {
        fail "no values to pick the greatest of"
    }
    set best {}
    dict for {key value} $values {
        if {![number $value]} {
            fail "$key is not a number: $value"
        }
        if {$best eq {} || $value > $largest} {
            set best $key
            set largest $value
        }
    }
    return $best
}

# ==============================================================================
# Benches
# ==============================================================================

# Energy in pJ and standby current in uA at every corner, from the
# values.csv of a signoff sim or run of the energy and standby benches.
proc karlatch::energy::bench_values {file corners} {
    set values [dict create]
    foreach line [split [karlatch::tables::slurp $file "bench values"] \n] {
        set fields [split $line ,]
        set row [lindex $fields 0]
        if {$row ni {energy standby_current}} {
            continue
        }
        if {[llength $fields] != 5 || ![regexp {^\w+$} [lindex $fields 1]] || ![number [lindex $fields 2]]} {
            fail "$file: unreadable row: $line"
        }
        set figure [expr {$row eq "energy" ? "energy" : "standby"}]
        set corner [lindex $fields 1]
        if {[dict exists $values $corner $figure]} {
            fail "$file: $row at $corner given twice"
        }
        set unit [lindex $fields 3]
        if {($figure eq "energy" && $unit ne "pJ") || ($figure eq "standby" && $unit ne "uA")} {
            fail "$file: $row in $unit"
        }
        dict set values $corner $figure [lindex $fields 2]
    }
    foreach corner $corners {
        foreach figure {energy standby} {
            if {![dict exists $values $corner $figure]} {
                fail "$file: no $figure at $corner"
            }
        }
    }
    return $values
}

# Whether a model figure lies within band of the bench either way, and the
# ratio; a figure of zero or below never does.
proc karlatch::energy::within {predicted measured band} {
    if {$measured <= 0 || $predicted <= 0} {
        return [list 0 Inf]
    }
    set ratio [expr {$predicted / $measured}]
    list [expr {max($ratio, 1.0 / $ratio) <= $band * (1 + 1e-12)}] $ratio
}

# Model against bench at every corner as cases for the window report, each
# held to the band either way. A bench figure of zero or below fails.
proc karlatch::energy::check {root mode sizes netlist spec band} {
    set corners [dict keys [karlatch::tables::corners [file join $root signoff comparator.limits.toml]]]
    set bench [bench_values [file join $spec values.csv] $corners]
    set cases {}
    foreach corner $corners {
        set figures [figures [context $root $corner $sizes $netlist]]
        set model [dict create energy [expr {[dict get $figures energy total] * 1e12}] \
            standby [expr {[dict get $figures standby total] * 1e6}]]
        foreach {figure unit} {energy pJ standby uA} {
            set measured [dict get $bench $corner $figure]
            set predicted [dict get $model $figure]
            lassign [within $predicted $measured $band] passed ratio
            lappend cases [dict create name "$mode-$corner-$figure" figure $figure unit "" \
                model [format "%.4g %s" $predicted $unit] bench [format "%.4g %s" $measured $unit] \
                passed $passed ratio $ratio \
                margins [format "model/bench %.3f, band %gx" $ratio $band]]
        }
    }
    return $cases
}

package provide karlatch::energy 0.1
