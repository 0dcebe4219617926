# ------------------------------------------------------------------------------
# window.test  common-mode window margins and their judges
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases offset]
lappend auto_path [file join $root lib]
package require karlatch::window

set sizes [file join $root design comparator sizes.tcl]
set corners {tt ss_cold ss_hot ff_cold ff_hot}

# A values.csv of the decide bench with every point right but the given
# rows replaced, dropped or added.
proc decide_file {name {changes {}}} {
    global corners
    set lines {row,where,value,unit,netlist}
    foreach corner $corners {
        foreach vcm {0.45 0.6 0.8 1.1} {
            lappend lines "common_mode,$corner vcm=$vcm,0.0,decisions,layout"
        }
    }
    lappend lines "plateau_margin,tt vcm=1.1,-45.1,mV,layout"
    foreach {old new} $changes {
        set index [lsearch -exact $lines $old]
        if {$new eq "drop"} {
            set lines [lreplace $lines $index $index]
        } elseif {$index < 0} {
            lappend lines $new
        } else {
            lset lines $index $new
        }
    }
    makeFile [join $lines \n] $name
}

# A spec folder with a plateau log at every corner, one of them replaced.
proc plateau_folder {name {corner {}} {text {}}} {
    global corners
    set folder [makeDirectory $name]
    foreach each $corners {
        file mkdir [file join $folder plateau ${each}_vcm_1.1]
        set log "plateau_mv          =  5.611694e+02\nvth_mv              =  6.063240e+02"
        if {$each eq $corner} {
            set log $text
        }
        if {$log ne "drop"} {
            set channel [open [file join $folder plateau ${each}_vcm_1.1 run.log] w]
            puts $channel $log
            close $channel
        }
    }
    return $folder
}

# ==============================================================================
# Calls
# ==============================================================================

test call-low-inside {a decision just inside the phase is right} -body {
    karlatch::window::call 1e-15 -0.01 0.02
} -result right

test call-low-outside {a decision just past the phase is wrong} -body {
    karlatch::window::call -1e-15 0.1 0.02
} -result wrong

test call-plateau-inside {a plateau just above the threshold is right with the source margin gone} -body {
    karlatch::window::call 1e-9 1e-6 -0.01
} -result right

test call-plateau-outside {a plateau just below the threshold needs the source margin} -body {
    karlatch::window::call 1e-9 -1e-6 -1e-6
} -result wrong

test call-source-inside {a source-node difference just below the input is right under a low plateau} -body {
    karlatch::window::call 1e-9 -0.1 1e-6
} -result right

test call-garbled {a margin that is not a number fails} -body {
    karlatch::window::call 1e-9 abc 0.01
} -returnCodes error -result {window: the high margin is not a number: abc}

test call-nan {a NaN margin fails} -body {
    karlatch::window::call NaN 0.1 0.01
} -returnCodes error -result {window: the low margin is not a number: NaN}

# ==============================================================================
# Worst corner
# ==============================================================================

test worst-first {the lower margin first} -body {
    karlatch::window::worst {tt -0.2 ss_cold 0.4}
} -result tt

test worst-second {the lower margin second} -body {
    karlatch::window::worst {tt 0.4 ss_cold -0.2}
} -result ss_cold

test worst-tie {a tie goes to the corner listed first} -body {
    karlatch::window::worst {ff_cold 0.1 tt 0.1}
} -result ff_cold

test worst-infinite {a point that never decides is the worst} -body {
    karlatch::window::worst {tt 0.5 ss_cold -Inf}
} -result ss_cold

test worst-garbled {a margin that is not a number fails} -body {
    karlatch::window::worst {tt 0.5 ss_cold x}
} -returnCodes error -result {window: ss_cold: margin is not a number: x}

test worst-empty {no margins fail} -body {
    karlatch::window::worst {}
} -returnCodes error -result {window: no margins to compare}

# ==============================================================================
# Judges
# ==============================================================================

test ratio-inside-long {a bench 1.249x the model passes} -body {
    karlatch::window::judge_ratio 1.0 1.249 1.25
} -result 1

test ratio-outside-long {a bench 1.251x the model fails} -body {
    karlatch::window::judge_ratio 1.0 1.251 1.25
} -result 0

test ratio-inside-short {a bench 1/1.249 of the model passes} -body {
    karlatch::window::judge_ratio 1.249 1.0 1.25
} -result 1

test ratio-outside-short {a bench 1/1.251 of the model fails} -body {
    karlatch::window::judge_ratio 1.251 1.0 1.25
} -result 0

test ratio-zero {a bench of zero fails} -body {
    karlatch::window::judge_ratio 1.0 0 1.25
} -returnCodes error -result {window: bench figure is not a positive number: 0}

test ratio-garbled {a garbled model figure fails} -body {
    karlatch::window::judge_ratio 1.0x 1.0 1.25
} -returnCodes error -result {window: model figure is not a positive number: 1.0x}

test difference-inside {a plateau 29.9 mV off passes} -body {
    list [karlatch::window::judge_difference 0.5299 0.5 0.030] [karlatch::window::judge_difference 0.5 0.5299 0.030]
} -result {1 1}

test difference-outside {a plateau 30.1 mV off fails either way} -body {
    list [karlatch::window::judge_difference 0.5301 0.5 0.030] [karlatch::window::judge_difference 0.5 0.5301 0.030]
} -result {0 0}

test difference-garbled {a garbled bench figure fails} -body {
    karlatch::window::judge_difference 0.5 {} 0.030
} -returnCodes error -result {window: bench figure is not a number: }

test call-judge {calls against counts of wrong decisions} -body {
    list [karlatch::window::judge_call right 0] [karlatch::window::judge_call right 1] \
        [karlatch::window::judge_call wrong 8] [karlatch::window::judge_call wrong 0]
} -result {1 0 1 0}

test call-judge-garbled {a garbled count fails} -body {
    karlatch::window::judge_call right -1
} -returnCodes error -result {window: unreadable count of wrong decisions: -1}

# ==============================================================================
# Bench figures
# ==============================================================================

test decisions-read {every point is read} -body {
    set counts [karlatch::window::decisions [decide_file good.csv \
        {{common_mode,ss_cold vcm=0.45,0.0,decisions,layout} {common_mode,ss_cold vcm=0.45,8.0,decisions,layout}}] $corners]
    list [dict get $counts ss_cold 0.45] [dict get $counts tt 1.1] [dict size $counts]
} -result {8.0 0.0 5}

test decisions-missing-point {a missing point fails} -body {
    karlatch::window::decisions [decide_file short.csv {{common_mode,ff_hot vcm=0.8,0.0,decisions,layout} drop}] $corners
} -returnCodes error -match glob -result {window: */short.csv: no decide count at ff_hot, Vcm 0.8 V}

test decisions-twice {a point given twice fails} -body {
    karlatch::window::decisions [decide_file twice.csv {{} {common_mode,tt vcm=0.6,1.0,decisions,layout}}] $corners
} -returnCodes error -match glob -result {window: */twice.csv: tt at Vcm 0.6 V given twice}

test decisions-garbled {a garbled count fails} -body {
    karlatch::window::decisions [decide_file garbled.csv \
        {{common_mode,tt vcm=0.6,0.0,decisions,layout} {common_mode,tt vcm=0.6,none,decisions,layout}}] $corners
} -returnCodes error -match glob -result {window: */garbled.csv: unreadable row: common_mode,tt vcm=0.6,none,decisions,layout}

test decisions-missing-file {a missing file fails} -body {
    karlatch::window::decisions [file join [temporaryDirectory] none.csv] $corners
} -returnCodes error -match glob -result {*none.csv*}

test plateaus-read {the plateau of every corner in volts} -body {
    dict get [karlatch::window::plateaus [plateau_folder good] $corners] ff_hot
} -result 0.5611694

test plateaus-missing-log {a missing log fails} -body {
    karlatch::window::plateaus [plateau_folder nolog ss_hot drop] $corners
} -returnCodes error -match glob -result {*ss_hot_vcm_1.1*run.log*}

test plateaus-twice {two plateau figures in a log fail} -body {
    karlatch::window::plateaus [plateau_folder twice tt "plateau_mv = 5.6e+02\nplateau_mv = 5.7e+02"] $corners
} -returnCodes error -match glob -result {window: */tt_vcm_1.1/run.log: no single plateau_mv}

test plateaus-garbled {a garbled plateau fails} -body {
    karlatch::window::plateaus [plateau_folder garbled tt "plateau_mv = 5.6e+0x"] $corners
} -returnCodes error -match glob -result {window: */tt_vcm_1.1/run.log: no single plateau_mv}

# ==============================================================================
# Model inputs
# ==============================================================================

test context-missing-table {a missing table fails} -body {
    karlatch::window::point [karlatch::window::context [file join $cases missing] tt 0.45 $sizes]
} -returnCodes error -match glob -result {no table of nfet_01v8_lvt at corner tt: *}

test context-garbled-table {a garbled table fails} -body {
    karlatch::window::point [karlatch::window::context [file join $cases garbled] tt 0.45 $sizes]
} -returnCodes error -match glob -result {*nfet_01v8_lvt_tt.tbl: unreadable row: *}

test context-without-release {a sizes file without MRP fails} -body {
    set text [karlatch::tables::slurp $sizes "sizes"]
    regsub -line {^\s*MRP\s.*$} $text {} text
    karlatch::window::point [karlatch::window::context $root tt 1.1 [makeFile $text sizes_without_mrp.tcl]]
} -returnCodes error -result {offset: no device MRP in the sizes}

test context-missing-netlist {a missing extracted netlist fails} -body {
    karlatch::window::context $root tt 1.1 $sizes [file join [temporaryDirectory] none.spice]
} -returnCodes error -match glob -result {*none.spice*}

# ==============================================================================
# Eq. 16 terms
# ==============================================================================

# A lone MINP in an op run at the bias that eq. 16 is read at, tt and Vcm
# 0.6 V: its current and threshold against the terms the model reads from
# the tables.
test equation16-op {the input's current and threshold at the eq. 16 bias match an op run} -body {
    set context [karlatch::window::context $root tt 0.6 $sizes]
    set terms [karlatch::window::equation16 $context]
    set bias [karlatch::model::first_stage $context MINP MSWN MTAIL1]
    set source [dict get $bias vs]
    set folder [makeDirectory equation16]
    set pdk [file join $::env(PDK_ROOT) sky130A]
    file copy -force [file join $pdk libs.tech combined spinit] [file join $folder .spiceinit]
    set deck [file join $folder op.sp]
    set channel [open $deck w]
    puts $channel [join [list "* eq. 16 bias of MINP" \
        ".lib $pdk/libs.tech/combined/sky130.lib.spice tt" ".temp 27" \
        "Vd d 0 1.2" "Vg g 0 0.6" "Vs s 0 $source" \
        "X1 d g s 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=30 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'" \
        ".control" "op" "print @m.x1.msky130_fd_pr__nfet_01v8_lvt\[id\] @m.x1.msky130_fd_pr__nfet_01v8_lvt\[vth\]" \
        ".endc" ".end"] \n]
    close $channel
    set here [pwd]
    cd $folder
    set log [exec ngspice -b $deck 2>@1]
    cd $here
    if {![regexp {\[id\]\s*=\s*(\S+)} $log -> current] || ![regexp {\[vth\]\s*=\s*(\S+)} $log -> threshold]} {
        error "no op figures in the log"
    }
    list [expr {abs([dict get $terms current] / $current - 1) < 0.1}] \
        [expr {abs([dict get $terms vth_input] - $threshold) < 0.01}]
} -result {1 1}

# ==============================================================================
# Report
# ==============================================================================

test report-listed {a listed miss does not count, an unlisted one does} -body {
    set cases [list \
        [dict create name a-call figure call unit {} model right bench wrong passed 0] \
        [dict create name b-plateau figure plateau unit mV model 560.0 bench 530.0 passed 0] \
        [dict create name c-plateau figure plateau unit mV model 540.0 bench 530.0 passed 1]]
    lassign [karlatch::window::report $cases {a-call "the model calls it right"}] lines failures
    list $failures [lrange [lindex $lines 1] end-1 end] [lindex $lines 3 end] [lindex $lines 4 end]
} -result {1 {listed miss} FAIL ok}

cleanupTests
