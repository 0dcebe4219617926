# ------------------------------------------------------------------------------
# proof.test  inputs and report of karlatch agree
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases proof]
lappend auto_path [file join $root lib]
package require karlatch::proof
package require karlatch::agree
package require karlatch::tables

# ==============================================================================
# Helpers
# ==============================================================================

proc femto {totals} {
    return [dict map {net farads} $totals {format %.4g [expr {$farads * 1e15}]}]
}

# A judged case from its predicted and bench terms, judged as karlatch agree
# judges them.
proc judged_case {prediction bench} {
    set judgement [karlatch::agree::judge $prediction $bench $karlatch::proof::causes]
    return [dict create prediction $prediction bench $bench judgement $judgement]
}

set predicted {discharge 0.30 latch 0.20 total 0.50}

# double_tail-10mV has its latch term 2x long and the other two within the band
set judged [dict create \
    double_tail-10mV [judged_case $predicted {discharge 0.33 latch 0.40 total 0.73}] \
    modified-10mV    [judged_case $predicted {discharge 0.30 latch 0.22 total 0.52}]]

# Verdict of each row of a report as a dict of "case term" to verdict.
proc verdicts {lines} {
    set found [dict create]
    foreach line $lines {
        if {[regexp {^(\S+)\s+(discharge|latch|total)\s+\S+\s+\S+\s+\S+  (.+)$} $line -> name term verdict]} {
            dict set found "$name $term" $verdict
        }
    }
    return $found
}

# ==============================================================================
# Misses
# ==============================================================================

test misses-agree {only lines of the agree column are read} -body {
    karlatch::proof::misses [file join $cases misses.txt]
} -result {conventional-10mV-latch {the first listed miss} double_tail-50mV-total {the second,   with spaces kept}}

test misses-garbled {a line without its reason fails} -body {
    karlatch::proof::misses [file join $cases misses_garbled.txt]
} -returnCodes error -match glob -result {*misses_garbled.txt: unreadable line: agree * double_tail-50mV-total}

test misses-missing {a missing list fails} -body {
    karlatch::proof::misses [file join $cases none.txt]
} -returnCodes error -match glob -result {no list of misses *none.txt}

# A listed case that karlatch agree never runs would never be checked.
test misses-names {every listed agreement miss names a case and term that agree runs} -body {
    set names {}
    foreach cell $karlatch::proof::cells {
        foreach dvin $karlatch::proof::inputs {
            lappend names [karlatch::proof::case_name $cell $dvin]
        }
    }
    foreach corner [dict keys [karlatch::tables::corners [file join $root signoff comparator.limits.toml]]] {
        foreach dvin $karlatch::proof::inputs {
            lappend names [karlatch::proof::case_name extracted-$corner $dvin]
        }
    }
    set unknown {}
    foreach key [dict keys [karlatch::proof::misses [file join $tests misses]]] {
        set known 0
        foreach name $names {
            foreach term $karlatch::proof::terms {
                if {$key eq "$name-$term"} {
                    set known 1
                }
            }
        }
        if {!$known} {
            lappend unknown $key
        }
    }
    set unknown
} -result {}

# ==============================================================================
# Wiring
# ==============================================================================

# lp: C0 1.5 fF and C2 0.3 fF. fn: C1 2 fF, C2 0.3 fF and c4 2.5 fF. C3 joins
# two pieces of lp, C5 lies on ln and C6 on lpx.
test wiring-totals {wiring of lp and fn summed by hand} -body {
    femto [karlatch::proof::wiring [file join $cases wiring.spice] {lp fn}]
} -result {lp 1.8 fn 4.8}

test wiring-nets {only the nets asked for are summed} -body {
    femto [karlatch::proof::wiring [file join $cases wiring.spice] {ln}]
} -result {ln 7}

test wiring-garbled {a garbled capacitor value fails} -body {
    karlatch::proof::wiring [file join $cases wiring_garbled.spice] {lp fn}
} -returnCodes error -match glob -result {*wiring_garbled.spice: unreadable capacitor value: C1 fn__label0xn4 VSS 1.5ff}

test wiring-short {a capacitor without its value fails} -body {
    karlatch::proof::wiring [file join $cases wiring_short.spice] {lp fn}
} -returnCodes error -match glob -result {*wiring_short.spice: unreadable capacitor: C0 lp__label2xn1 VSS}

test wiring-continued {a capacitor continued on a + line fails} -body {
    karlatch::proof::wiring [file join $cases wiring_continued.spice] {lp fn}
} -returnCodes error -match glob -result {*wiring_continued.spice: continued capacitor line: C1 fn__label0xn4 VSS 2f}

# C2 joins lp and fn; C5 lies on ln alone.
test coupling-pairs {coupling of lp to fn and of lp to ln by hand} -body {
    femto [karlatch::proof::coupling [file join $cases wiring.spice] {{lp fn} {lp ln}}]
} -result {lp-fn 0.3 lp-ln 0}

test wiring-none {a netlist without capacitors fails} -body {
    karlatch::proof::wiring [file join $cases wiring_none.spice] {lp fn}
} -returnCodes error -match glob -result {*wiring_none.spice: no capacitors}

test wiring-missing {a missing netlist fails} -body {
    karlatch::proof::wiring [file join $cases none.spice] {lp fn}
} -returnCodes error -match glob -result {no extracted netlist *none.spice}

# ==============================================================================
# Numbers
# ==============================================================================

foreach {text result} {
    1.5f     1.5e-15
    2p       2e-12
    3e-15    3e-15
    1meg     1e+06
    1MEG     1e+06
    1M       0.001
    .5n      5e-10
    -2.5u    -2.5e-06
    garbage  {}
    1.5ff    {}
    {}       {}
} {
    test spice_number-[expr {$text eq "" ? "empty" : $text}] "SPICE number $text" -body {
        set value [karlatch::proof::spice_number $text]
        if {$value ne ""} {
            set value [format %g $value]
        }
        set value
    } -result $result
}

# ==============================================================================
# Case names
# ==============================================================================

foreach {prefix dvin result} {
    modified           0.01    modified-10mV
    double_tail        0.05    double_tail-50mV
    extracted-ss_cold  0.0099  extracted-ss_cold-10mV
} {
    test case_name-$result "case name of $prefix at $dvin V" -body {
        karlatch::proof::case_name $prefix $dvin
    } -result $result
}

# ==============================================================================
# Report
# ==============================================================================

test report-fail {a term out of band and not listed counts one failure} -body {
    lassign [karlatch::proof::report $judged {}] lines failures
    puts [join $lines \n]
    list $failures [dict get [verdicts $lines] "double_tail-10mV latch"] \
        [dict get [verdicts $lines] "double_tail-10mV total"] \
        [lsearch -all -inline -glob $lines "*known miss*"]
} -result {1 FAIL ok {}}

test report-fail-cause {a failed term is followed by its judgement} -body {
    lassign [karlatch::proof::report $judged {}] lines failures
    set row [lsearch -glob $lines "double_tail-10mV*latch*"]
    lindex $lines $row+1
} -result "    latch time 2x long: [dict get $karlatch::proof::causes latch long]"

test report-row {a row holds the model and bench times and their ratio} -body {
    lassign [karlatch::proof::report $judged {}] lines failures
    lsearch -inline -glob $lines "double_tail-10mV*latch*"
} -result [format "%-26s %-9s %9s %9s %8s  %s" double_tail-10mV latch 0.2000 0.4000 2.000 FAIL]

test report-listed {a listed term out of band counts no failure} -body {
    set misses {double_tail-10mV-latch {the reason}}
    lassign [karlatch::proof::report $judged $misses] lines failures
    list $failures [dict get [verdicts $lines] "double_tail-10mV latch"] \
        [lsearch -all -inline -glob $lines "known miss*"]
} -result [list 0 "listed miss" \
    [list "known miss: double_tail-10mV-latch: latch time 2x long: [dict get $karlatch::proof::causes latch long]"]]

test report-listed-within {a listed term within the band says so} -body {
    set misses {modified-10mV-total {the reason}}
    lassign [karlatch::proof::report $judged $misses] lines failures
    list $failures [dict get [verdicts $lines] "modified-10mV total"] \
        [dict get [verdicts $lines] "modified-10mV latch"]
} -result {1 {ok, listed as a miss} ok}

test report-counted {every unlisted term out of band counts} -body {
    set more [dict replace $judged conventional-50mV \
        [judged_case $predicted {discharge 0.10 latch 0.20 total 0.80}]]
    lassign [karlatch::proof::report $more {conventional-50mV-total {the reason}}] lines failures
    set failures
} -result 2

# Terms of different ratios, so a swapped term shows.
test report-previous {the previous run's ratio for each term} -body {
    set previous {double_tail-10mV {discharge 0.15 latch 0.40 total 0.25}}
    lassign [karlatch::proof::report $judged {} $previous] lines failures
    lsearch -all -inline -glob $lines "*previous run*"
} -result {{    prediction against the previous run: discharge 2.000, latch 0.500, total 2.000}}

test report-previous-zero {a previous term of zero is left out} -body {
    set previous {modified-10mV {discharge 0 latch 0.10 total 0.25}}
    lassign [karlatch::proof::report $judged {} $previous] lines failures
    lsearch -all -inline -glob $lines "*previous run*"
} -result {{    prediction against the previous run: latch 2.000, total 2.000}}

test report-no-previous {no ratio line without a previous run} -body {
    lassign [karlatch::proof::report $judged {}] lines failures
    lsearch -all -inline -glob $lines "*previous run*"
} -result {}

test report-saved {saved predictions read back give a ratio of 1} -body {
    set previous [karlatch::proof::predictions $judged]
    lassign [karlatch::proof::report $judged {} $previous] lines failures
    lsearch -all -inline -glob $lines "*previous run*"
} -result [lrepeat 2 {    prediction against the previous run: discharge 1.000, latch 1.000, total 1.000}]

cleanupTests
