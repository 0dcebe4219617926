# ------------------------------------------------------------------------------
# sizer.tcl  coordinate search of the comparator sizes
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require karlatch::schematic
package require karlatch::tables
package require karlatch::model
package require karlatch::offset
package require karlatch::window
package require karlatch::noise

namespace eval karlatch::sizer {

    # ==========================================================================
    # Specification
    # ==========================================================================

    # key, fields and unit of every entry of a specification
    variable entries {
        kit              {}
        supply           {}
        load             {}
        clock            {period_ns duty edge_ps}
        delay            {max_ns dvin_mv vcm}
        offset_sigma     {max_mv vcm}
        offset_spread    {max_mv vcm}
        noise_rms        {max_mv}
        energy           {max_pj}
        common_mode      {low high dvin_mv}
        standby_current  {max_ua}
        corners          {}
        search           {evaluations candidates}
    }

    # ==========================================================================
    # Guard bands
    # ==========================================================================

    # Bench over model at each corner, the largest measured, so that a margin
    # of zero still holds on the extracted cell. Sources:
    #   delay        doc/model.md 5.1, extracted total ratio, 10 and 50 mV
    #   offset       doc/offset.md extracted sigma over doc/model.md 6.3
    #                model at 0.6 V; ss_hot and ff_hot at the 11 % of three
    #                standard errors of 40 samples, where the model runs high
    #   noise        doc/model.md 8.6, extracted density ratio up to 1.10
    #   decision     doc/model.md 7.2 and 7.5, the window check's 1.25x
    #   source       doc/model.md 7.5, the window check's 1.5x
    variable bands {
        delay     {tt 1.26  ss_cold 1.15  ss_hot 1.23  ff_cold 1.26  ff_hot 1.18}
        offset    {tt 1.12  ss_cold 1.50  ss_hot 1.11  ff_cold 1.24  ff_hot 1.11}
        noise     {tt 1.10  ss_cold 1.10  ss_hot 1.10  ff_cold 1.10  ff_hot 1.10}
        decision  {tt 1.25  ss_cold 1.25  ss_hot 1.25  ff_cold 1.25  ff_hot 1.25}
        source    {tt 1.50  ss_cold 1.50  ss_hot 1.50  ff_cold 1.50  ff_hot 1.50}
        energy    {tt 1.00  ss_cold 1.00  ss_hot 1.00  ff_cold 1.00  ff_hot 1.00}
        standby   {tt 1.00  ss_cold 1.00  ss_hot 1.00  ff_cold 1.00  ff_hot 1.00}
    }

    # row, figure it reads, band, unit
    variable rows {
        delay             {figure delay_ns   band delay     unit ns}
        offset_sigma      {figure offset_mv  band offset    unit mV}
        offset_spread     {figure offset_mv  band offset    unit mV}
        noise_rms         {figure noise_mv   band noise     unit mV}
        energy            {figure energy_pj  band energy    unit pJ}
        standby_current   {figure standby_ua band standby   unit uA}
        common_mode_low   {figure low_ns     band decision  unit ns}
        common_mode_high  {figure high_ns    band decision  unit ns}
        common_mode_source {figure source_mv band source    unit mV}
        common_mode_plateau {figure plateau_mv band none    unit mV}
    }

    # printed with the high end, never held or raised
    variable printed {common_mode_plateau}

    # ==========================================================================
    # Moves
    # ==========================================================================

    # Devices that move, pairs together. The output inverters move only when
    # the delay is unmet. Widths stay inside the range that the layout
    # generator was tested over (doc/layout_range.md).
    variable groups {
        release   {devices {MRP MRN}     w {0.42 2.0}  nf {1 2}}
        tail      {devices {MTAIL2}      w {4.0 16.0}  nf {1 4}}
        control   {devices {MCN MCP}     w {2.0 16.0}  nf {1 4}}
        input     {devices {MINP MINN}   w {15.0 60.0} nf {2 8}}
        output_n  {devices {MOPN MONN}   w {1.0 8.0}   nf {1 2}}
        output_p  {devices {MOPP MONP}   w {0.42 4.0}  nf {1 2}}
    }
    variable delay_groups {output_n output_p}

    # tabulated lengths up to 1 um
    variable lengths {
        nfet_01v8_lvt  {0.15 0.25 0.35 0.5 0.75 1.0}
        pfet_01v8_lvt  {0.35 0.5 0.75 1.0}
    }

    variable finger      0.42
    variable first_step  0.05
    variable last_step   0.40
    variable grid        0.005
    variable tolerance   1e-9

    # ==========================================================================
    # Model state
    # ==========================================================================

    variable root     {}
    variable base     {}
    variable netlist  {}
    variable extra    {}
    variable contexts [dict create]
    variable coefficients {}
    variable cache    [dict create]
    variable counts   [dict create]
    variable figured  [dict create]
}

proc karlatch::sizer::fail {message} {
    return -code error -errorcode {KARLATCH SIZER} "size: $message"
}

proc karlatch::sizer::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# ==============================================================================
# Specification
# ==============================================================================

proc karlatch::sizer::read_spec {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: specification not found or not readable"
    }
    set channel [open $path r]
    set script [read $channel]
    close $channel

    set slave [interp create -safe]
    interp limit $slave command -value 100000
    try {
        $slave eval $script
        if {![$slave eval {info exists specification}]} {
            error "does not set the variable specification"
        }
        set spec [$slave eval {set specification}]
    } on error {message} {
        fail "$path: $message"
    } finally {
        interp delete $slave
    }
    return [check_spec $path $spec]
}

proc karlatch::sizer::check_spec {path spec} {
    variable entries
    if {[catch {dict size $spec}]} {
        fail "$path: specification is not a dict"
    }
    dict for {key fields} $entries {
        if {![dict exists $spec $key]} {
            fail "$path: no $key"
        }
        set value [dict get $spec $key]
        if {[llength $fields] == 0} {
            continue
        }
        if {[catch {dict size $value}]} {
            fail "$path: $key is not a dict of $fields"
        }
        foreach field $fields {
            if {![dict exists $value $field] || ![number [dict get $value $field]]} {
                fail "$path: $key $field is missing or not a number"
            }
            if {[dict get $value $field] <= 0} {
                fail "$path: $key $field must be positive"
            }
        }
    }
    foreach key [dict keys $spec] {
        if {![dict exists $entries $key]} {
            fail "$path: unknown entry $key"
        }
    }
    foreach key {supply load} {
        if {![number [dict get $spec $key]] || [dict get $spec $key] <= 0} {
            fail "$path: $key is not a positive number"
        }
    }
    if {[dict get $spec kit] ne "sky130"} {
        fail "$path: no device tables for kit [dict get $spec kit]"
    }
    if {[llength [dict get $spec corners]] == 0} {
        fail "$path: no corners"
    }
    dict with spec common_mode {
        if {$low >= $high} {
            fail "$path: common_mode low $low V is not below high $high V"
        }
    }
    return $spec
}

# The model evaluates the benches' conditions, so a specification that asks
# for other ones cannot be sized.
proc karlatch::sizer::check_conditions {spec limits} {
    set supplies [karlatch::offset::supplies $limits]
    foreach corner [dict get $spec corners] {
        if {![dict exists $supplies $corner]} {
            fail "no corner $corner in $limits"
        }
        if {abs([dict get $supplies $corner] - [dict get $spec supply]) > 1e-9} {
            fail "supply [dict get $spec supply] V differs from $corner's [dict get $supplies $corner] V"
        }
    }
    set phase [expr {[dict get $spec clock period_ns] * (1 - [dict get $spec clock duty]) * 1e-9}]
    foreach {name wanted given} [list \
            "evaluation phase" $karlatch::window::phase $phase \
            "load" $karlatch::window::load [expr {[dict get $spec load] * 1e-15}] \
            "window input" $karlatch::window::dvin [expr {[dict get $spec common_mode dvin_mv] * 1e-3}]] {
        if {abs($wanted - $given) > 1e-6 * abs($wanted)} {
            fail "the model evaluates a $name of $wanted, the specification asks for $given"
        }
    }
}

# ==============================================================================
# Adapter
# ==============================================================================

# Every corner figure of the search is computed here. figures is a list of
# delay, offset, noise, low, high, energy and standby.
proc karlatch::sizer::model_figures {sizes corner spec figures} {
    variable root
    variable base
    variable netlist
    variable extra
    variable coefficients
    set result [dict create]
    set vdd [dict get $spec supply]

    if {"delay" in $figures} {
        set tables [tables $corner]
        set context [dict create sizes $sizes tables $tables vdd $vdd \
            vcm [dict get $spec delay vcm] dvin [expr {[dict get $spec delay dvin_mv] * 1e-3}] \
            extra $extra]
        dict set result delay_ns [dict get [karlatch::model::predict comparator $context] total]
    }

    if {"offset" in $figures} {
        set context [resized [context offset $corner [dict get $spec offset_sigma vcm]] $sizes]
        set sigma [karlatch::offset::sigma $context $coefficients]
        dict set result offset_mv [dict get $sigma total]
        dict set result release_mv [dict get [karlatch::offset::shares $sigma] release]
    }

    if {"noise" in $figures} {
        set context [resized [context noise $corner {}] $sizes]
        foreach name {MINP MSWN MCN MRSTN MRP MLN1 MLP1} {
            dict set context noise_curves $name [karlatch::noise::curves $context $name]
        }
        dict set result noise_mv [dict get [karlatch::noise::figures $context] rms_mv]
    }

    foreach {figure vcm} [list low [dict get $spec common_mode low] high [dict get $spec common_mode high]] {
        if {$figure ni $figures} {
            continue
        }
        set point [karlatch::window::point [resized [context window $corner $vcm] $sizes]]
        dict set result ${figure}_ns [expr {[dict get $point decision] * 1e9}]
        if {$figure eq "high"} {
            dict set result source_mv [expr {[dict get $point source] * 1e3}]
            dict set result plateau_mv [expr {[dict get $point high] * 1e3}]
        }
    }

    # no energy or standby model yet
    return $result
}

proc karlatch::sizer::setup {project spec {extracted {}}} {
    variable root
    variable base
    variable netlist
    variable extra
    variable contexts
    variable coefficients
    variable cache
    set root $project
    set base [file join $root design comparator sizes.tcl]
    set netlist $extracted
    set extra {}
    if {$netlist ne ""} {
        if {![file readable $netlist]} {
            fail "$netlist: extracted netlist not found or not readable"
        }
        set extra [karlatch::window::wiring $netlist]
    }
    set contexts [dict create]
    set cache [dict create]
    set limits [file join $root signoff comparator.limits.toml]
    check_conditions $spec $limits
    foreach corner [dict get $spec corners] {
        tables $corner
    }
    set coefficients [karlatch::offset::coefficients [file join $root build tables mismatch.txt]]
}

proc karlatch::sizer::tables {corner} {
    variable root
    set tables [dict create]
    foreach model {nfet_01v8_lvt pfet_01v8_lvt} {
        dict set tables $model [karlatch::offset::table [file join $root build tables] $model $corner]
    }
    return $tables
}

# One context a kind, corner and common mode, built from the design's sizes
# and reused with the sizes swapped in.
proc karlatch::sizer::context {kind corner vcm} {
    variable root
    variable base
    variable netlist
    variable extra
    variable contexts
    set key [list $kind $corner $vcm]
    if {![dict exists $contexts $key]} {
        switch -- $kind {
            offset {
                set context [karlatch::offset::context $root $corner $vcm $base]
                dict set context extra $extra
            }
            noise {
                set context [karlatch::noise::context $root $corner $base $netlist]
            }
            window {
                set context [karlatch::window::context $root $corner $vcm $base $netlist]
            }
        }
        dict set contexts $key $context
    }
    return [dict get $contexts $key]
}

proc karlatch::sizer::resized {context sizes} {
    dict set context sizes $sizes
    dict set context devices [karlatch::offset::devices $context]
    dict set context lines [karlatch::offset::bias_lines $context]
    return $context
}

# ==============================================================================
# Margins
# ==============================================================================

proc karlatch::sizer::band {name corner} {
    variable bands
    if {![dict exists $bands $name $corner]} {
        fail "no guard band of $name at $corner"
    }
    return [dict get $bands $name $corner]
}

# Figures each row reads.
proc karlatch::sizer::needs {row} {
    switch -- $row {
        delay              {return delay}
        offset_sigma       -
        offset_spread      {return offset}
        noise_rms          {return noise}
        energy             {return energy}
        standby_current    {return standby}
        common_mode_low    {return low}
        common_mode_high   -
        common_mode_source -
        common_mode_plateau {return high}
    }
    fail "unknown row $row"
}

# Limit and scale of a row, in the unit of its margin.
proc karlatch::sizer::limit {spec row} {
    switch -- $row {
        delay              {return [dict get $spec delay max_ns]}
        offset_sigma       {return [dict get $spec offset_sigma max_mv]}
        offset_spread      {return [dict get $spec offset_spread max_mv]}
        noise_rms          {return [dict get $spec noise_rms max_mv]}
        energy             {return [dict get $spec energy max_pj]}
        standby_current    {return [dict get $spec standby_current max_ua]}
        common_mode_low    -
        common_mode_high   {return [expr {[dict get $spec clock period_ns] * (1 - [dict get $spec clock duty])}]}
        common_mode_source {return [dict get $spec common_mode dvin_mv]}
    }
    fail "unknown row $row"
}

# Margin of one row at one corner, positive when met with its band, or
# an empty string when the figure is not modelled.
proc karlatch::sizer::margin {spec row corner figures} {
    variable rows
    set figure [dict get $rows $row figure]
    if {![dict exists $figures $figure]} {
        return {}
    }
    set value [dict get $figures $figure]
    if {$row eq "common_mode_plateau"} {
        return $value
    }
    if {![number $value]} {
        if {$value eq "Inf"} {
            return -Inf
        }
        fail "$row at $corner: $figure is not a number: $value"
    }
    set scaled [expr {$value * [band [dict get $rows $row band] $corner]}]
    set bound [limit $spec $row]
    if {$row eq "offset_spread"} {
        set scaled [expr {3 * $scaled}]
    }
    return [expr {$bound - $scaled}]
}

# Margins of every row at the corners given, as row -> corner -> margin.
proc karlatch::sizer::margins {spec sizes corners evaluator {wanted {}}} {
    variable rows
    variable figured
    set result [dict create]
    set figured [dict create]
    foreach corner $corners {
        set figures [dict create]
        set rows_here [expr {[llength $wanted] ? [dict get $wanted $corner] : [dict keys $rows]}]
        set asked [lsort -unique [lmap row $rows_here {needs $row}]]
        if {"high" in $asked && "common_mode_plateau" ni $rows_here} {
            lappend rows_here common_mode_plateau
        }
        set figures [evaluate $evaluator $sizes $corner $spec $asked]
        dict set figured $corner $figures
        foreach row $rows_here {
            set value [margin $spec $row $corner $figures]
            if {$value ne ""} {
                dict set result $row $corner $value
            }
        }
    }
    return $result
}

proc karlatch::sizer::evaluate {evaluator sizes corner spec figures} {
    variable cache
    variable counts
    set key [list $evaluator $sizes $corner $figures]
    if {![dict exists $cache $key]} {
        dict set cache $key [{*}$evaluator $sizes $corner $spec $figures]
        foreach figure $figures {
            dict incr counts $figure
        }
        dict incr counts evaluations
    }
    return [dict get $cache $key]
}

# Smallest value of a dict of corner to margin, ties to the first listed.
proc karlatch::sizer::least {values} {
    set found {}
    dict for {corner value} $values {
        if {![number $value] && $value ne "-Inf"} {
            fail "$corner: margin is not a number: $value"
        }
        if {$found eq "" || $value < $smallest} {
            set found $corner
            set smallest $value
        }
    }
    if {$found eq ""} {
        fail "no margins to compare"
    }
    return $found
}

# Sum of the unmet margins, each over its row's limit.
proc karlatch::sizer::shortfall {spec margins unmet} {
    set sum 0.0
    foreach pair $unmet {
        lassign $pair row corner
        if {![dict exists $margins $row $corner]} {
            continue
        }
        set value [dict get $margins $row $corner]
        # a point that never decides counts as a fixed large shortfall
        if {$value eq "-Inf"} {
            set sum [expr {$sum + 1e6}]
            continue
        }
        if {$value < 0} {
            set sum [expr {$sum - $value / [limit $spec $row]}]
        }
    }
    return $sum
}

# Gate area in um2, the last tie-break.
proc karlatch::sizer::area {sizes} {
    set sum 0.0
    dict for {name entry} $sizes {
        set sum [expr {$sum + [dict get $entry w] * [dict get $entry l]}]
    }
    return $sum
}

# ==============================================================================
# Moves
# ==============================================================================

proc karlatch::sizer::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Sizes after one move of a group, or an empty string when the move leaves
# the group's range.
proc karlatch::sizer::move {sizes group kind direction step} {
    variable groups
    variable lengths
    variable finger
    set range [dict get $groups $group]
    lassign [dict get $range w] low high
    lassign [dict get $range nf] fewest most
    set first [lindex [dict get $range devices] 0]
    if {![dict exists $sizes $first]} {
        fail "no device $first in the sizes"
    }
    set entry [dict get $sizes $first]
    dict with entry {}
    switch -- $kind {
        w {
            set w [snap [expr {$w * (1 + $direction * $step)}]]
            if {$w == [dict get $entry w]} {
                set w [snap [expr {$w + $direction * 0.005}]]
            }

            # a step past the range stops at its edge
            if {$direction < 0 && $w < $low && [dict get $entry w] > $low} {
                set w [snap $low]
            } elseif {$direction > 0 && $w > $high && [dict get $entry w] < $high} {
                set w [snap $high]
            }
        }
        l {
            set list [dict get $lengths $model]
            set index [lsearch -real $list $l]
            if {$index < 0} {
                return {}
            }
            incr index $direction
            if {$index < 0 || $index >= [llength $list]} {
                return {}
            }
            set l [lindex $list $index]
        }
        nf {
            incr nf $direction
        }
    }
    if {$w < $low - 1e-9 || $w > $high + 1e-9 || $nf < $fewest || $nf > $most
            || $w / $nf < $finger - 1e-9} {
        return {}
    }
    foreach name [dict get $range devices] {
        if {![dict exists $sizes $name]} {
            fail "no device $name in the sizes"
        }
        dict set sizes $name w $w
        dict set sizes $name l $l
        dict set sizes $name nf $nf
    }
    return $sizes
}

# ==============================================================================
# Search
# ==============================================================================

# Coordinate search from sizes. Every row and corner met at the start is
# hard, and the search lowers the summed shortfall of the rest, then the
# gate area. A trial evaluates each hard row at its binding corner and each
# unmet pair where it is unmet, and an accepted move is checked at every
# corner. Returns a dict of sizes, margins, unmet pairs, candidates and log.
proc karlatch::sizer::search {spec sizes evaluator} {
    variable rows
    variable groups
    variable delay_groups
    variable first_step
    variable last_step
    variable tolerance
    variable counts
    variable cache
    set counts [dict create evaluations 0]
    set cache [dict create]
    set corners [dict get $spec corners]
    set limit_count [dict get $spec search evaluations]

    set margins [margins $spec $sizes $corners $evaluator]
    set start $margins
    lassign [classify $margins] hard unmet
    set objective [shortfall $spec $margins $unmet]
    set size [area $sizes]

    set moving {}
    foreach group [dict keys $groups] {
        if {$group in $delay_groups && ![unmet_row $unmet delay]} {
            continue
        }
        lappend moving $group
    }
    set steps [dict create]
    foreach group $moving {
        dict set steps $group $first_step
    }

    set candidates {}
    set log {}
    set stopped done
    set improved 1
    while {$improved} {
        set improved 0
        foreach group $moving {
            foreach kind {w l nf} {
                foreach direction {1 -1} {
                    if {$stopped eq "limit"} {
                        break
                    }
                    while 1 {
                        # checked before each trial, so a run can pass the
                        # count by one trial and one full check
                        if {[dict get $counts evaluations] >= $limit_count} {
                            set stopped limit
                            break
                        }
                        set trial [move $sizes $group $kind $direction [dict get $steps $group]]
                        if {$trial eq ""} {
                            break
                        }
                        set wanted [trial_rows $margins $hard $unmet $corners]
                        set partial [margins $spec $trial $corners $evaluator $wanted]
                        set candidate [dict create sizes $trial move "$group $kind [expr {$direction > 0 ? "+" : "-"}]" \
                            margins $partial accepted 0]
                        set share [release_share]
                        if {$share ne ""} {
                            dict set candidate release $share
                        }
                        set passed [holds $partial $hard]
                        set value [shortfall $spec $partial $unmet]
                        set better [expr {$value < $objective - $tolerance ||
                            (abs($value - $objective) <= $tolerance && [area $trial] < $size - $tolerance)}]
                        if {!$passed} {
                            dict set candidate reason "breaks [broken $partial $hard]"
                        } elseif {!$better} {
                            dict set candidate reason "no gain"
                        } else {
                            set full [margins $spec $trial $corners $evaluator]
                            set value [shortfall $spec $full $unmet]
                            set better [expr {$value < $objective - $tolerance ||
                                (abs($value - $objective) <= $tolerance && [area $trial] < $size - $tolerance)}]
                            dict set candidate margins $full
                            if {[holds $full $hard] && $better} {
                                set sizes $trial
                                set margins $full
                                set objective $value
                                set size [area $trial]
                                lassign [classify $margins $hard] hard unmet
                                dict set candidate accepted 1
                                dict set candidate reason accepted
                                lappend candidates $candidate
                                lappend log [format "accepted %-12s step %.2f  shortfall %.4f  area %.2f um2" \
                                    [dict get $candidate move] [dict get $steps $group] $objective $size]
                                dict set steps $group [expr {min($last_step, 2 * [dict get $steps $group])}]
                                set improved 1
                                continue
                            }
                            dict set candidate reason [expr {[holds $full $hard] ?
                                "no gain at every corner" : "breaks [broken $full $hard] at the full check"}]
                        }
                        lappend candidates $candidate
                        dict set steps $group $first_step
                        break
                    }
                }
            }
        }
        if {$stopped eq "limit"} {
            break
        }
    }
    return [dict create sizes $sizes margins $margins start $start hard $hard unmet $unmet \
        candidates $candidates log $log stopped $stopped counts $counts objective $objective]
}

# Largest offset share of the release pair over the corners just evaluated.
proc karlatch::sizer::release_share {} {
    variable figured
    set largest {}
    dict for {corner figures} $figured {
        if {[dict exists $figures release_mv]} {
            set value [dict get $figures release_mv]
            if {$largest eq "" || $value > $largest} {
                set largest $value
            }
        }
    }
    return $largest
}

# Hard and unmet pairs of row and corner. A pair once met stays hard.
proc karlatch::sizer::classify {margins {hard {}}} {
    variable printed
    set unmet {}
    dict for {row values} $margins {
        if {$row in $printed} {
            continue
        }
        dict for {corner value} $values {
            set pair [list $row $corner]
            if {$pair in $hard} {
                continue
            }
            if {$value >= 0} {
                lappend hard $pair
            } else {
                lappend unmet $pair
            }
        }
    }
    return [list $hard $unmet]
}

proc karlatch::sizer::unmet_row {unmet row} {
    foreach pair $unmet {
        if {[lindex $pair 0] eq $row} {
            return 1
        }
    }
    return 0
}

# Rows to evaluate at each corner in a trial: each hard row at the corner
# of its smallest margin, and every unmet pair.
proc karlatch::sizer::trial_rows {margins hard unmet corners} {
    set wanted [dict create]
    foreach corner $corners {
        dict set wanted $corner {}
    }
    set binding [dict create]
    foreach pair $hard {
        lassign $pair row corner
        dict set binding $row $corner [dict get $margins $row $corner]
    }
    dict for {row values} $binding {
        dict lappend wanted [least $values] $row
    }
    foreach pair $unmet {
        lassign $pair row corner
        if {$row ni [dict get $wanted $corner]} {
            dict lappend wanted $corner $row
        }
    }
    return $wanted
}

# First hard pair that was evaluated and misses its band.
proc karlatch::sizer::broken {margins hard} {
    foreach pair $hard {
        lassign $pair row corner
        if {[dict exists $margins $row $corner] && [dict get $margins $row $corner] < 0} {
            return [format "%s at %s (%+.3f)" $row $corner [dict get $margins $row $corner]]
        }
    }
    return {}
}

# Every hard pair that was evaluated holds its band.
proc karlatch::sizer::holds {margins hard} {
    foreach pair $hard {
        lassign $pair row corner
        if {[dict exists $margins $row $corner] && [dict get $margins $row $corner] < 0} {
            return 0
        }
    }
    return 1
}

# Candidates closest at the low end: the largest least low-end margin over
# the corners each evaluated.
proc karlatch::sizer::closest {candidates count} {
    set ranked {}
    set index 0
    foreach candidate $candidates {
        if {[dict exists $candidate margins common_mode_low]} {
            set values [dict get $candidate margins common_mode_low]
            lappend ranked [list $index [dict get $values [least $values]]]
        }
        incr index
    }
    set chosen {}
    foreach entry [lrange [lsort -real -decreasing -index 1 $ranked] 0 [expr {$count - 1}]] {
        lappend chosen [lindex $candidates [lindex $entry 0]]
    }
    return $chosen
}

# ==============================================================================
# Output
# ==============================================================================

proc karlatch::sizer::sizes_text {sizes spec_path} {
    set rule "# [string repeat - 78]"
    set text "$rule\n# sizes.tcl  device sizes of the modified double-tail comparator\n$rule\n\n"
    append text "# Written by karlatch size from $spec_path. w is the total width of a\n"
    append text "# device in um and nf its finger count, as in the kit's xschem symbols.\n"
    append text "# The layout draws w/nf per finger.\n\nset sizes \{\n"
    dict for {device entry} $sizes {
        dict with entry {}
        append text [format "    %-7s \{model %-14s w %6.3f  l %4.2f  nf %d\}\n" $device $model $w $l $nf]
    }
    append text "\}\n"
    return $text
}

proc karlatch::sizer::write_sizes {path sizes spec_path} {
    file mkdir [file dirname $path]
    set temporary $path.tmp
    set channel [open $temporary w]
    puts -nonewline $channel [sizes_text $sizes $spec_path]
    close $channel
    file rename -force $temporary $path
    karlatch::schematic::read_sizes $path
}

# Margin lines of one result, a row a line and a corner a column.
proc karlatch::sizer::table_lines {spec margins corners} {
    variable rows
    set lines [list [format "%-19s %-5s %s" row unit [join [lmap corner $corners {format %10s $corner}] " "]]]
    foreach row [dict keys $rows] {
        set cells {}
        foreach corner $corners {
            if {[dict exists $margins $row $corner]} {
                lappend cells [format %+10.3f [dict get $margins $row $corner]]
            } else {
                lappend cells [format %10s "no model"]
            }
        }
        lappend lines [format "%-19s %-5s %s" $row [dict get $rows $row unit] [join $cells " "]]
    }
    return $lines
}

package provide karlatch::sizer 0.1
