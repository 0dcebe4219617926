# ------------------------------------------------------------------------------
# sizer.test  specification, margins and search of karlatch size
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases sizer]
lappend auto_path [file join $root lib]
package require karlatch::sizer

set default [file join $root spec comparator.tcl]
set limits [file join $root signoff comparator.limits.toml]
set design [file join $root design comparator sizes.tcl]
set corners {tt ss_cold ss_hot ff_cold ff_hot}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong error: $message"
    }
    return failed
}

# ==============================================================================
# Specification
# ==============================================================================

test spec-limits {the default specification holds the locked limits} -body {
    set spec [karlatch::sizer::read_spec $default]
    set found {}
    foreach {row key} {delay max_ns offset_sigma max_mv offset_spread max_mv noise_rms max_mv
            energy max_pj standby_current max_ua} {
        set locked [karlatch::offset::limit $limits $row]
        if {[dict get $spec $row $key] != $locked} {
            lappend found "$row [dict get $spec $row $key] against $locked"
        }
    }
    foreach block [karlatch::offset::blocks $limits spec] {
        if {[dict get $block name] eq "offset_spread" && [dict get $block min] != -[dict get $spec offset_spread max_mv]} {
            lappend found "offset_spread min [dict get $block min]"
        }
    }
    set text [karlatch::tables::slurp $limits "limits file"]
    regexp {name\s*=\s*"common_mode"[^\[]*?at\s*=\s*\{vcm = \[([^\]]*)\]} $text -> list
    set levels [regexp -all -inline {[0-9.]+} $list]
    set levels [lsort -real $levels]
    if {[lindex $levels 0] != [dict get $spec common_mode low] ||
            [lindex $levels end] != [dict get $spec common_mode high]} {
        lappend found "common mode $levels"
    }
    set supplies [karlatch::offset::supplies $limits]
    if {[dict keys $supplies] ne [dict get $spec corners]} {
        lappend found "corners [dict keys $supplies]"
    }
    dict for {corner vdd} $supplies {
        if {$vdd != [dict get $spec supply]} {
            lappend found "supply $corner $vdd"
        }
    }
    set found
} -result {}

test spec-conditions {the default specification asks for the model's conditions} -body {
    karlatch::sizer::check_conditions [karlatch::sizer::read_spec $default] $limits
} -result {}

test spec-missing {a missing specification fails} -body {
    fails {karlatch::sizer::read_spec [file join $cases no_such_spec.tcl]} "*not found*"
} -result failed

test spec-garbled {a specification that does not parse fails} -body {
    fails {karlatch::sizer::read_spec [file join $cases spec_garbled.tcl]} "*spec_garbled.tcl*"
} -result failed

test spec-no-row {a specification without a row fails} -body {
    fails {karlatch::sizer::read_spec [file join $cases spec_no_noise.tcl]} "*no noise_rms*"
} -result failed

test spec-text {a limit that is not a number fails} -body {
    fails {karlatch::sizer::read_spec [file join $cases spec_text_limit.tcl]} "*delay max_ns*"
} -result failed

test spec-nokit {a specification on the made-up kit nokit fails} -body {
    fails {karlatch::sizer::read_spec [file join $cases spec_nokit.tcl]} "*kit nokit*"
} -result failed

test spec-phase {a clock the model does not evaluate fails} -body {
    set spec [karlatch::sizer::read_spec $default]
    dict set spec clock period_ns 5.0
    fails {karlatch::sizer::check_conditions $spec $limits} "*evaluation phase*"
} -result failed

# A table folder whose table names the made-up kit nokit, in a copy of the
# project's files that the sizer reads.
test table-nokit {device tables of the kit nokit fail} -setup {
    set copy [makeDirectory sizer_nokit]
    file mkdir [file join $copy build tables] [file join $copy signoff] [file join $copy design comparator]
    file copy -force $limits [file join $copy signoff]
    file copy -force $design [file join $copy design comparator]
    foreach corner $corners {
        foreach model {nfet_01v8_lvt pfet_01v8_lvt} {
            set channel [open [file join $copy build tables nokit_${model}_$corner.tbl] w]
            puts $channel "device   nokit_$model\ncorner   $corner"
            close $channel
        }
    }
} -body {
    fails {karlatch::sizer::setup $copy [karlatch::sizer::read_spec $default]} "*no table*"
} -cleanup {
    removeDirectory sizer_nokit
} -result failed

# ==============================================================================
# Margins
# ==============================================================================

# For each row, a figure and the limit that puts it exactly on its band at
# ss_cold: a limit 0.1 % above gives a positive margin, 0.1 % below a
# negative one.
set figures {delay_ns 0.8 offset_mv 5.0 noise_mv 0.5 energy_pj 0.3 standby_ua 0.5
    low_ns 1.2 high_ns 1.5 source_mv 20.0}
set edges {
    delay              {delay max_ns       delay_ns    delay    1}
    offset_sigma       {offset_sigma max_mv offset_mv  offset   1}
    offset_spread      {offset_spread max_mv offset_mv offset   3}
    noise_rms          {noise_rms max_mv   noise_mv    noise    1}
    energy             {energy max_pj      energy_pj   energy   1}
    standby_current    {standby_current max_ua standby_ua standby 1}
    common_mode_low    {clock period_ns    low_ns      decision 2}
    common_mode_high   {clock period_ns    high_ns     decision 2}
    common_mode_source {common_mode dvin_mv source_mv  source   1}
}
dict for {row edge} $edges {
    lassign $edge key field figure band factor
    foreach {name scale sign} {inside 1.001 1 outside 0.999 -1} {
        test margin-$row-$name "$row just $name its limit" -body {
            set spec [karlatch::sizer::read_spec $default]
            set bound [expr {[dict get $figures $figure] * [karlatch::sizer::band $band ss_cold] * $factor * $scale}]
            dict set spec $key $field $bound
            set margin [karlatch::sizer::margin $spec $row ss_cold $figures]
            expr {$margin * $sign > 0}
        } -result 1
    }
}

test margin-unmodelled {a figure the model does not give has no margin} -body {
    karlatch::sizer::margin [karlatch::sizer::read_spec $default] energy tt {delay_ns 0.5}
} -result {}

test margin-garbled {a figure that is not a number fails} -body {
    fails {karlatch::sizer::margin [karlatch::sizer::read_spec $default] delay tt {delay_ns nan}} "*not a number*"
} -result failed

test margin-never {a point that never decides has the margin -Inf} -body {
    karlatch::sizer::margin [karlatch::sizer::read_spec $default] common_mode_low tt {low_ns Inf}
} -result -Inf

test least-order-1 {the smallest margin, smaller one last} -body {
    karlatch::sizer::least {tt 0.20 ss_cold 0.05 ff_hot -0.10}
} -result ff_hot

test least-order-2 {the smallest margin, smaller one first} -body {
    karlatch::sizer::least {ff_hot -0.10 ss_cold 0.05 tt 0.20}
} -result ff_hot

test least-garbled {a margin that is not a number fails} -body {
    fails {karlatch::sizer::least {tt 0.2 ss_cold x}} "*not a number*"
} -result failed

test closest-order {the closest candidates at the low end, in both orders} -body {
    set a [dict create move a margins {common_mode_low {tt 0.5 ss_cold -2.0}}]
    set b [dict create move b margins {common_mode_low {tt 0.4 ss_cold -1.0}}]
    list [lmap c [karlatch::sizer::closest [list $a $b] 1] {dict get $c move}] \
        [lmap c [karlatch::sizer::closest [list $b $a] 1] {dict get $c move}]
} -result {b b}

# ==============================================================================
# Search on a stub
# ==============================================================================

# Figures as a pure function of the sizes: a narrower release pair decides
# earlier at the low end and adds offset, steepest at ff_hot.
proc stub {sizes corner spec figures} {
    set release [dict get $sizes MRP w]
    set ratio [expr {0.6 / $release}]
    set result [dict create]
    foreach figure $figures {
        switch -- $figure {
            delay  {dict set result delay_ns 0.5}
            offset {
                if {$corner eq "ff_hot"} {
                    dict set result offset_mv [expr {1.0 + 5.5 * $ratio ** 4}]
                } else {
                    dict set result offset_mv [expr {3.0 + 2.0 * $ratio}]
                }
                dict set result release_mv [expr {2.0 * $ratio}]
            }
            noise  {dict set result noise_mv 0.4}
            low    {dict set result low_ns [expr {$corner eq "ss_cold" ? 0.5 + 2.0 / $ratio : 0.2 + 1.0 / $ratio}]}
            high   {
                dict set result high_ns 0.5
                dict set result source_mv 20.0
            }
        }
    }
    return $result
}

proc stub_spec {evaluations} {
    global default
    set spec [karlatch::sizer::read_spec $default]
    dict set spec search evaluations $evaluations
    return $spec
}

proc release_moves {log} {
    lmap line $log {
        if {![string match "accepted release w*" $line]} continue
        regexp {step ([0-9.]+)} $line -> step
        set step
    }
}

test search-full-check {a move that passes the binding corner but breaks ff_hot is refused} -body {
    set result [karlatch::sizer::search [stub_spec 400] [karlatch::schematic::read_sizes $design] stub]
    set refused [lsearch -all -inline [lmap c [dict get $result candidates] {
        expr {[dict get $c move] eq "release w -" ? [dict get $c reason] : ""}
    }] "breaks offset_sigma at ff_hot*at the full check"]
    list [expr {[dict get $result sizes MRP w] == 0.6}] [expr {[dict get $result margins offset_sigma ff_hot] >= 0}] \
        [expr {[llength $refused] > 0}]
} -result {1 1 1}

test search-unmet {the unmet low end is kept with its best value, and the sizes come back} -body {
    set result [karlatch::sizer::search [stub_spec 400] [karlatch::schematic::read_sizes $design] stub]
    dict get $result unmet
} -result {{common_mode_low ss_cold}}

# Without the steep ff_hot term the release pair narrows until offset at
# ss_cold holds no more: 3 + 1.2/w at most 8/1.5 gives w of at least 0.515.
proc stub_flat {sizes corner spec figures} {
    stub $sizes [expr {$corner eq "ff_hot" ? "ff_cold" : $corner}] $spec $figures
}

test search-bands {accepted moves keep every hard row inside its band} -body {
    set result [karlatch::sizer::search [stub_spec 400] [karlatch::schematic::read_sizes $design] stub_flat]
    set w [dict get $result sizes MRP w]
    list [expr {$w >= 0.514 && $w < 0.6}] [expr {[dict get $result margins offset_sigma ss_cold] >= 0}] \
        [dict get $result sizes MRN w]
} -result [list 1 1 [dict get [karlatch::sizer::search [stub_spec 400] \
    [karlatch::schematic::read_sizes $design] stub_flat] sizes MRP w]]

test search-step-growth {the step doubles after each success, 0.6 to 0.57 and 0.515 um} -body {
    set result [karlatch::sizer::search [stub_spec 400] [karlatch::schematic::read_sizes $design] stub_flat]
    release_moves [dict get $result log]
} -result {0.05 0.10}

# Every row met and nothing that moves a figure: the area alone decides.
proc stub_still {sizes corner spec figures} {
    stub [dict set sizes MRP w 0.6] $corner $spec $figures
}

test search-tie-break {with nothing to raise the search narrows to the least area} -body {
    set spec [stub_spec 2000]
    dict set spec common_mode dvin_mv 50
    set sizes [karlatch::schematic::read_sizes $design]
    set result [karlatch::sizer::search $spec $sizes stub_still]
    list [dict get $result sizes MRP w] [dict get $result sizes MCN w] [dict get $result sizes MTAIL2 w] \
        [expr {[karlatch::sizer::area [dict get $result sizes]] < [karlatch::sizer::area $sizes]}]
} -result {0.420 2.000 4.000 1}

test search-tie-break-steps {the area moves grow their step 5, 10, 20 and 40 %} -body {
    set result [karlatch::sizer::search [stub_spec 2000] [karlatch::schematic::read_sizes $design] stub_still]
    lrange [lmap line [dict get $result log] {
        if {![string match "accepted control w*" $line]} continue
        regexp {step ([0-9.]+)} $line -> step
        set step
    }] 0 3
} -result {0.05 0.10 0.20 0.40}

test search-limit {the search stops at its evaluation count} -body {
    set result [karlatch::sizer::search [stub_spec 12] [karlatch::schematic::read_sizes $design] stub_still]
    list [dict get $result stopped] [expr {[dict get $result counts evaluations] <= 12 + 2 * 5}]
} -result {limit 1}

test search-missing-device {sizes without a device that moves fail} -body {
    set sizes [dict remove [karlatch::schematic::read_sizes $design] MRN]
    fails {karlatch::sizer::search [stub_spec 400] $sizes stub_still} "*no device MRN*"
} -result failed

test move-finger {a finger move that leaves a finger under 0.42 um is refused} -body {
    set sizes [karlatch::schematic::read_sizes $design]
    dict set sizes MRP w 0.6
    dict set sizes MRN w 0.6
    karlatch::sizer::move $sizes release nf 1 0.05
} -result {}

test move-length {a length move takes the next tabulated length} -body {
    set sizes [karlatch::sizer::move [karlatch::schematic::read_sizes $design] control l 1 0.05]
    list [dict get $sizes MCN l] [dict get $sizes MCP l]
} -result {0.5 0.5}

# ==============================================================================
# Adapter
# ==============================================================================

# The adapter swaps sizes into contexts built once, so with the design's own
# sizes it must give what a fresh context of each model gives.
test adapter-tt {the adapter's figures at tt match fresh model contexts} -body {
    set spec [karlatch::sizer::read_spec $default]
    karlatch::sizer::setup $root $spec
    set sizes [karlatch::schematic::read_sizes $design]
    dict set sizes MRP w 0.7
    dict set sizes MRN w 0.7
    set copy [makeFile [karlatch::sizer::sizes_text $sizes test] sizer_adapter.tcl]
    set figures [karlatch::sizer::model_figures $sizes tt $spec {offset low high}]
    set point [karlatch::window::point [karlatch::window::context $root tt 0.45 $copy]]
    set sigma [karlatch::offset::sigma [karlatch::offset::context $root tt 0.6 $copy] \
        [karlatch::offset::coefficients [file join $root build tables mismatch.txt]]]
    list [expr {abs([dict get $figures low_ns] - [dict get $point decision] * 1e9) < 1e-9}] \
        [expr {abs([dict get $figures offset_mv] - [dict get $sigma total]) < 1e-9}]
} -cleanup {
    removeFile sizer_adapter.tcl
} -result {1 1}

# ==============================================================================
# Output
# ==============================================================================

test write-round-trip {written sizes read back unchanged} -setup {
    set folder [makeDirectory sizer_out]
} -body {
    set sizes [karlatch::schematic::read_sizes $design]
    dict set sizes MRP w 0.515
    set back [karlatch::sizer::write_sizes [file join $folder sizes.tcl] $sizes spec/comparator.tcl]
    list [dict get $back MRP w] [dict get $back MINP w] [regexp {Written by karlatch size} \
        [karlatch::schematic::read_text [file join $folder sizes.tcl]]]
} -cleanup {
    removeDirectory sizer_out
} -result {0.515 30.000 1}

test command-missing-spec {karlatch size exits non-zero without a specification} -body {
    set code [catch {exec [info nameofexecutable] [file join $root bin karlatch] size \
        [file join $cases no_such_spec.tcl] 2>@1} message]
    list $code [string match "*not found*" $message]
} -result {1 1}

test command-garbled-spec {karlatch size exits non-zero on a garbled specification} -body {
    set code [catch {exec [info nameofexecutable] [file join $root bin karlatch] size \
        [file join $cases spec_garbled.tcl] 2>@1} message]
    list $code [string match "*spec_garbled*" $message]
} -result {1 1}

cleanupTests
