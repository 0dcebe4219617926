# ------------------------------------------------------------------------------
# noise.test  noise model, noise tables and the noise check
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases noise]
lappend auto_path [file join $root lib]
package require karlatch::noise

set sizes [file join $root design comparator sizes.tcl]

# A trajectory of equal held steps in which fn - fp integrates the input
# current onto c_f and lp - ln integrates g_r x onto c_o, with no feedback.
# Only the fields that the sweep and the sums read are set.
proc integrator {count dt c_f c_o g g_r} {
    set steps {}
    for {set k 0} {$k < $count} {incr k} {
        set step [lrepeat 43 0.0]
        lset step 0 [expr {$k * $dt}]
        lset step 1 $dt
        lset step 2 1
        lset step 3 [expr {$c_f / $dt}]
        lset step 5 0.5
        lset step 10 [expr {$c_f / $dt}]
        lset step 13 1.0
        lset step 14 1.0
        lset step 15 $dt
        lset step 16 $c_o
        lset step 17 $g_r
        lset step 18 $g
        lappend steps $step
    }
    return $steps
}

# ==============================================================================
# Sums over the steps
# ==============================================================================

# S1 of each input device and S2 of each latch PMOS, both white, over 400 ps.
# By hand, the input pair gives 4 S1 / (3 g^2 T) at the input (a double
# integrator weighs the input by T - t) and the latch PMOS pair
# 4 S2 c_f^2 / (g_r^2 g^2 T^3), 3.333e-8 and 1.000e-8 V^2 here.
test integrate-share {the input pair's share of a double integrator matches the hand sum} -body {
    set steps [integrator 400 1e-12 40e-15 20e-15 1e-3 1e-4]
    set densities [lrepeat 400 {1e-23 0 0 0 0 1e-24}]
    set sums [karlatch::noise::integrate $steps [karlatch::noise::weights $steps] $densities]
    set gain [dict get $sums gain]
    set referred [dict map {pair value} [dict get $sums variance] {expr {$value / ($gain * $gain)}}]
    set share [dict get [karlatch::noise::shares $referred] input]
    list [format %.4e [dict get $referred input]] [format %.4e [dict get $referred latch_p]] \
        [expr {abs($share / (3.3333333e-8 / 4.3333333e-8) - 1) < 1e-4}]
} -result {3.3333e-08 1.0000e-08 1}

# The brief's picture of the first stage: a current of density S held over
# T on a node of C gives S T / (2 C^2), and the pair twice that.
test integrate-node {a white current on the latch node gives S T / C^2 for the pair} -body {
    set steps [integrator 250 2e-12 40e-15 20e-15 1e-3 1e-4]
    set densities [lrepeat 250 {0 0 0 0 0 1e-24}]
    set sums [karlatch::noise::integrate $steps [karlatch::noise::weights $steps] $densities]
    expr {abs([dict get $sums variance latch_p] / (1e-24 * 500e-12 / (20e-15 * 20e-15)) - 1) < 1e-9}
} -result 1

test integrate-window {a double integrator weighs white input over three quarters of its time} -body {
    set steps [integrator 400 1e-12 40e-15 20e-15 1e-3 1e-4]
    set sums [karlatch::noise::integrate $steps [karlatch::noise::weights $steps] \
        [lrepeat 400 {0 0 0 0 0 0}]]
    set window [expr {[dict get $sums gain] ** 2 / (2 * [dict get $sums white])}]
    expr {abs($window / 300e-12 - 1) < 1e-5}
} -result 1

test integrate-no-gain {an input that leaves no difference fails} -body {
    set steps [integrator 10 1e-12 40e-15 20e-15 0.0 1e-4]
    karlatch::noise::integrate $steps [karlatch::noise::weights $steps] [lrepeat 10 {0 0 0 0 0 0}]
} -returnCodes error -result {noise: the input leaves no difference at the latch outputs}

# The backward sweep over the steps of the offset trajectory, which ends at
# the start of regeneration, gives back the trajectory's own responses to
# the input and to each shifted device.
test weights-responses {the backward sweep reproduces the forward responses at tt} -body {
    set context [karlatch::noise::context $root tt $sizes]
    dict unset context follow
    set path [karlatch::offset::trajectory $context]
    set steps [dict get $path record]
    set sums [dict create input 0.0 switch 0.0 control 0.0 release 0.0 latch_n 0.0 latch_p 0.0]
    foreach step $steps weight [karlatch::noise::weights $steps] {
        lassign $weight gx gz gy
        lassign [lrange $step 17 22] r_gm in_gm sw_gm c_gm ln_gm lp_gm
        foreach pair {input switch control release latch_n latch_p} \
                value [list [expr {($gx - $gz) * $in_gm}] [expr {-$gz * $sw_gm}] [expr {-$gx * $c_gm}] \
                    [expr {$gy * $r_gm}] [expr {$gy * $ln_gm}] [expr {$gy * $lp_gm}]] {
            dict set sums $pair [expr {[dict get $sums $pair] + $value}]
        }
    }
    set worst 0.0
    dict for {pair value} $sums {
        set forward [dict get $path y $pair]
        set worst [expr {max($worst, abs($value - $forward) / abs($forward))}]
    }
    expr {$worst < 1e-9}
} -result 1

# ==============================================================================
# Shares
# ==============================================================================

test greatest-first {the larger share first} -body {
    karlatch::noise::greatest {input 0.6 release 0.3}
} -result input

test greatest-second {the larger share second} -body {
    karlatch::noise::greatest {release 0.3 input 0.6}
} -result input

test greatest-tie {a tie goes to the pair listed first} -body {
    karlatch::noise::greatest {latch_p 0.2 release 0.2}
} -result latch_p

test greatest-garbled {a share that is not a number fails} -body {
    karlatch::noise::greatest {input 0.6 release x}
} -returnCodes error -result {noise: release: not a number: x}

test greatest-empty {no shares fail} -body {
    karlatch::noise::greatest {}
} -returnCodes error -result {noise: nothing to rank}

test shares-sum {shares are fractions of the total} -body {
    karlatch::noise::shares {input 3.0 release 1.0}
} -result {input 0.75 release 0.25}

test shares-negative {a negative variance fails} -body {
    karlatch::noise::shares {input 3.0 release -1.0}
} -returnCodes error -result {noise: release: not a variance: -1.0}

test shares-zero {no variance at all fails} -body {
    karlatch::noise::shares {input 0 release 0}
} -returnCodes error -result {noise: no variance to share}

# ==============================================================================
# Judges
# ==============================================================================

test density-inside-high {a bench density 1.299x the model passes} -body {
    karlatch::noise::judge_density 1.0 1.299 1.3
} -result 1

test density-outside-high {a bench density 1.301x the model fails} -body {
    karlatch::noise::judge_density 1.0 1.301 1.3
} -result 0

test density-inside-low {a bench density 1/1.299 of the model passes} -body {
    karlatch::noise::judge_density 1.299 1.0 1.3
} -result 1

test density-outside-low {a bench density 1/1.301 of the model fails} -body {
    karlatch::noise::judge_density 1.301 1.0 1.3
} -result 0

test density-garbled {a garbled bench density fails} -body {
    karlatch::noise::judge_density 8.1 8.2x 1.3
} -returnCodes error -result {noise: bench density is not a positive number: 8.2x}

test errors-inside {a sigma 2.99 standard errors either side passes} -body {
    list [karlatch::noise::judge_errors 0.3299 0.3 0.01 3] [karlatch::noise::judge_errors 0.2701 0.3 0.01 3]
} -result {1 1}

test errors-outside {a sigma 3.01 standard errors either side fails} -body {
    list [karlatch::noise::judge_errors 0.3301 0.3 0.01 3] [karlatch::noise::judge_errors 0.2699 0.3 0.01 3]
} -result {0 0}

test errors-zero {a standard error of zero fails} -body {
    karlatch::noise::judge_errors 0.3 0.3 0 3
} -returnCodes error -result {noise: standard error is not a positive number: 0}

test errors-garbled {a garbled model sigma fails} -body {
    karlatch::noise::judge_errors nan 0.3 0.01 3
} -returnCodes error -result {noise: model is not a positive number: nan}

# ==============================================================================
# Bench figures
# ==============================================================================

test bench-read {the figures of a run folder} -body {
    dict get [karlatch::noise::bench [file join $cases good] tt] tt
} -result {density_nv 8.2704616275e+00 window_ps 5.8100000000e+02 noise_mv 0.333110 noise_se_mv 0.0261819}

test bench-missing-corner {a corner without a run folder fails} -body {
    karlatch::noise::bench [file join $cases good] {tt ss_cold}
} -returnCodes error -match glob -result {noise: no noise run at ss_cold: */good/noise/ss_cold}

test bench-missing-log {a missing run log fails} -body {
    karlatch::noise::bench [file join $cases no_log] tt
} -returnCodes error -match glob -result {no noise bench log */no_log/noise/tt/run.log}

test bench-no-density {a run log without its density fails} -body {
    karlatch::noise::bench [file join $cases no_density] tt
} -returnCodes error -match glob -result {noise: */run.log: 0 lines of density_nv, expected one}

test bench-two-densities {a run log with two densities fails} -body {
    karlatch::noise::bench [file join $cases two_density] tt
} -returnCodes error -match glob -result {noise: */run.log: 2 lines of density_nv, expected one}

test bench-garbled-density {a garbled density fails} -body {
    karlatch::noise::bench [file join $cases garbled_density] tt
} -returnCodes error -match glob -result {noise: */run.log: density_nv is not a positive number: 8.27o4616275e+00}

test bench-missing-post {a missing post log fails} -body {
    karlatch::noise::bench [file join $cases no_post] tt
} -returnCodes error -match glob -result {no noise bench log */no_post/noise/tt/post.log}

test bench-no-error {a post log without the standard error fails} -body {
    karlatch::noise::bench [file join $cases no_error] tt
} -returnCodes error -match glob -result {noise: */post.log: 0 lines of noise_se_mv, expected one}

test check-missing-corner {the check of a folder that lacks a corner of the limits fails} -body {
    karlatch::noise::check $root schematic $sizes [file join $cases good]
} -returnCodes error -match glob -result {noise: no noise run at ss_cold: *}

test check-missing-folder {the check of a missing spec folder fails} -body {
    karlatch::noise::check $root extracted $sizes [file join $cases none]
} -returnCodes error -match glob -result {noise: no spec folder: */none}

test check-mode {an unknown mode fails} -body {
    karlatch::noise::check $root layout $sizes [file join $cases good]
} -returnCodes error -result {noise: mode layout is neither schematic nor extracted}

test scored-extracted-sigma {the sign-off run's sigma is a score} -body {
    list [karlatch::noise::scored extracted sigma] [karlatch::noise::scored extracted density] \
        [karlatch::noise::scored schematic sigma] [karlatch::noise::scored schematic density]
} -result {1 0 0 0}

# ==============================================================================
# Static preamp
# ==============================================================================

test inverse-between {a current between two samples of a line} -body {
    karlatch::noise::inverse {1.0 0.5 {0 0 0 1e-6 0 0 3e-6 0 0}} 2e-6
} -result 0.75

test inverse-ends {currents beyond either end of a line} -body {
    list [karlatch::noise::inverse {1.0 0.5 {0 0 0 1e-6 0 0 3e-6 0 0}} -1e-6] \
        [karlatch::noise::inverse {1.0 0.5 {0 0 0 1e-6 0 0 3e-6 0 0}} 4e-6]
} -result {0.0 1.0}

# The tail switch carries both branches, and the switch and the input
# device carry one.
test static-currents {the static preamp's tail carries twice the branch current at tt} -body {
    set context [karlatch::noise::context $root tt $sizes]
    set static [karlatch::noise::static $context]
    set tail [lindex [karlatch::offset::along [dict get $context lines tail] [dict get $static tail]] 0]
    set branch [dict get $static current]
    set switch [lindex [karlatch::offset::figures [dict get $context devices MSWN] \
        [expr {[dict get $static held] - [dict get $static tail]}] \
        [expr {[dict get $static source] - [dict get $static tail]}] [dict get $static tail]] 0]
    list [expr {abs($tail / (2 * $branch) - 1) < 1e-3}] [expr {abs($switch / $branch - 1) < 1e-3}]
} -result {1 1}

# ==============================================================================
# Noise tables
# ==============================================================================

test load-good {a hand table reads as one curve on the gate grid} -body {
    set table [karlatch::noise::load [file join $cases tables] nfet_01v8_lvt good]
    dict get $table curves
} -result {{0.15 1 0.05} {0 1e-26 4e-26}}

test load-missing {a missing table fails} -body {
    karlatch::noise::load [file join $cases tables] nfet_01v8_lvt tt
} -returnCodes error -match glob -result {noise: no noise table of nfet_01v8_lvt at corner tt: *}

test load-garbled {a garbled density fails} -body {
    karlatch::noise::load [file join $cases tables] nfet_01v8_lvt garbled
} -returnCodes error -match glob -result {noise: *: unreadable row: 0.15 1 0.05 0.025 1e-2x}

test load-truncated {a table shorter than its end line fails} -body {
    karlatch::noise::load [file join $cases tables] nfet_01v8_lvt truncated
} -returnCodes error -match glob -result {noise: *: truncated, 3 rows announced and 2 read}

test load-columns {a table of other columns fails} -body {
    karlatch::noise::load [file join $cases tables] nfet_01v8_lvt columns
} -returnCodes error -match glob -result {noise: *: columns l w vsb vds vgs sid, not l w vds vgs sid}

test load-gap {a gate voltage off the grid fails} -body {
    karlatch::noise::load [file join $cases tables] nfet_01v8_lvt gap
} -returnCodes error -match glob -result {noise: *: unreadable row: 0.15 1 0.05 0.05 4e-26}

test load-negative {a negative density fails} -body {
    karlatch::noise::load [file join $cases tables] nfet_01v8_lvt negative
} -returnCodes error -match glob -result {noise: *: unreadable row: 0.15 1 0.05 0 -1e-26}

# One tabulated point against the channel noise of a lone 30/0.5 device
# with four fingers, as MINP is drawn, from a fresh .noise run at tt.
test table-lone {the input device's tabulated density matches a lone .noise run within 10 %} -body {
    set table [karlatch::noise::load [file join $root build tables] nfet_01v8_lvt tt]
    set tabulated [expr {[lindex [dict get $table curves {0.5 5 0.9}] 22] * 30}]
    set folder [makeDirectory lone]
    set pdk [file join $::env(PDK_ROOT) sky130A]
    file copy -force [file join $pdk libs.tech combined spinit] [file join $folder .spiceinit]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [list "* lone input device" \
        ".lib $pdk/libs.tech/combined/sky130.lib.spice tt" ".temp 27" \
        "Vd d 0 0.9" "Vg g 0 0.55 ac 1" "H1 out 0 Vd 1" \
        "X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=30 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'" \
        ".control" "set num_threads=1" "noise v(out) vg lin 1 1e9 1e9 1" \
        "print onoise.m.x1.msky130_fd_pr__nfet_01v8_lvt.id" ".endc" ".end"] \n]
    close $channel
    set here [pwd]
    cd $folder
    set log [exec ngspice -b run.sp 2>@1]
    cd $here
    if {![regexp {\.id\s*=\s*(\S+)} $log -> amplitude]} {
        error "no density in the log"
    }
    expr {abs($tabulated / ($amplitude * $amplitude) - 1) < 0.1}
} -result 1

# ==============================================================================
# Model inputs
# ==============================================================================

test context-missing-table {a missing device table fails} -body {
    karlatch::noise::context [file join $tests cases offset missing] tt $sizes
} -returnCodes error -match glob -result {no table of nfet_01v8_lvt at corner tt: *}

test context-garbled-table {a garbled device table fails} -body {
    karlatch::noise::context [file join $tests cases offset garbled] tt $sizes
} -returnCodes error -match glob -result {*nfet_01v8_lvt_tt.tbl: unreadable row: *}

test context-without-reset {a sizes file without MRSTP fails} -body {
    set text [karlatch::tables::slurp $sizes "sizes"]
    regsub -line {^\s*MRSTP\s.*$} $text {} text
    karlatch::noise::context $root tt [makeFile $text sizes_without_mrstp.tcl]
} -returnCodes error -result {noise: no device MRSTP in the sizes}

test context-without-partner {a sizes file without MINN fails} -body {
    set text [karlatch::tables::slurp $sizes "sizes"]
    regsub -line {^\s*MINN\s.*$} $text {} text
    karlatch::noise::context $root tt [makeFile $text sizes_without_minn.tcl]
} -returnCodes error -match glob -result {*MINN*}

test context-corner {a corner that the limits do not hold fails} -body {
    karlatch::noise::context $root ss_typical $sizes
} -returnCodes error -match glob -result {noise: no corner ss_typical in *}

cleanupTests
