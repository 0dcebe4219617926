# ------------------------------------------------------------------------------
# offset.test  offset model of the modified double-tail comparator
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases offset]
lappend auto_path [file join $root lib]
package require karlatch::offset
package require karlatch::model

set sizes [file join $root design comparator sizes.tcl]
set hand [karlatch::tables::load [file join $tests cases model] nfet_01v8_lvt hand]

proc figure {value} {
    return [format %.6g $value]
}

# A device of width w on the hand-made table.
proc lone {w} {
    global hand
    list [karlatch::offset::curve_set $hand 0.15 1] $w 1
}

# The coefficient fixture with one line replaced.
proc coefficients_with {name old new} {
    global cases
    set text [karlatch::tables::slurp [file join $cases mismatch.txt] "fixture"]
    set path [makeFile [string map [list $old $new] $text] $name]
    karlatch::offset::coefficients $path
}

# ==============================================================================
# Device figures
# ==============================================================================

# The hand table at vgs 1.2 V, w 1 um and vsb 0 holds 40 uA at vds 0.1 V and
# 80 uA at 0.5 V and gm 100 uS, both linear in vgs from zero at 0 V, and gds
# 1 uS and gmb 0.1 uS at every gate voltage. Between the drain voltages the
# figures are linear.
test figures-between {a device between two drain voltages} -body {
    lmap value [karlatch::offset::figures [lone 1] 1.2 0.3 0] {figure $value}
} -result {6e-05 0.0001 1e-06 1e-07}

test figures-gate {half the gate voltage gives half the current and gm} -body {
    lmap value [karlatch::offset::figures [lone 1] 0.6 0.3 0] {figure $value}
} -result {3e-05 5e-05 1e-06 1e-07}

# Below 0.1 V the channel is a resistor: at 0.05 V and w 2 um the current is
# 2 * 40 * 0.5 = 40 uA, gm 2 * 100 * 0.5 = 100 uS, gds 2 * 40 uA / 0.1 V =
# 800 uS and gmb 2 * 0.1 * 0.5 = 0.1 uS.
test figures-below {a drain voltage below the table's lowest} -body {
    lmap value [karlatch::offset::figures [lone 2] 1.2 0.05 0] {figure $value}
} -result {4e-05 0.0001 0.0008 1e-07}

test figures-drain-above {a drain voltage just above the table's top fails} -body {
    karlatch::offset::figures [lone 1] 1.2 0.500001 0
} -returnCodes error -result {offset: VDS 0.5000 V or VSB 0.0000 V above the table's 0.5 V and 0.2 V}

test figures-body-above {a body voltage just above the table's top fails} -body {
    karlatch::offset::figures [lone 1] 1.2 0.3 0.200001
} -returnCodes error -result {offset: VDS 0.3000 V or VSB 0.2000 V above the table's 0.5 V and 0.2 V}

# At vsb 0.2 V the hand table holds 20 uA at vds 0.1 V and 48 uA at 0.5 V.
test figures-body-top {the top body voltage itself is read} -body {
    figure [lindex [karlatch::offset::figures [lone 1] 1.2 0.3 0.2] 0]
} -result 3.4e-05

test figures-drain-top {the top drain voltage itself is read} -body {
    figure [lindex [karlatch::offset::figures [lone 1] 1.2 0.5 0] 0]
} -result 8e-05

test figures-gate-above {a gate voltage just above the table's top fails} -body {
    karlatch::offset::figures [lone 1] 1.2001 0.3 0
} -returnCodes error -result {offset: VGS 1.2001 V outside the table's 0.000 to 1.200 V}

test figures-body-negative {a negative body voltage fails} -body {
    karlatch::offset::figures [lone 1] 1.2 0.3 -0.001
} -returnCodes error -result {offset: figures below 0 V: VDS 0.3000 V, VSB -0.0010 V}

# Hand calculation of the switch sensitivity: the switch of w 2 um at vds
# 0.05 V gives gm 100 uS and gds 800 uS, the input of w 1 um at vds 0.3 V
# gm 100 uS, gmb 0.1 uS and gds 1 uS, so
# S = 100 * (100 + 0.1 + 1) / (800 * 100) = 0.126375.
test switch-hand {switch sensitivity from hand-table figures} -body {
    lassign [karlatch::offset::figures [lone 2] 1.2 0.05 0] id gm_switch gds_switch
    lassign [karlatch::offset::figures [lone 1] 1.2 0.3 0] id gm_input gds_input gmb_input
    format %.6f [karlatch::offset::switch_ratio $gm_switch $gds_switch $gm_input $gmb_input $gds_input]
} -result 0.126375

test switch-no-gds {a switch without conductance fails} -body {
    karlatch::offset::switch_ratio 1e-4 0 1e-4 1e-7 1e-6
} -returnCodes error -result {offset: switch ratio: gds of the switch and gm of the input must be positive}

test switch-small-gds {a switch with the least conductance is read} -body {
    format %.4g [karlatch::offset::switch_ratio 1e-4 1e-12 1e-4 0 0]
} -result 1e+08

# ==============================================================================
# Mismatch coefficients
# ==============================================================================

test coefficients-read {the coefficient file per model} -body {
    karlatch::offset::coefficients [file join $cases mismatch.txt]
} -result {nfet_01v8_lvt {vt 5.4600 beta 0.0000} pfet_01v8_lvt {vt 10.9000 beta 2.0000}}

test coefficients-missing {a missing coefficient file fails} -body {
    karlatch::offset::coefficients [file join $cases nothing.txt]
} -returnCodes error -match glob -result {no coefficient file */nothing.txt}

test coefficients-garbled {a garbled value fails} -body {
    karlatch::offset::coefficients [file join $cases mismatch_garbled.txt]
} -returnCodes error -match glob -result {offset: */mismatch_garbled.txt: nfet_01v8_lvt: A_VT is not a positive number: 5.46x0}

test coefficients-no-pfet {a missing model fails} -body {
    karlatch::offset::coefficients [file join $cases mismatch_no_pfet.txt]
} -returnCodes error -match glob -result {offset: */mismatch_no_pfet.txt: no coefficients of pfet_01v8_lvt}

test coefficients-no-columns {a file without its column line fails} -body {
    karlatch::offset::coefficients [file join $cases mismatch_no_columns.txt]
} -returnCodes error -match glob -result {offset: */mismatch_no_columns.txt: no column line before: nfet_01v8_lvt *}

test coefficients-vt-zero {an A_VT of zero fails} -body {
    coefficients_with zero.txt " 5.4600" " 0"
} -returnCodes error -match glob -result {offset: *: nfet_01v8_lvt: A_VT is not a positive number: 0}

test coefficients-vt-small {the smallest positive A_VT is read} -body {
    dict get [coefficients_with small.txt " 5.4600" " 0.0001"] nfet_01v8_lvt vt
} -result 0.0001

test coefficients-beta-negative {a negative A_beta fails} -body {
    coefficients_with negative.txt " 2.0000" " -0.0001"
} -returnCodes error -match glob -result {offset: *: pfet_01v8_lvt: A_beta is not a number of at least 0: -0.0001}

test coefficients-beta-zero {an A_beta of zero is read} -body {
    dict get [coefficients_with zero_beta.txt " 2.0000" " 0"] pfet_01v8_lvt beta
} -result 0

# ==============================================================================
# Context
# ==============================================================================

test context-missing-table {a missing table fails} -body {
    karlatch::offset::context [file join $cases missing] tt 0.6 $sizes
} -returnCodes error -match glob -result {no table of nfet_01v8_lvt at corner tt: *}

test context-garbled-table {a garbled table fails} -body {
    karlatch::offset::context [file join $cases garbled] tt 0.6 $sizes
} -returnCodes error -match glob -result {*nfet_01v8_lvt_tt.tbl: unreadable row: 0.15 1 0 0.05 0.05 2.4e-13 x *}

test context-missing-device {a device missing from the sizes fails} -body {
    karlatch::offset::context $root tt 0.6 [file join $tests cases sizes_missing_device.tcl]
} -returnCodes error -result {offset: no device MRN in the sizes}

test context-polarity {a device of the wrong polarity fails} -body {
    set text [karlatch::tables::slurp $sizes "sizes"]
    regsub {(MCN\s+\{model )pfet_01v8_lvt} $text {\1nfet_01v8_lvt} text
    set changed [makeFile $text sizes_mcn_nfet.tcl]
    karlatch::offset::context $root tt 0.6 $changed
} -returnCodes error -result {offset: MCN is nfet_01v8_lvt, the circuit takes pfet_01v8_lvt}

test context-corner {a corner that the limits do not hold fails} -body {
    karlatch::offset::context $root warm 0.6 $sizes
} -returnCodes error -match glob -result {offset: no corner warm in */comparator.limits.toml}

foreach {name vcm outcome} {
    zero        0        {offset: common mode 0 V lies outside 0 to 1.2 V}
    low         0.0001   ok
    supply      1.2      {offset: common mode 1.2 V lies outside 0 to 1.2 V}
    high        1.1999   ok
} {
    test context-vcm-$name "common mode $vcm V against the supply" -body {
        if {[catch {karlatch::offset::context $root tt $vcm $sizes} message]} {
            return $message
        }
        return ok
    } -result $outcome
}

test limit-offset {the offset limit comes from the limits file} -body {
    karlatch::offset::limit [file join $root signoff comparator.limits.toml] offset_sigma
} -result 8.0

test limit-missing {a spec row that is not there fails} -body {
    karlatch::offset::limit [file join $cases garbled signoff comparator.limits.toml] noise_rms
} -returnCodes error -match glob -result {offset: */comparator.limits.toml: no spec noise_rms}

# ==============================================================================
# Model at tt
# ==============================================================================

# The figures of the built tables that the model reads agree with the delay
# model's own lookup, fingers and junctions included.
test lookup-model {figures and charges against the delay model} -body {
    set context [karlatch::offset::context $root tt 0.6 $sizes]
    set worst 0.0
    foreach {name vgs vds vsb} {MRP 0.9 0.4 0 MLP1 0.7 0.53 0.15 MINP 0.55 0.02 0.05 MSWN 1.0 0.3 0.01} {
        set device [dict get $context devices $name]
        set values [karlatch::offset::figures $device $vgs $vds $vsb]
        foreach quantity {id gm gds gmb} value $values {
            set reference [karlatch::model::device $context $name $quantity $vgs [expr {max($vds, 0.05)}] $vsb]
            if {$vds < 0.05} {
                continue
            }
            set worst [expr {max($worst, abs($value / $reference - 1))}]
        }
        foreach quantity {vth cgg cdd css qd} {
            set value [karlatch::offset::charge $device $quantity $vgs $vds $vsb]
            set reference [karlatch::model::device $context $name $quantity $vgs $vds $vsb]
            set worst [expr {max($worst, abs($value / $reference - 1))}]
        }
    }
    expr {$worst < 1e-9}
} -result 1

test signs-tt {every pair moves the trip point the way the circuit does} -body {
    set context [karlatch::offset::context $root tt 0.6 $sizes]
    set figures [karlatch::offset::sensitivities $context]
    set signs {}
    foreach pair {input switch control release latch_n latch_p} {
        set value [dict get $figures $pair sensitivity]
        lappend signs $pair [expr {$value > 0 ? "+" : ($value < 0 ? "-" : "0")}]
    }
    lappend signs beta [expr {[dict get $figures control beta] > 0 ? "+" : "0 or -"}]
} -result {input + switch + control + release - latch_n - latch_p - beta +}

test devices-named {each pair names the device whose threshold is shifted} -body {
    set context [karlatch::offset::context $root tt 0.6 $sizes]
    dict map {pair entry} [karlatch::offset::sensitivities $context] {dict get $entry device}
} -result {input MINP switch MSWN control MCN release MRP latch_n MLN1 latch_p MLP1}

# A step five times finer moves no figure by more than 15 %.
test steps-tt {the time step leaves the sensitivities in place} -setup {
    set saved [lmap name {longest move growth recharge} {set karlatch::offset::$name}]
} -body {
    set context [karlatch::offset::context $root tt 0.6 $sizes]
    karlatch::offset::forget
    set coarse [karlatch::offset::sensitivities $context]
    foreach name {longest move growth recharge} value $saved {
        set karlatch::offset::$name [expr {$value / 5}]
    }
    karlatch::offset::forget
    set fine [karlatch::offset::sensitivities $context]
    set apart {}
    foreach pair {switch control release latch_p} {
        set ratio [expr {[dict get $coarse $pair sensitivity] / [dict get $fine $pair sensitivity]}]
        if {$ratio < 1 / 1.15 || $ratio > 1.15} {
            lappend apart $pair [format %.3f $ratio]
        }
    }
    return $apart
} -cleanup {
    foreach name {longest move growth recharge} value $saved {
        set karlatch::offset::$name $value
    }
    karlatch::offset::forget
} -result {}

# The horizon is checked before each step, so the trajectory passes with the
# horizon at the start of its last step and fails just below it.
test horizon-bound {a start of regeneration just past the horizon fails} -setup {
    set saved $karlatch::offset::horizon
} -body {
    set context [karlatch::offset::context $root tt 0.6 $sizes]
    karlatch::offset::forget
    set last [dict get [karlatch::offset::trajectory $context] last]
    set karlatch::offset::horizon $last
    karlatch::offset::forget
    karlatch::offset::trajectory $context
    set karlatch::offset::horizon [expr {$last * (1 - 1e-9)}]
    karlatch::offset::forget
    karlatch::offset::trajectory $context
} -cleanup {
    set karlatch::offset::horizon $saved
    karlatch::offset::forget
} -returnCodes error -match glob -result {offset: the latch neither reaches the threshold of 0.619 V nor regenerates within 0.* ns}

# ==============================================================================
# Sigma
# ==============================================================================

# Hand calculation with A_VT 5.46 and 10.9 mV um and A_beta 2 % um for the
# pfet, on the shipped sizes:
#   input    MINP 30/0.5    1 * 5.46 * sqrt(2/15)           = 1.99371 mV
#   control  MCN 8/0.35     0.02 * 10.9 * sqrt(2/2.8)       = 0.18424 mV
#   beta     MCN 8/0.35     0.01 V * 2 % * 10 * sqrt(2/2.8) = 0.16903 mV
#   release  MRP 0.6/0.15   0.2 * 5.46 * sqrt(2/0.09)       = 5.14774 mV
#   total    sqrt(3.97487 + 0.03395 + 0.02857 + 26.49920)   = 5.52599 mV
test compose-hand {sigma of each pair and the total by hand} -body {
    set figures {
        input    {device MINP sensitivity 1.0}
        control  {device MCN sensitivity 0.02 beta 0.01}
        release  {device MRP sensitivity -0.2}
    }
    set sigma [karlatch::offset::compose $figures [karlatch::schematic::read_sizes $sizes] \
        [karlatch::offset::coefficients [file join $cases mismatch.txt]]]
    dict map {key value} $sigma {format %.5f $value}
} -result {input 1.99371 control 0.18424 control_beta 0.16903 release 5.14774 total 5.52599}

test compose-missing-device {a pair whose device the sizes lack fails} -body {
    karlatch::offset::compose {input {device MX sensitivity 1.0}} \
        [karlatch::schematic::read_sizes $sizes] \
        [karlatch::offset::coefficients [file join $cases mismatch.txt]]
} -returnCodes error -result {offset: no device MX in the sizes}

test compose-missing-model {a model without coefficients fails} -body {
    karlatch::offset::compose {control {device MCN sensitivity 0.02}} \
        [karlatch::schematic::read_sizes $sizes] {nfet_01v8_lvt {vt 5.46 beta 0}}
} -returnCodes error -result {offset: no coefficients of pfet_01v8_lvt}

test sigma-tt {sigma at tt from the built tables is the composed sensitivities} -body {
    set context [karlatch::offset::context $root tt 0.6 $sizes]
    set coefficients [karlatch::offset::coefficients [file join $cases mismatch.txt]]
    set sigma [karlatch::offset::sigma $context $coefficients]
    set again [karlatch::offset::compose [karlatch::offset::sensitivities $context] \
        [dict get $context sizes] $coefficients]
    list [dict keys $sigma] [expr {$sigma eq $again}]
} -result {{input switch control control_beta release latch_n latch_p total} 1}

# ==============================================================================
# Report
# ==============================================================================

foreach {name value bound outcome} {
    limit-below    7.999  8.0  meets
    limit-equal    8.0    8.0  meets
    limit-above    8.001  8.0  exceeds
    target-below   6.499  6.5  meets
    target-above   6.501  6.5  exceeds
} {
    test verdict-$name "$value mV against $bound mV" -body {
        karlatch::offset::verdict $value $bound
    } -result $outcome
}

test verdict-garbled {a verdict on a figure that is not a number fails} -body {
    karlatch::offset::verdict 6.x 6.5
} -returnCodes error -result {offset: verdict of 6.x against 6.5}

test worst-pair-forward {the larger of two pairs} -body {
    karlatch::offset::worst {release 2.0 latch_p 2.5}
} -result latch_p

test worst-pair-backward {the larger of two pairs in the other order} -body {
    karlatch::offset::worst {latch_p 2.5 release 2.0}
} -result latch_p

# The control pair's share is hypot(3, 4) = 5, above the release pair's 4.5,
# although neither of its terms is.
test worst-pair-control {the control pair's two terms count together} -body {
    karlatch::offset::worst [karlatch::offset::shares {input 1.0 switch 0.1 control 3.0
        control_beta 4.0 release 4.5 latch_n 0.2 latch_p 0.3 total 7.0}]
} -result control

test worst-pair-release {a release pair above the joined control terms} -body {
    karlatch::offset::worst [karlatch::offset::shares {input 1.0 switch 0.1 control 3.0
        control_beta 4.0 release 5.1 latch_n 0.2 latch_p 0.3 total 7.0}]
} -result release

test worst-corner-forward {the corner of the largest total} -body {
    karlatch::offset::worst {tt 5.0 ss_cold 7.2 ss_hot 7.1 ff_cold 4.0 ff_hot 6.0}
} -result ss_cold

test worst-corner-backward {the corner of the largest total in the other order} -body {
    karlatch::offset::worst {ff_hot 6.0 ff_cold 4.0 ss_hot 7.1 ss_cold 7.2 tt 5.0}
} -result ss_cold

test worst-empty {nothing to rank fails} -body {
    karlatch::offset::worst {}
} -returnCodes error -result {offset: nothing to rank}

test worst-garbled {a value that is not a number fails} -body {
    karlatch::offset::worst {tt 5.0 ss_cold x}
} -returnCodes error -result {offset: ss_cold: not a number: x}

cleanupTests
