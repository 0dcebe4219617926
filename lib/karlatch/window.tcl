# ------------------------------------------------------------------------------
# window.tcl  common-mode window of the comparator as margins
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require karlatch::offset
package require karlatch::model
package require karlatch::proof
package require karlatch::trip

namespace eval karlatch::window {
    namespace export point margins call worst limiting

    variable commons  {0.45 0.6 0.8 1.1}

    # decide bench: input, evaluation and reset phases of the 4 ns period,
    # and the level the winner must reach
    variable dvin      0.05
    variable phase     2e-9
    variable reset     2e-9
    variable winner    0.2
    variable load      20e-15

    # plateau bench: lowest fn within this time of the clock edge's midpoint
    variable plateau   600e-12

    # devices tried for the limiting one besides the offset pairs, and the
    # width step
    variable candidates {
        tail     {MTAIL1}
        latch    {MTAIL2}
        equalise {MEQ}
    }
    variable widen 1.2

    # bands of the second simulations
    variable decision_band 1.25
    variable plateau_bound 0.030
    variable source_band   1.5

    # corners of the low-end transients
    variable transient_corners {tt ss_cold ff_cold}

    # steps of the reset phase, log spaced from the first one
    variable reset_steps 60
    variable reset_first 1e-13
}

proc karlatch::window::fail {message} {
    return -code error -errorcode {KARLATCH WINDOW} "window: $message"
}

proc karlatch::window::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# ==============================================================================
# Context
# ==============================================================================

# Context of one corner and common mode, with the wiring of an extracted
# netlist when one is given.
proc karlatch::window::context {root corner vcm {sizes {}} {netlist {}}} {
    set context [karlatch::offset::context $root $corner $vcm $sizes]
    if {$netlist ne ""} {
        dict set context extra [wiring $netlist]
    }
    return $context
}

# Wiring capacitance of the extracted nets that the model reads.
proc karlatch::window::wiring {netlist} {
    dict merge [karlatch::proof::wiring $netlist $karlatch::proof::nets] \
        [karlatch::proof::coupling $netlist $karlatch::proof::pairs]
}

# ==============================================================================
# Figures
# ==============================================================================

# Output inverter: the winner's output falls from VDD to the decide bench's
# level through MOPN with its gate at VDD, into the load and the drains of
# MOPN, MOPP and, where the sizes hold it, the reset PMOS MOPR.
proc karlatch::window::inverter {context} {
    variable winner
    variable load
    dict with context {}
    set pull [dict get $devices MOPN]
    set low [expr {$winner * $vdd}]
    set sum 0.0
    set count 8
    for {set k 0} {$k < $count} {incr k} {
        set vds [expr {$vdd - ($vdd - $low) * ($k + 0.5) / $count}]
        set sum [expr {$sum + 1.0 / [lindex [karlatch::offset::figures $pull $vdd $vds 0] 0]}]
    }
    set node [expr {$load + [karlatch::offset::charge $pull cdd $vdd [expr {$vdd / 2}] 0] +
        [karlatch::offset::charge [dict get $devices MOPP] cdd 0 [expr {$vdd / 2}] 0]}]
    if {[dict exists $devices MOPR]} {
        set node [expr {$node + [karlatch::offset::charge [dict get $devices MOPR] cdd 0 \
            [expr {$vdd / 2}] 0]}]
    }
    return [expr {$node * ($vdd - $low) * $sum / $count}]
}

# Source-node difference at the rising edge. In reset the input devices
# charge the joined sources as followers, and MEQ and the switches join sn
# and sp. The common level is stepped from ground over the reset phase, and
# the difference follows the input as the followers' gm against the joining
# conductance.
proc karlatch::window::sources {context} {
    variable dvin
    variable reset
    variable reset_steps
    variable reset_first
    dict with context {}
    set input [dict get $devices MINP]
    set switch [dict get $devices MSWN]
    set tail [dict get $devices MTAIL1]
    set reach [lindex $input 0 1 end]
    set gate_top [expr {[lindex $input 0 2] + ([lindex $input 0 4] - 1) * [lindex $input 0 3]}]

    # capacitance of sn, sp and the tail together
    set half [expr {min($reach, $vcm / 2)}]
    set node [expr {2 * ([karlatch::offset::charge $input css [expr {$vcm - $half}] [expr {$vdd - $half}] $half] +
        [karlatch::offset::charge $switch cdd [expr {$vdd - $half}] 0.0 $half] +
        [karlatch::offset::charge $switch css [expr {$vdd - $half}] 0.0 $half]) +
        [karlatch::offset::charge $tail cdd 0 $half 0] +
        2 * [karlatch::offset::wiring $context sn] + [karlatch::offset::wiring $context tail]}]
    if {[dict exists $devices MEQ]} {
        set equaliser [dict get $devices MEQ]
        set node [expr {$node + [karlatch::offset::charge $equaliser cdd [expr {$vdd - $half}] 0.0 $half] +
            [karlatch::offset::charge $equaliser css [expr {$vdd - $half}] 0.0 $half]}]
    }

    # common level, implicit in its own conductance
    set level 0.0
    set t 0.0
    set ratio [expr {pow($reset / $reset_first, 1.0 / $reset_steps)}]
    set dt $reset_first
    while {$t < $reset * (1 - 1e-9)} {
        set dt [expr {min($dt, $reset - $t)}]
        set body [expr {min($reach, $level)}]
        lassign [karlatch::offset::figures $input [expr {min($gate_top, max(0.0, $vcm - $level))}] \
            [expr {$vdd - $level}] $body] current gm gds gmb
        set leak [lindex [karlatch::offset::figures $tail 0 [expr {max(0.0, $level)}] 0] 0]
        set net [expr {2 * $current - $leak}]
        set slope [expr {2 * ($gm + $gds + $gmb)}]
        set level [expr {min($vcm, $level + $net * $dt / ($node + $slope * $dt))}]
        set t [expr {$t + $dt}]
        set dt [expr {$dt * $ratio}]
    }

    # difference against the joining conductance at the edge
    set body [expr {min($reach, $level)}]
    lassign [karlatch::offset::figures $input [expr {min($gate_top, max(0.0, $vcm - $level))}] \
        [expr {$vdd - $level}] $body] current gm gds gmb
    set join [lindex [karlatch::offset::figures $switch [expr {min($gate_top, $vdd - $level)}] 0.0 $body] 2]
    set equalising 0.0
    if {[dict exists $devices MEQ]} {
        set equalising [lindex [karlatch::offset::figures [dict get $devices MEQ] \
            [expr {min($gate_top, $vdd - $level)}] 0.0 $body] 2]
    }
    set difference [expr {$dvin * $gm / ($gm + $gmb + $gds + 2 * $equalising + $join)}]
    return [dict create level $level difference $difference follower $gm \
        switch $join equaliser $equalising current $current]
}

# Terms of eq. 16 at the first stage's bias at the start of evaluation,
# fn at VDD, as the delay model solves it: the low end as printed, the high
# end as printed and as its own middle line gives it, with the control
# device carrying the branch current with its gate and drain together.
proc karlatch::window::equation16 {context} {
    dict with context {}
    set bias [karlatch::model::first_stage $context MINP MSWN MTAIL1]
    set current [dict get $bias i1]
    set source [dict get $bias vs]
    set tail [dict get $bias vt]
    set vgs_input [expr {$vcm - $source}]
    set vth_input [karlatch::offset::charge [dict get $devices MINP] vth $vgs_input [expr {$vdd - $source}] $source]
    set vth_switch [karlatch::offset::charge [dict get $devices MSWN] vth [expr {$vdd - $tail}] \
        [expr {max(0.0, $source - $tail)}] $tail]
    set vth_tail [karlatch::offset::charge [dict get $devices MTAIL1] vth $vdd [expr {max(0.0, $tail)}] 0]
    set control [dict get $devices MCN]
    set top [expr {[lindex $control 0 2] + ([lindex $control 0 4] - 1) * [lindex $control 0 3]}]
    set vsg_control [karlatch::model::solve [list apply {{device current v} {
        expr {[lindex [karlatch::offset::figures $device $v $v 0] 0] - $current}
    }} $control $current] 0.0 $top 30]

    set overdrive_input [expr {$vgs_input - $vth_input}]
    set overdrive_switch [expr {$vdd - $tail - $vth_switch}]
    set overdrive_tail [expr {$vdd - $vth_tail}]
    dict create current $current vgs_input $vgs_input vth_input $vth_input \
        overdrive_input $overdrive_input overdrive_switch $overdrive_switch \
        overdrive_tail $overdrive_tail vsg_control $vsg_control \
        low [expr {$vgs_input + $overdrive_switch + $overdrive_tail}] \
        high_printed [expr {$vdd - $overdrive_input}] \
        high [expr {$vdd - $vsg_control + $vth_input}]
}

# Margins of one corner and common mode: the decision time against the
# evaluation phase, the plateau of fn against the threshold of MRP, and the
# source-node difference against the input.
proc karlatch::window::point {context} {
    variable dvin
    variable phase
    variable plateau
    dict set context follow [dict create dvin $dvin plateau $plateau]
    set path [karlatch::offset::trajectory $context]
    set vdd [dict get $context vdd]

    set decided [dict get $path decided]
    set inverter [inverter $context]
    if {$decided eq ""} {
        set decision Inf
        set low -Inf
    } else {
        set decision [expr {$decided + $inverter}]
        set low [expr {$phase - $decision}]
    }
    set half [expr {$vdd / 2}]
    set threshold [karlatch::offset::charge [dict get $context devices MRP] vth $half $half 0]
    set lowest [dict get $path lowest]
    set sources [sources $context]
    set difference [dict get $sources difference]
    return [dict create decision $decision inverter $inverter low $low \
        plateau $lowest threshold $threshold high [expr {$lowest - $threshold}] \
        source $difference source_margin [expr {$dvin - $difference}] \
        source_level [dict get $sources level] call [call $low [expr {$lowest - $threshold}] \
        [expr {$dvin - $difference}]]]
}

# A point is called right when the decision comes within the phase, and the
# latch either waits for the first stage (plateau above the threshold of
# MRP) or is released with the input's sign at fn and fp (source-node
# difference below the input).
proc karlatch::window::call {low high source} {
    foreach {name value} [list low $low high $high source $source] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            fail "the $name margin is not a number: $value"
        }
    }
    if {$low > 0 && ($high > 0 || $source > 0)} {
        return right
    }
    return wrong
}

# ==============================================================================
# Corners
# ==============================================================================

# Corner of the lowest value in a dict of corner to value. Ties go to the
# corner listed first.
proc karlatch::window::worst {values} {
    set found {}
    dict for {corner value} $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            fail "$corner: margin is not a number: $value"
        }
        if {$found eq "" || $value < $lowest} {
            set found $corner
            set lowest $value
        }
    }
    if {$found eq ""} {
        fail "no margins to compare"
    }
    return $found
}

# The pair whose wider devices move a margin the most, with the move.
proc karlatch::window::limiting {root corner vcm sizes netlist figure} {
    variable candidates
    variable widen
    set entries [karlatch::schematic::read_sizes $sizes]
    set base [dict get [point [context $root $corner $vcm $sizes $netlist]] $figure]
    set best {}
    set largest -1
    dict for {pair members} [dict merge $karlatch::offset::pairs $candidates] {
        set changed $entries
        set present 0
        foreach name $members {
            if {[dict exists $changed $name]} {
                dict set changed $name w [expr {[dict get $changed $name w] * $widen}]
                set present 1
            }
        }
        if {!$present} {
            continue
        }
        set context [karlatch::offset::context $root $corner $vcm $sizes]
        dict set context sizes $changed
        dict set context devices [karlatch::offset::devices $context]
        dict set context lines [karlatch::offset::bias_lines $context]
        if {$netlist ne ""} {
            dict set context extra [wiring $netlist]
        }
        set value [dict get [point $context] $figure]
        if {![number $value] || ![number $base]} {
            set move [expr {[number $value] == [number $base] ? 0.0 : Inf}]
        } else {
            set move [expr {$value - $base}]
        }
        if {abs($move) > $largest} {
            set largest [expr {abs($move)}]
            set best [list $pair [lindex $members 0] $move]
        }
    }
    return $best
}

# ==============================================================================
# Benches
# ==============================================================================

# Wrong decisions of the decide bench at every corner and common mode, from
# the values.csv of a sign-off run or a signoff sim, as a dict of corner to
# common mode to count.
proc karlatch::window::decisions {file corners} {
    variable commons
    set counts [dict create]
    foreach line [split [karlatch::tables::slurp $file "bench values"] \n] {
        if {![string match "common_mode,*" $line]} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 5 ||
                ![regexp {^(\w+) vcm=([0-9.]+)$} [lindex $fields 1] -> corner vcm] ||
                ![number [lindex $fields 2]]} {
            fail "$file: unreadable row: $line"
        }
        set vcm [format %g $vcm]
        if {[dict exists $counts $corner $vcm]} {
            fail "$file: $corner at Vcm $vcm V given twice"
        }
        dict set counts $corner $vcm [lindex $fields 2]
    }
    foreach corner $corners {
        foreach vcm $commons {
            if {![dict exists $counts $corner [format %g $vcm]]} {
                fail "$file: no decide count at $corner, Vcm $vcm V"
            }
        }
    }
    return $counts
}

# Plateau of fn in V at every corner from the plateau bench's logs under a
# spec folder.
proc karlatch::window::plateaus {folder corners} {
    set found [dict create]
    foreach corner $corners {
        set log [file join $folder plateau ${corner}_vcm_1.1 run.log]
        set text [karlatch::tables::slurp $log "plateau log"]
        set values [regexp -all -inline -line {^\s*plateau_mv\s*=\s*(\S+)\s*$} $text]
        if {[llength $values] != 2 || ![number [lindex $values 1]]} {
            fail "$log: no single plateau_mv"
        }
        dict set found $corner [expr {[lindex $values 1] / 1000.0}]
    }
    return $found
}

# Runs one bench of the sign-off configuration on the schematic into a
# folder and returns its spec folder.
proc karlatch::window::simulate {root bench folder} {
    file delete -force $folder
    karlatch::trip::simulate $root [file join $root signoff comparator.toml] $bench --schematic \
        --samples 0 -j 4 --out $folder
    return [file join $folder spec]
}

# ==============================================================================
# Judges
# ==============================================================================

# The model's call against the bench's count of wrong decisions.
proc karlatch::window::judge_call {call wrong} {
    if {$call ni {right wrong}} {
        fail "unreadable call: $call"
    }
    if {![number $wrong] || $wrong < 0} {
        fail "unreadable count of wrong decisions: $wrong"
    }
    set bench [expr {$wrong > 0 ? "wrong" : "right"}]
    return [expr {$call eq $bench}]
}

# A figure against its bench within a factor either way.
proc karlatch::window::judge_ratio {model bench band} {
    foreach {name value} [list model $model bench $bench] {
        if {![number $value] || $value <= 0} {
            fail "$name figure is not a positive number: $value"
        }
    }
    set ratio [expr {double($bench) / $model}]
    return [expr {max($ratio, 1.0 / $ratio) <= $band * (1 + 1e-12)}]
}

# A figure against its bench within a difference.
proc karlatch::window::judge_difference {model bench bound} {
    foreach {name value} [list model $model bench $bench] {
        if {![number $value]} {
            fail "$name figure is not a number: $value"
        }
    }
    return [expr {abs($model - $bench) <= $bound * (1 + 1e-12)}]
}

# ==============================================================================
# Check
# ==============================================================================

# Model against the benches on the schematic, or on an extracted netlist
# with the spec folder of its sign-off run. Returns a list of cases, each a
# dict of name, figure, unit, model, bench and passed.
proc karlatch::window::check {root mode {netlist {}} {spec {}}} {
    variable commons
    variable decision_band
    variable plateau_bound
    variable source_band
    variable transient_corners
    variable dvin

    set limits [file join $root signoff comparator.limits.toml]
    set settings [karlatch::tables::corners $limits]
    set corners [dict keys $settings]
    set build [file join $root build window $mode]
    file mkdir $build
    switch -- $mode {
        schematic {
            set netlist [file join $root build netlist comparator.spice]
            set wired {}
            set counts [decisions [file join [simulate $root decide [file join $build decide]] values.csv] $corners]
            set plateaus [plateaus [simulate $root plateau [file join $build plateau]] $corners]
        }
        extracted {
            foreach {name path} [list netlist $netlist "sign-off spec folder" $spec] {
                if {$path eq "" || ![file exists $path]} {
                    fail "no $name: $path"
                }
            }
            set netlist [file normalize $netlist]
            set wired $netlist
            set counts [decisions [file join $spec values.csv] $corners]
            set plateaus [plateaus $spec $corners]
        }
        default {
            fail "mode $mode is neither schematic nor extracted"
        }
    }

    # model at every point
    set figures [dict create]
    foreach corner $corners {
        foreach vcm $commons {
            dict set figures $corner $vcm [point [context $root $corner $vcm {} $wired]]
        }
    }

    set cases {}
    foreach corner $corners {
        foreach vcm $commons {
            set point [dict get $figures $corner $vcm]
            set wrong [dict get $counts $corner [format %g $vcm]]
            lappend cases [dict create name "$mode-$corner-$vcm-call" figure call unit {} \
                model [dict get $point call] bench [expr {$wrong > 0 ? "wrong ([expr {int($wrong)}] of 8)" : "right"}] \
                passed [judge_call [dict get $point call] $wrong] \
                margins [format "low %+.3f ns, plateau %+.1f mV, source %+.1f mV" \
                    [expr {[dict get $point low] * 1e9}] [expr {[dict get $point high] * 1e3}] \
                    [expr {[dict get $point source_margin] * 1e3}]]]
        }
        set model [dict get $figures $corner 1.1 plateau]
        set bench [dict get $plateaus $corner]
        lappend cases [dict create name "$mode-$corner-plateau" figure plateau unit mV \
            model [expr {$model * 1e3}] bench [expr {$bench * 1e3}] \
            passed [judge_difference $model $bench $plateau_bound]]
    }
    if {$mode eq "schematic"} {
        return $cases
    }

    # second simulations of the extracted netlist
    package require karlatch::transient
    set runs [file join $build runs]
    set lowend [dict create]
    foreach corner $transient_corners {
        lassign [dict get $settings $corner] process temp
        dict set lowend $corner [dict create netlist $netlist process $process temp $temp \
            vcm [lindex $commons 0] dvin $dvin]
    }
    set sources [dict create]
    foreach corner $corners {
        lassign [dict get $settings $corner] process temp
        dict set sources $corner [dict create netlist $netlist process $process temp $temp \
            vcm [lindex $commons end] dvin $dvin]
    }
    set decided [karlatch::transient::lowend [file join $runs lowend] $lowend]
    set followed [karlatch::transient::sources [file join $runs sources] $sources]

    foreach corner $transient_corners {
        set model [dict get $figures $corner [lindex $commons 0] decision]
        set bench [dict get $decided $corner decision]
        set passed [expr {[number $model] ? [judge_ratio $model $bench $decision_band] : 0}]
        lappend cases [dict create name "$mode-$corner-decision" figure decision unit ns \
            model [expr {$model * 1e9}] bench [expr {$bench * 1e9}] passed $passed]
    }
    foreach corner $corners {
        set model [dict get $figures $corner [lindex $commons end] source]
        set bench [expr {[dict get $followed $corner largest] / 1e3}]
        lappend cases [dict create name "$mode-$corner-source" figure source unit mV \
            model [expr {$model * 1e3}] bench [expr {$bench * 1e3}] \
            passed [judge_ratio $model $bench $source_band]]
    }
    return $cases
}

# Report lines of checked cases and the count of failures not listed as
# misses.
proc karlatch::window::report {cases misses} {
    set lines [list [format "%-34s %-9s %14s %14s  %s" case figure model bench verdict]]
    set failures 0
    foreach case $cases {
        dict with case {}
        if {$passed} {
            set verdict [expr {[dict exists $misses $name] ? "ok, listed as a miss" : "ok"}]
        } elseif {[dict exists $misses $name]} {
            set verdict "listed miss"
        } else {
            set verdict FAIL
            incr failures
        }
        if {$unit eq ""} {
            set shown [list $model $bench]
        } else {
            set shown [list [format "%.3f %s" $model $unit] [format "%.3f %s" $bench $unit]]
        }
        lappend lines [format "%-34s %-9s %14s %14s  %s" $name $figure {*}$shown $verdict]
        if {[dict exists $case margins]} {
            lappend lines "    [dict get $case margins]"
        }
        if {!$passed && [dict exists $misses $name]} {
            lappend lines "    [dict get $misses $name]"
        }
    }
    return [list $lines $failures]
}

package provide karlatch::window 0.1
