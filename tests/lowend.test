# ------------------------------------------------------------------------------
# lowend.test  low-end study from the device tables
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases lowend]
set built [file join $root build tables]
lappend auto_path [file join $root lib]
package require karlatch::lowend
package require karlatch::handcalc

set pdk [file join $::env(PDK_ROOT) sky130A]
set tclsh [info nameofexecutable]
set karlatch [file join $root bin karlatch]
set limits [file join $root signoff comparator.limits.toml]
set two_corners [file join $cases limits_two_corners.toml]
set sizes [file join $root design comparator sizes.tcl]

# ==============================================================================
# Helpers
# ==============================================================================

# Runs the command and returns its exit code and output.
proc lowend {limits folder sizes} {
    global tclsh karlatch
    set failed [catch {exec $tclsh $karlatch lowend $limits $folder $sizes 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list [expr {$failed ? 1 : 0}] $output]
}

# The study at tt, read once for the second simulations.
proc tt_figures {} {
    global built sizes tt_figures
    if {![info exists tt_figures]} {
        set tt_figures [dict get [karlatch::lowend::study $built $sizes tt] tt]
    }
    return $tt_figures
}

# A copy of the built tables in its own folder, each file a link but the one
# that the case breaks.
proc broken_tables {name broken} {
    global root built
    set folder [file join $root build tables_lowend_$name]
    file delete -force $folder
    file mkdir $folder
    foreach file [glob -directory $built *.tbl] {
        if {[file tail $file] ne $broken} {
            file link -symbolic [file join $folder [file tail $file]] $file
        }
    }
    return $folder
}

proc read_lines {file} {
    set channel [open $file r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

proc write_lines {file lines} {
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}

# Runs a lone device in its own folder from the kit's spinit and returns
# ngspice's output.
proc spice_run {name process temp lines} {
    global root pdk
    set folder [file join $root build tables check_lowend_$name]
    file mkdir $folder
    file copy -force [file join $pdk libs.tech combined spinit] [file join $folder .spiceinit]
    set channel [open [file join $folder run.sp] w]
    puts $channel "* $name"
    puts $channel ".lib $pdk/libs.tech/combined/sky130.lib.spice $process"
    puts $channel ".temp $temp"
    puts $channel $lines
    puts $channel ".end"
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    if {$failed} {
        error "ngspice failed on $folder/run.sp: $output"
    }
    return $output
}

# ==============================================================================
# Worst corners
# ==============================================================================

test lowest-1 {the lower of two unequal figures, lower first} -body {
    karlatch::lowend::lowest {ss_cold {input_id 1e-8} tt {input_id 2e-7}} input_id
} -result ss_cold

test lowest-2 {the lower of two unequal figures, lower last} -body {
    karlatch::lowend::lowest {tt {input_id 2e-7} ss_cold {input_id 1e-8}} input_id
} -result ss_cold

test lowest-3 {a tie goes to the corner listed first} -body {
    karlatch::lowend::lowest {ff_cold {tail_over_g 0.4} ss_cold {tail_over_g 0.4}} tail_over_g
} -result ff_cold

# ==============================================================================
# Study on the built tables
# ==============================================================================

test study-1 {the command prints every corner and the worst ones} -body {
    lassign [lowend $limits $built $sizes] code output
    puts $output
    list $code [regexp -all -line {^(tt|ss_cold|ss_hot|ff_cold|ff_hot)\s} $output] \
        [regexp -line -inline {^lowest input current\s+\S+} $output]
} -result {0 10 {{lowest input current         ss_cold}}}

test study-2 {the input length and width columns read} -body {
    set figures [tt_figures]
    dict with figures {}
    list $input_l $input_w $release_l $release_w $tail_l $tail_w
} -result {0.5 5 0.15 1 0.5 5}

# The table of the architecture, section 4.3, at VGS 0.45 V and VDS 1.2 V.
test study-plan {input current per um within 0.8 to 1.25 of the architecture's} -body {
    set figures [karlatch::lowend::study $built $sizes {tt ff_cold ss_cold ss_hot ff_hot}]
    foreach {corner plan} {tt 161 ff_cold 72 ss_cold 14.8 ss_hot 377 ff_hot 915} {
        set table [expr {[dict get $figures $corner input_id_plan] * 1e9}]
        karlatch::handcalc::within "$corner input nA/um" $table $plan 0.8 1.25
    }
    return ok
} -result ok

# ==============================================================================
# Broken tables
# ==============================================================================

test broken-missing {a missing table fails} -body {
    set folder [broken_tables missing pfet_01v8_lvt_ff_cold.tbl]
    lowend $two_corners $folder $sizes
} -match glob -result {1 {karlatch: no table of pfet_01v8_lvt at corner ff_cold*}}

test broken-garbled {a garbled table fails} -body {
    set folder [broken_tables garbled nfet_01v8_lvt_ff_cold.tbl]
    set lines [read_lines [file join $built nfet_01v8_lvt_ff_cold.tbl]]
    lset lines 100 [string map {e- x-} [lindex $lines 100]]
    write_lines [file join $folder nfet_01v8_lvt_ff_cold.tbl] $lines
    lowend $two_corners $folder $sizes
} -match glob -result {1 {karlatch: *nfet_01v8_lvt_ff_cold.tbl: unreadable row: *x-*}}

test broken-truncated {a truncated table fails} -body {
    set folder [broken_tables truncated pfet_01v8_lvt_tt.tbl]
    set lines [read_lines [file join $built pfet_01v8_lvt_tt.tbl]]
    write_lines [file join $folder pfet_01v8_lvt_tt.tbl] [lrange $lines 0 end-500]
    lowend $two_corners $folder $sizes
} -match glob -result {1 {karlatch: *pfet_01v8_lvt_tt.tbl: truncated, no end line}}

test broken-corner {a corner missing from the tables fails} -body {
    lowend [file join $cases limits_extra_corner.toml] $built $sizes
} -match glob -result {1 {karlatch: no table of nfet_01v8_lvt at corner tt_hot*}}

test broken-sizes {sizes without MRP fail} -body {
    set file [file join $root build tables_lowend_sizes.tcl]
    set channel [open $file w]
    puts $channel {set sizes {MINP {model nfet_01v8_lvt w 30 l 0.5 nf 4}
        MTAIL2 {model pfet_01v8_lvt w 8 l 0.5 nf 2}}}
    close $channel
    lowend $two_corners $built $file
} -match glob -result {1 {karlatch: *}}

# ==============================================================================
# Second simulations
# ==============================================================================

# MINP itself at tt, 30/0.5 with four fingers, at the study's bias.
test check-input {tt input current against an op run of MINP} -body {
    set output [spice_run input tt 27 {
        Vg g 0 0.45
        Vd d 0 0.6
        X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=4
        .control
        set num_threads=1
        op
        let id_ua = -i(Vd)*1e6
        print id_ua
        .endc
    }]
    set measured [karlatch::handcalc::figure $output id_ua]
    set study [expr {[dict get [tt_figures] input_id_total] * 1e6}]
    puts [format "check-input: op %.4f uA, study %.4f uA, ratio %.3f" \
        $measured $study [expr {$measured / $study}]]
    karlatch::handcalc::within "input id (uA)" $measured $study 0.8 1.25
    return ok
} -result ok

# MTAIL2 at tt, 8/0.5 with two fingers, at VSG 1.2 V and VSD 0.6 V.
test check-tail {tt tail current against an op run of MTAIL2} -body {
    set output [spice_run tail tt 27 {
        Vs s 0 1.2
        Vg g 0 0
        Vd d 0 0.6
        X1 d g s s sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2
        .control
        set num_threads=1
        op
        let id_ua = i(Vd)*1e6
        print id_ua
        .endc
    }]
    set measured [karlatch::handcalc::figure $output id_ua]
    set study [expr {[dict get [tt_figures] tail_id] * 1e6}]
    puts [format "check-tail: op %.2f uA, study %.2f uA, ratio %.3f" \
        $measured $study [expr {$measured / $study}]]
    karlatch::handcalc::within "tail id (uA)" $measured $study 0.8 1.25
    return ok
} -result ok

# MRP at tt, 0.6/0.15, conductance from two currents 10 mV apart around
# VDS 0.05 V. The study reads the 1 um column, so the narrow-width effect
# of the 0.6 um device enters this ratio.
test check-release {tt release conductance against an op run of MRP} -body {
    set output [spice_run release tt 27 {
        Vg g 0 1.2
        Vd d 0 0.045
        X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15
        .control
        set num_threads=1
        op
        let i_low = -i(Vd)
        alter Vd dc=0.055
        op
        let g_ms = (-i(Vd) - op1.i_low)/0.01*1e3
        print g_ms
        .endc
    }]
    set measured [karlatch::handcalc::figure $output g_ms]
    set study [expr {[dict get [tt_figures] release_g] * 1e3}]
    puts [format "check-release: op %.4f mS, study %.4f mS, ratio %.3f" \
        $measured $study [expr {$measured / $study}]]
    karlatch::handcalc::within "release g (mS)" $measured $study 0.8 1.25
    return ok
} -result ok

cleanupTests
