# ------------------------------------------------------------------------------
# model.test  delay model and its device figures
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases model]
lappend auto_path [file join $root lib]
package require karlatch::model
package require karlatch::tables
package require karlatch::schematic

set hand [karlatch::tables::load $cases nfet_01v8_lvt hand]

# ==============================================================================
# Helpers
# ==============================================================================

# A context of one or more devices on the hand-made table.
proc context {sizes} {
    global hand
    return [dict create sizes $sizes tables [dict create nfet_01v8_lvt $hand]]
}

proc lone {w nf} {
    return [context [dict create MX [list model nfet_01v8_lvt w $w l 0.15 nf $nf]]]
}

proc figure {value} {
    return [format %.6g $value]
}

# The built tables at tt and the sizes of a committed cell.
proc built {cell} {
    global root
    set tables [dict create]
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        dict set tables $device [karlatch::tables::load [file join $root build tables] $device tt]
    }
    set sizes [karlatch::schematic::read_sizes [file join $root design $cell sizes.tcl]]
    return [dict create sizes $sizes tables $tables vdd 1.2 vcm 0.6 dvin 0.01]
}

# One prediction per cell at 10 mV, made once per file.
proc prediction {cell} {
    global predictions
    if {![info exists predictions] || ![dict exists $predictions $cell]} {
        set began [clock milliseconds]
        dict set predictions $cell [karlatch::model::predict $cell [built $cell]]
        puts [format "%s prediction: %.1f s" $cell [expr {([clock milliseconds] - $began) / 1000.0}]]
    }
    return [dict get $predictions $cell]
}

# Linear between the two tabulated values around value.
proc between {axis value} {
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        if {$value <= $high} {
            return [list $low $high [expr {($value - $low) / double($high - $low)}]]
        }
    }
    error "$value beyond the axis $axis"
}

# A quantity per um, weighted over the four tabulated drain and body voltages
# around the bias, each read with the table lookup.
proc interpolated {table quantity l w vsb vds vgs} {
    lassign [between [karlatch::tables::axis $table 3] $vds] d0 d1 x
    lassign [between [karlatch::tables::axis $table 2] $vsb] b0 b1 y
    set total 0.0
    foreach drain [list $d0 $d1] wd [list [expr {1 - $x}] $x] {
        foreach body [list $b0 $b1] wb [list [expr {1 - $y}] $y] {
            set value [karlatch::tables::lookup $table $quantity $l $w $body $drain $vgs]
            set total [expr {$total + $wd * $wb * $value}]
        }
    }
    return $total
}

# ==============================================================================
# Figures per um
# ==============================================================================

# Corners of the hand table at vgs 1.2 V and w 1 um, id in uA:
#   vsb 0 V:    40 at vds 0.1 V, 80 at vds 0.5 V
#   vsb 0.2 V:  20 at vds 0.1 V, 48 at vds 0.5 V
# At vds 0.3 V and vsb 0.15 V: 0.5 * (0.25 * 40 + 0.75 * 20) + 0.5 * (0.25 * 80 + 0.75 * 48) = 40.5
foreach {name quantity vgs result} {
    id-top     id   1.2  4.05e-05
    id-middle  id   0.6  2.025e-05
    vth        vth  0.6  0.445
    cdd        cdd  1.2  7e-16
    css        css  1.2  7.5e-16
} {
    test per_um-$name "$quantity between two drain and two body voltages" -body {
        figure [karlatch::model::per_um $hand $quantity 0.15 1 0.15 0.3 $vgs]
    } -result $result
}

test per_um-corner {a tabulated point gives its own value} -body {
    figure [karlatch::model::per_um $hand id 0.15 5 0.2 0.5 1.2]
} -result 4.32e-05

test per_um-drain-top {the top drain voltage itself is read} -body {
    figure [karlatch::model::per_um $hand id 0.15 1 0 0.5 1.2]
} -result 8e-05

test per_um-drain-above {a drain voltage just above the top fails} -body {
    karlatch::model::per_um $hand cdd 0.15 1 0 0.500001 1.2
} -returnCodes error -match glob -result {model: cdd: drain voltage * V above the table's 0.5 V}

test per_um-body-top {the top body voltage itself is read} -body {
    figure [karlatch::model::per_um $hand id 0.15 1 0.2 0.1 1.2]
} -result 2e-05

test per_um-body-above {a body voltage just above the top fails} -body {
    karlatch::model::per_um $hand gm 0.15 1 0.200001 0.3 1.2
} -returnCodes error -match glob -result {model: gm: body voltage * V above the table's 0.2 V}

test per_um-body-negative {a negative body voltage fails} -body {
    karlatch::model::per_um $hand id 0.15 1 -0.000001 0.3 1.2
} -returnCodes error -match glob -result {model: id: body voltage * below the table's 0 V}

test per_um-drain-negative {a negative drain voltage fails} -body {
    karlatch::model::per_um $hand id 0.15 1 0 -0.01 1.2
} -returnCodes error -result {model: id: drain voltage -0.010 V below 0 V}

# Below 0.1 V the current falls linearly to zero: at vsb 0.1 V it is
# 0.5 * 40 + 0.5 * 20 = 30 uA at 0.1 V, so 15 uA at 0.05 V.
foreach {name quantity vds result} {
    id-half   id   0.05  1.5e-05
    id-zero   id   0     0
    cdd-half  cdd  0.05  8e-16
    gm-half   gm   0.05  0.0001
    cjs-half  cjs  0.05  4e-16
} {
    test per_um-below-$name "$quantity below the lowest drain voltage" -body {
        figure [karlatch::model::per_um $hand $quantity 0.15 1 0.1 $vds 1.2]
    } -result $result
}

foreach {name vsb vds vgs message} {
    drain  0.1    0.3V  1.2   {model: id: drain voltage is not a number: 0.3V}
    body   0.1x   0.3   1.2   {model: id: body voltage is not a number: 0.1x}
    empty  {}     0.3   1.2   {model: id: body voltage is not a number: }
    gate   0.1    0.3   high  {id: vgs is not a number: high}
} {
    test per_um-garbled-$name "a $name voltage that is no number fails" -body {
        karlatch::model::per_um $hand id 0.15 1 $vsb $vds $vgs
    } -returnCodes error -result $message
}

test per_um-garbled-nan {a drain voltage of nan fails} -body {
    karlatch::model::per_um $hand id 0.15 1 0.1 nan 1.2
} -returnCodes error -result {model: id: drain voltage is not a number: nan}

# ==============================================================================
# Bracket and width column
# ==============================================================================

foreach {name value result} {
    inside   0.4   {0.3 0.6}
    on       0.3   {0.05 0.3}
    bottom   0.05  {0.05 0.05}
    above    0.7   {0.6 0.6}
} {
    test bracket-$name "tabulated values around $value" -body {
        karlatch::model::bracket {0.05 0.3 0.6} $value
    } -result $result
}

# The log midpoint of 1 and 5 um is sqrt(5) = 2.236 um.
foreach {finger width} {
    2     1
    3     5
    2.23  1
    2.24  5
    0.42  1
    8     5
} {
    test width_column-$finger "a finger of $finger um is read at $width um" -body {
        karlatch::model::width_column $hand $finger
    } -result $width
}

# ==============================================================================
# Whole devices
# ==============================================================================

# id at vsb 0, vds 0.5 V, vgs 1.2 V: 80 uA/um at 1 um and 72 uA/um at 5 um
foreach {name w nf result} {
    narrow   2   1  0.00016
    fingers  10  2  0.00072
    three    6   2  0.000432
} {
    test device-id-$name "id of $w um in $nf finger(s) scales with the total width" -body {
        figure [karlatch::model::device [lone $w $nf] MX id 1.2 0.5 0]
    } -result $result
}

# At vds 0.1 V, vsb 0 V and 1 um: cdd 0.8 fF with cjd 0.4 fF, css 0.9 fF
# with cjs 0.5 fF per um. Four fingers share two drains and three sources.
#   cdd = (0.8 - 0.4 + 0.4 * 2 / 4) * 4 = 2.4 fF
#   css = (0.9 - 0.5 + 0.5 * 3 / 4) * 4 = 3.1 fF
# Three fingers have two of each, one finger one of each.
foreach {name quantity w nf result} {
    cdd-four   cdd  4  4  2.4e-15
    css-four   css  4  4  3.1e-15
    cdd-three  cdd  3  3  2e-15
    css-three  css  3  3  2.2e-15
    cdd-one    cdd  1  1  8e-16
    css-one    css  1  1  9e-16
    cgg-four   cgg  4  4  4.8e-15
} {
    test device-$name "$quantity of $nf finger(s) of 1 um" -body {
        figure [karlatch::model::device [lone $w $nf] MX $quantity 1.2 0.1 0]
    } -result $result
}

test device-vth {vth is not scaled by the width} -body {
    figure [karlatch::model::device [lone 10 2] MX vth 0.6 0.3 0.15]
} -result 0.445

test device-missing {a device missing from the sizes fails} -body {
    karlatch::model::device [lone 1 1] MY id 1.2 0.5 0
} -returnCodes error -result {model: no device MY in the sizes}

test device-no-table {a model with no table fails} -body {
    set context [context {MP {model pfet_01v8_lvt w 1 l 0.35 nf 1}}]
    karlatch::model::device $context MP id 1.2 0.5 0
} -returnCodes error -result {model: no table of pfet_01v8_lvt}

test device-garbled-width {a garbled width fails} -body {
    set context [context {MX {model nfet_01v8_lvt w 1u l 0.15 nf 1}}]
    karlatch::model::device $context MX id 1.2 0.5 0
} -returnCodes error -result {model: MX: w is missing or not a positive number}

test device-no-fingers {a device without nf fails} -body {
    set context [context {MX {model nfet_01v8_lvt w 1 l 0.15}}]
    karlatch::model::device $context MX id 1.2 0.5 0
} -returnCodes error -result {model: MX: nf is missing or not a positive number}

# ==============================================================================
# Solves
# ==============================================================================

foreach {name function result} {
    root   {v {expr {$v * $v - 0.49}}}  0.700000
    below  {v {expr {$v - 2.0}}}         1.000000
    above  {v {expr {$v + 2.0}}}         0.000000
} {
    test solve-$name "bisection of a rising function, $name" -body {
        format %.6f [karlatch::model::solve [list apply $function] 0.0 1.0]
    } -result $result
}

# MX of 2 um at vds 0.3 V and vsb 0.15 V carries 2 * 40.5 = 81 uA at vgs
# 1.2 V, linear in vgs from zero.
foreach {name current result} {
    half   40.5e-6  0.600000
    below  80.9e-6  1.198519
} {
    test gate_for_current-$name "gate voltage for [expr {$current * 1e6}] uA" -body {
        format %.6f [karlatch::model::gate_for_current [lone 2 1] MX $current 0.3 0.15]
    } -result $result
}

test gate_for_current-above {a current just past what the device carries fails} -body {
    karlatch::model::gate_for_current [lone 2 1] MX 81.1e-6 0.3 0.15
} -returnCodes error -result {model: MX cannot carry 81.1 uA at a drain voltage of 0.300 V}

# ==============================================================================
# Predictions
# ==============================================================================

# The lift of fn by MRSTN of the shipped cell into 36 fF. A 1 fs edge leaves
# the conductance no time, so the lift is half the change of channel charge
# plus the overlap, summed by hand; a 200 ps edge gives back some of it.
test injection-fast {a very fast edge puts half the channel charge on the node} -body {
    set context [dict replace [built comparator] edge 1e-15]
    set vdd 1.2
    set off [karlatch::model::device $context MRSTN cgg 0 0.05 0]
    set overlap [karlatch::model::device $context MRSTN cgd 0 0.05 0]
    set charge [expr {$overlap * $vdd}]
    set steps 1200
    for {set i 0} {$i < $steps} {incr i} {
        set vsg [expr {$vdd - ($i + 0.5) * $vdd / $steps}]
        set channel [expr {max(0.0, [karlatch::model::device $context MRSTN cgg $vsg 0.05 0] - $off)}]
        set charge [expr {$charge + $channel / 2 * $vdd / $steps}]
    }
    set hand [expr {$charge / 36e-15}]
    set lift [karlatch::model::injection $context MRSTN 36e-15]
    puts [format "injection: fast edge %.4f V, hand %.4f V" $lift $hand]
    expr {abs($lift / $hand - 1) < 0.01}
} -result 1

test injection-slow {a slower edge leaves less on the node} -body {
    set fast [karlatch::model::injection [built comparator] MRSTN 36e-15]
    set slow [karlatch::model::injection [dict replace [built comparator] edge 200e-12] MRSTN 36e-15]
    puts [format "injection: 20 ps edge %.4f V, 200 ps edge %.4f V" $fast $slow]
    expr {$slow < 0.8 * $fast && $slow > 0}
} -result 1

test predict-cell {an unknown cell fails} -body {
    karlatch::model::predict strongarm [dict create vdd 1.2 vcm 0.6 dvin 0.01]
} -returnCodes error -result {model: no topology for cell strongarm}

foreach key {vdd vcm dvin} {
    test predict-no-$key "a context without $key fails" -body {
        karlatch::model::predict modified [dict remove [dict create vdd 1.2 vcm 0.6 dvin 0.01] $key]
    } -returnCodes error -result "model: no $key given"
}

test predict-garbled-vdd {a garbled vdd fails} -body {
    karlatch::model::predict double_tail [dict replace [built double_tail] vdd 1.2V]
} -returnCodes error -result {model: vdd is not a number: 1.2V}

foreach dvin {0 -0.01} {
    test predict-dvin-$dvin "an input of $dvin V fails" -body {
        karlatch::model::predict double_tail [dict replace [built double_tail] dvin $dvin]
    } -returnCodes error -result "model: dvin must be positive, got $dvin"
}

foreach cell {conventional double_tail modified comparator} {
    test predict-$cell "one prediction of $cell at tt and 10 mV" -body {
        set result [prediction $cell]
        dict with result {}
        puts [format "%s: discharge %.4f ns, latch %.4f ns, total %.4f ns, vstart %.3f V" \
            $cell $discharge $latch $total $vstart]
        list [expr {$discharge > 0}] [expr {$latch > 0}] \
            [expr {abs($total - $discharge - $latch) < 1e-12}] \
            [expr {$vstart > 0 && $vstart < 1.2}]
    } -result {1 1 1 1}
}

# ==============================================================================
# Hand calculation
# ==============================================================================

# Devices on lp and their bias in double_tail_bias, with lp at half the
# latch NMOS threshold, fn at VDD - 0.3 V and the latch top node at top.
# Each entry: device, quantity, then VGS, VDS and VSB (VSG, VSD and VBS of
# a PMOS).
proc output_devices {vdd half top} {
    set fn [expr {$vdd - 0.3}]
    set over [expr {$top - $half}]
    set body [expr {$vdd - $top}]
    return [list \
        MLP1  cdd  $over              $over  $body \
        MLN1  cdd  $half              $half  0 \
        MRP   cdd  $fn                $half  0 \
        MLP2  cgg  $over              $over  $body \
        MLN2  cgg  $half              $half  0 \
        MOPN  cgg  $half              $vdd   0 \
        MOPP  cgg  [expr {$vdd - $half}]  0.05  0]
}

# Devices on lp of the conventional cell with lp at level and dp at half.
proc conventional_devices {vdd level half} {
    set nmos [expr {$level - $half}]
    set pmos [expr {$vdd - $level}]
    set body [expr {min($half, 0.6)}]
    return [list \
        MLN1   cdd  $nmos   $nmos   $body \
        MLP1   cdd  $pmos   $pmos   0 \
        MRSTP  cdd  0       $pmos   0 \
        MLN2   cgg  $nmos   $nmos   $body \
        MLP2   cgg  $pmos   0.05    0 \
        MBPN   cgg  $level  0.05    0 \
        MBPP   cgg  $pmos   $vdd    0]
}

# C_out of the double-tail forms summed from the table lookup.
proc output_capacitance {context vdd half top} {
    return [device_sum $context [output_devices $vdd $half $top]]
}

# Capacitance of a list of devices from the table lookup: each finger at the
# nearer of 1 and 5 um, the junction part of cdd kept for its share of drains.
proc device_sum {context devices} {
    set sum 0.0
    foreach {name quantity vgs vds vsb} $devices {
        dict with context sizes $name {}
        set table [dict get $context tables $model]
        set column [expr {$w / $nf > sqrt(5) ? 5 : 1}]
        set value [interpolated $table $quantity $l $column $vsb $vds $vgs]
        if {$quantity eq "cdd"} {
            set junction [interpolated $table cjd $l $column $vsb $vds $vgs]
            set value [expr {$value - $junction * (1 - (($nf + 1) / 2) / double($nf))}]
        }
        set part [expr {$value * $w}]
        puts [format "  %-5s %s %7.3f fF" $name $quantity [expr {$part * 1e15}]]
        set sum [expr {$sum + $part}]
    }
    return $sum
}

test hand-output {C_out of the modified cell from the tables, within 2 %} -body {
    set result [prediction modified]
    set context [built modified]
    set half [expr {[dict get $result vthn] / 2}]
    set sum [output_capacitance $context 1.2 $half [dict get $result top]]
    set ratio [expr {[dict get $result c_out] / $sum}]
    puts [format "C_out: model %.3f fF, by hand %.3f fF, ratio %.4f" \
        [expr {[dict get $result c_out] * 1e15}] [expr {$sum * 1e15}] $ratio]
    expr {abs($ratio - 1) <= 0.02}
} -result 1

# I_B is half the second tail current, which MTAIL2 carries with its drain
# at the top node.
test hand-current {I_B of the modified cell is half of MTAIL2's current} -body {
    set result [prediction modified]
    set context [built modified]
    set top [dict get $result top]
    dict with context sizes MTAIL2 {}
    set column [expr {$w / $nf > sqrt(5) ? 5 : 1}]
    set tail [expr {$w * [interpolated [dict get $context tables $model] id $l $column 0 [expr {1.2 - $top}] 1.2]}]
    set ratio [expr {2 * [dict get $result ib] / $tail}]
    puts [format "I_B: model %.2f uA, MTAIL2 %.2f uA at VSD %.3f V, 2 I_B / I_tail2 %.4f" \
        [expr {[dict get $result ib] * 1e6}] [expr {$tail * 1e6}] [expr {1.2 - $top}] $ratio]
    expr {abs($ratio - 1) <= 0.02}
} -result 1

test hand-threshold {V_thn of the modified cell is MLN1's tabulated vth} -body {
    set result [prediction modified]
    set context [built modified]
    dict with context sizes MLN1 {}
    set table [dict get $context tables $model]
    set vth [karlatch::tables::lookup $table vth $l [expr {$w / $nf > sqrt(5) ? 5 : 1}] 0 0.6 0.6]
    format %.4f [expr {[dict get $result vthn] - $vth}]
} -result 0.0000

# eq. 8: the outputs charge to V_thn from I_B = I_tail2 / 2. The model adds the
# release current of MRP and a start interval, so its discharge must be longer,
# and a factor of 2 in the current or C_Lf in place of C_out makes it fall
# outside three times.
test hand-discharge {discharge of the modified cell against C_out V_thn / I_B} -body {
    set result [prediction modified]
    dict with result {}
    set balance [expr {$c_out * $vthn / $ib * 1e9}]
    puts [format "C_out %.3f fF, V_thn %.4f V, I_B %.2f uA: C_out V_thn / I_B %.4f ns" \
        [expr {$c_out * 1e15}] $vthn [expr {$ib * 1e6}] $balance]
    puts [format "model discharge %.4f ns, %.3f times the charge balance" \
        $discharge [expr {$discharge / $balance}]]
    list [expr {$discharge > $balance}] [expr {$discharge < 3 * $balance}]
} -result {1 1}

# eq. 7 from the model's own figures
test hand-latch {latch time of the modified cell from C, gm and the output difference} -body {
    set result [prediction modified]
    dict with result {}
    set hand [expr {($c_out + $c_cross) / $gm_eff * log(0.6 / $initial) * 1e9}]
    puts [format "C %.3f fF, gm %.1f uS, dV0 %.4f V: latch %.4f ns, model %.4f ns" \
        [expr {($c_out + $c_cross) * 1e15}] [expr {$gm_eff * 1e6}] $initial $hand $latch]
    format %.4f [expr {$latch / $hand}]
} -result 1.0000

# ==============================================================================
# Conventional regeneration
# ==============================================================================

test sampled-points {sampled values at, between and beyond the ends} -body {
    lmap v {0.0 0.05 0.1 0.15 0.2 -0.1 0.5} {
        figure [karlatch::model::sampled {1.0 3.0 4.0} 0.1 $v]
    }
} -result {1 2 3 3.5 4 1 4}

test sampled-one {a single sample fails} -body {
    karlatch::model::sampled {1.0} 0.1 0.0
} -returnCodes error -result {model: fewer than two samples}

# MLP2 of the conventional cell with its gate at lp and its drain at ln
foreach {name gate drain vsg vsd sign} {
    forward  0.7  1.0   0.5   0.2   1
    reverse  0.8  1.35  0.55  0.15  -1
} {
    test pull-up-$name "latch PMOS current with its drain at $drain V" -body {
        set context [built conventional]
        set current [karlatch::model::pull_up $context MLP2 $gate $drain]
        figure [expr {$current / [karlatch::model::device $context MLP2 id $vsg $vsd 0]}]
    } -result $sign
}

test pull-up-vdd {no current with the drain at VDD} -body {
    figure [karlatch::model::pull_up [built conventional] MLP2 0.5 1.2]
} -result 0

test conventional-output {lp capacitance of the conventional cell at 0.8 V, within 1 %} -body {
    set context [built conventional]
    lassign [karlatch::model::conventional_output $context 0.8 0.68 0.6] total coupling
    set sum [device_sum $context [conventional_devices 1.2 0.8 0.68]]
    puts [format "conventional lp at 0.8 V: model %.3f fF, by hand %.3f fF" \
        [expr {$total * 1e15}] [expr {$sum * 1e15}]]
    expr {abs($total / $sum - 1) <= 0.01}
} -result 1

# The latch PMOS and output inverter gates take on their channel as lp falls
# from 1.1 to 0.6 V, which the bench shows as 12 to 19 fF on lp.
test conventional-output-opens {lp capacitance and coupling grow as lp falls} -body {
    set context [built conventional]
    lassign [karlatch::model::conventional_output $context 1.1 0.68 0.6] high_total high_coupling
    lassign [karlatch::model::conventional_output $context 0.6 0.68 0.6] low_total low_coupling
    puts [format "conventional lp: %.2f fF and %.2f fF coupling at 1.1 V, %.2f fF and %.2f fF at 0.6 V" \
        [expr {$high_total * 1e15}] [expr {$high_coupling * 1e15}] \
        [expr {$low_total * 1e15}] [expr {$low_coupling * 1e15}]]
    list [expr {$low_total > 1.3 * $high_total}] [expr {$low_coupling > 4 * $high_coupling}]
} -result {1 1}

test conventional-parted {at 50 mV the latch ends with lp and ln VDD/2 apart} -body {
    set result [karlatch::model::predict conventional [dict replace [built conventional] dvin 0.05]]
    dict with result {}
    set apart [expr {abs($vlp - $vln)}]
    puts [format "conventional 50 mV: discharge %.4f ns, latch %.4f ns, lp %.3f V, ln %.3f V" \
        $discharge $latch $vlp $vln]
    list [expr {$apart >= 0.6}] [expr {$apart < 0.65}] [expr {$latch > 0}]
} -result {1 1 1}

test conventional-coupling {an lp to ln coupling above the lp capacitance fails} -body {
    karlatch::model::predict conventional [dict replace [built conventional] extra {lp-ln 1e-12}]
} -returnCodes error -result {model: the coupling of lp and ln exceeds their own capacitance}

cleanupTests
