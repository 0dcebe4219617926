# ------------------------------------------------------------------------------
# transient.test  low-end and source-node bench runs and their logs
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root lib]
package require karlatch::transient

set pdk [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] sky130A]
set build [file join $root build transient]
set netlist [file join $root build netlist comparator.spice]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set lowend  [slurp [file join $root benches lowend.sp]]
set sources [slurp [file join $root benches sources.sp]]
set spec [dict create netlist $netlist pdk $pdk process tt temp 27 vcm 0.45 dvin 0.05]

# ==============================================================================
# Deck
# ==============================================================================

test deck-header {kit corner and temperature follow the title line} -body {
    set lines [split [karlatch::transient::deck $lowend $spec] \n]
    list [string match "* lowend.sp*" [lindex $lines 0]] [lindex $lines 1] [lindex $lines 2]
} -result [list 1 ".lib $pdk/libs.tech/combined/sky130.lib.spice tt" ".temp 27"]

test deck-params {common mode and input difference are set in the bench's own line} -body {
    set text [karlatch::transient::deck $lowend [dict merge $spec {vcm 0.5 dvin 0.01}]]
    regexp -line {^\.param vdd=.*$} $text line
    list [regexp {\mvcm=0.5\M} $line] [regexp {\mdvin=0.01\M} $line] \
        [regexp {vcm=0.45} $text] [regexp {dvin=0.05} $text]
} -result {1 1 0 0}

test deck-default-dvin {a spec without dvin keeps the bench's own} -body {
    set text [karlatch::transient::deck $sources [dict remove [dict merge $spec {vcm 1.1}] dvin]]
    regexp -line {^\.param vdd=.*$} $text line
    list [regexp {\mvcm=1.1\M} $line] [regexp {\mdvin=0.05\M} $line]
} -result {1 1}

test deck-netlist {the netlist is included by its absolute path} -body {
    set text [karlatch::transient::deck $sources $spec]
    list [regexp -line "^\\.include [string map {. \\.} $netlist]$" $text] [regexp {\.\./build} $text]
} -result {1 0}

test deck-no-include {a bench without the netlist include fails} -body {
    karlatch::transient::deck [regsub -line {^\.include.*$} $lowend {}] $spec
} -returnCodes error -result {transient: the bench holds 0 matches of the netlist include, not one}

test deck-two-vcm {a bench with vcm set twice fails} -body {
    karlatch::transient::deck [regsub -line {^(\.param vdd=.*)$} $sources "\\1\n.param vdd=1.2 vcm=0.5"] $spec
} -returnCodes error -result {transient: the bench holds 2 matches of vcm=, not one}

test deck-no-dvin {a bench without dvin fails when one is given} -body {
    karlatch::transient::deck [regsub {dvin=0.05} $lowend {}] $spec
} -returnCodes error -result {transient: the bench holds 0 matches of dvin=, not one}

test deck-garbled-vcm {a garbled common mode fails} -body {
    karlatch::transient::deck $lowend [dict merge $spec {vcm 0.4x5}]
} -returnCodes error -result {transient: vcm is not a number: 0.4x5}

test deck-garbled-temp {a garbled temperature fails} -body {
    karlatch::transient::deck $lowend [dict merge $spec {temp nan}]
} -returnCodes error -result {transient: temp is not a number: nan}

test deck-garbled-process {a process that is not a plain word fails} -body {
    karlatch::transient::deck $lowend [dict merge $spec {process {tt .end}}]
} -returnCodes error -result {transient: process is not a plain word: tt .end}

test deck-missing-vcm {a spec without a common mode fails} -body {
    karlatch::transient::deck $lowend [dict remove $spec vcm]
} -returnCodes error -result {transient: no vcm given}

test deck-missing-netlist {a spec without a netlist fails} -body {
    karlatch::transient::deck $lowend [dict remove $spec netlist]
} -returnCodes error -result {transient: no netlist given}

test parameter-value {a parameter is read from the bench} -body {
    list [karlatch::transient::parameter $lowend vdd] [karlatch::transient::parameter $sources cycles]
} -result {1.2 8}

test parameter-twice {a parameter set twice fails} -body {
    karlatch::transient::parameter "$lowend\n.param vdd=1.8\n" vdd
} -returnCodes error -result {transient: the bench sets vdd= 2 times, not once}

test parameter-missing {a parameter not set fails} -body {
    karlatch::transient::parameter $lowend cycles
} -returnCodes error -result {transient: the bench sets cycles= 0 times, not once}

test parameter-garbled {a garbled parameter fails} -body {
    karlatch::transient::parameter ".param vdd=1.2v3\n" vdd
} -returnCodes error -result {transient: vdd= in the bench is not a number: 1.2v3}

# ==============================================================================
# Low-end log
# ==============================================================================

test decision-value {decision time and loser level are read from their lines} -body {
    set result [karlatch::transient::decision 1.2 "x\ndecision_ns = 1.5e+00\nloser_v = 1.19e+00\n"]
    list [format %.4g [dict get $result decision]] [dict get $result loser]
} -result {1.5e-09 1.19e+00}

test decision-loser-inside {a loser just above vdd/2 passes} -body {
    dict get [karlatch::transient::decision 1.2 "decision_ns = 1\nloser_v = 0.601\n"] loser
} -result 0.601

test decision-reversed {a loser just below vdd/2 is a reversed decision} -body {
    karlatch::transient::decision 1.2 "decision_ns = 1\nloser_v = 0.599\n"
} -returnCodes error -result {transient: reversed decision, OUTN_B fell to 0.599 V, below 0.600 V, before OUTP_B fell}

test decision-none {a decision that never comes gives the bench's reason} -body {
    karlatch::transient::decision 1.2 "lowend: no decision within 20 ns of the clock edge\n"
} -returnCodes error -result {transient: lowend: no decision within 20 ns of the clock edge}

test decision-missing {a log without a decision fails} -body {
    karlatch::transient::decision 1.2 "loser_v = 1.19\n"
} -returnCodes error -result {transient: decision_ns printed 0 times, not once}

test decision-missing-cause {a missing decision names the first ngspice error} -body {
    karlatch::transient::decision 1.2 "Error: no such vector v(outp_b)\n"
} -returnCodes error -result {transient: decision_ns printed 0 times, not once (ngspice: Error: no such vector v(outp_b))}

test decision-twice {two decisions in one log fail} -body {
    karlatch::transient::decision 1.2 "decision_ns = 1\ndecision_ns = 2\nloser_v = 1.19\n"
} -returnCodes error -result {transient: decision_ns printed 2 times, not once}

test decision-garbled {a garbled decision fails} -body {
    karlatch::transient::decision 1.2 "decision_ns = nan\nloser_v = 1.19\n"
} -returnCodes error -result {transient: decision_ns is not a number: nan}

test decision-zero {a decision at the edge itself fails} -body {
    karlatch::transient::decision 1.2 "decision_ns = 0\nloser_v = 1.19\n"
} -returnCodes error -result {transient: decision_ns is not positive: 0}

test loser-missing {a log without a loser level fails} -body {
    karlatch::transient::decision 1.2 "decision_ns = 1\n"
} -returnCodes error -result {transient: loser_v printed 0 times, not once}

test loser-garbled {a garbled loser level fails} -body {
    karlatch::transient::decision 1.2 "decision_ns = 1\nloser_v = 1.1.9\n"
} -returnCodes error -result {transient: loser_v is not a number: 1.1.9}

test decision-supply {a garbled supply fails} -body {
    karlatch::transient::decision {} "decision_ns = 1\nloser_v = 1.19\n"
} -returnCodes error -result {transient: supply is not a positive number: }

# ==============================================================================
# Source log
# ==============================================================================

proc source_log {values {largest {}}} {
    set lines [lmap value $values {format "source_mv = %s" $value}]
    if {$largest ne ""} {
        lappend lines "source_max_mv = $largest"
    }
    return [join $lines \n]\n
}

test sources-value {the lines and their largest are read} -body {
    karlatch::transient::sources_log 3 [source_log {11.7 12.0 11.7} 12.0]
} -result {cycles {11.7 12.0 11.7} largest 12.0}

test sources-largest-first {a largest first line is the largest} -body {
    dict get [karlatch::transient::sources_log 3 [source_log {13.0 12.0 11.7} 13.0]] largest
} -result 13.0

test sources-largest-negative {a negative line of larger magnitude is the largest} -body {
    dict get [karlatch::transient::sources_log 3 [source_log {12.0 -15.0 11.7} 15.0]] largest
} -result 15.0

test sources-largest-wrong {a largest that is not the largest line fails} -body {
    karlatch::transient::sources_log 3 [source_log {12.0 -15.0 11.7} 12.0]
} -returnCodes error -result {transient: source_max_mv 12.0 is not the largest magnitude of the lines, 15.0}

test sources-largest-inside {a largest within the printed precision passes} -body {
    dict get [karlatch::transient::sources_log 2 [source_log {12.00000 1.0} 12.00011]] largest
} -result 12.00011

test sources-largest-outside {a largest just beyond the printed precision fails} -body {
    karlatch::transient::sources_log 2 [source_log {12.00000 1.0} 12.00013]
} -returnCodes error -result {transient: source_max_mv 12.00013 is not the largest magnitude of the lines, 12.0}

test sources-short {one line short fails} -body {
    karlatch::transient::sources_log 7 [source_log {1 2 3 4 5 6} 6]
} -returnCodes error -result {transient: 6 source_mv lines, not 7}

test sources-short-reason {a cycle the bench could not measure gives its reason} -body {
    karlatch::transient::sources_log 2 "source_mv = 1\nsources: no sn - sp at the edge of cycle 2\nsource_max_mv = 1\n"
} -returnCodes error -result {transient: 1 source_mv lines, not 2 (sources: no sn - sp at the edge of cycle 2)}

test sources-extra {one line extra fails} -body {
    karlatch::transient::sources_log 2 [source_log {1 2 3} 3]
} -returnCodes error -result {transient: 3 source_mv lines, not 2}

test sources-missing {a log without lines fails} -body {
    karlatch::transient::sources_log 7 "Error: no such vector xdut.sn\n"
} -returnCodes error -result {transient: 0 source_mv lines, not 7 (ngspice: Error: no such vector xdut.sn)}

test sources-garbled {a garbled line fails} -body {
    karlatch::transient::sources_log 2 [source_log {1 -inf} 1]
} -returnCodes error -result {transient: source_mv is not a number: -inf}

test sources-no-largest {a log without the largest fails} -body {
    karlatch::transient::sources_log 2 [source_log {1 2}]
} -returnCodes error -result {transient: source_max_mv printed 0 times, not once}

test sources-largest-twice {the largest printed twice fails} -body {
    karlatch::transient::sources_log 2 "[source_log {1 2} 2]source_max_mv = 2\n"
} -returnCodes error -result {transient: source_max_mv printed 2 times, not once}

# ==============================================================================
# Runs on a behavioural cell
# ==============================================================================

# The stand-in cell with its settings, written as a netlist of its own.
proc fake {name decides dips follow} {
    global build root
    set path [file join $build fake_$name.spice]
    spit $path [join [list "* fake comparator of case $name, written by transient.test" \
        ".param decides=$decides dips=$dips follow=$follow" \
        ".include [file join $root tests cases transient fake.spice]"] \n]\n
    return $path
}

proc fake_case {name decides dips follow {vcm 0.45}} {
    global spec
    dict merge $spec [dict create netlist [fake $name $decides $dips $follow] vcm $vcm]
}

# One run of each bench holds every stand-in case, to keep the file's run
# time down. A failed case must not keep the others from running.
set fake_folder [file join $build fake]
set lowend_failed [catch {karlatch::transient::lowend $fake_folder [dict create \
    reversed [fake_case reversed 1 1 1] \
    decides  [fake_case decides 1 0 1] \
    stuck    [fake_case stuck 0 0 1]]} lowend_message]

set bare [file join $build fake_bare.spice]
spit $bare ".subckt comparator CLK INP INN OUTP_B OUTN_B VDD VSS\nR1 OUTP_B VDD 1k\nR2 OUTN_B VDD 1k\n.ends\n"
set sources_failed [catch {karlatch::transient::sources $fake_folder [dict create \
    follows [fake_case follows 1 0 1 1.1] \
    opposes [fake_case opposes 1 0 -1 1.1] \
    bare    [dict merge $spec [list netlist $bare vcm 1.1]]]} sources_message]

proc fake_log {name} {
    global fake_folder
    slurp [file join $fake_folder $name run.log]
}

# OUTP_B falls through 50 kOhm into 20 fF from 1.2 V to 0.24 V in
# ln(5) * 1 ns after the clock passes 0.6 V, 10 ps into the edge.
test fake-decision {a stand-in decision is timed from the start of the edge} -body {
    set result [karlatch::transient::decision 1.2 [fake_log decides]]
    set decision [dict get $result decision]
    list [expr {abs($decision - (log(5) * 1e-9 + 10e-12)) < 20e-12}] [dict get $result loser]
} -result {1 1.200000e+00}

test fake-failures {a reversed and an undecided case fail by name, the others still run} -body {
    list $lowend_failed [split $lowend_message ";"]
} -match glob -result {1 {{transient: reversed: reversed decision, OUTN_B fell to * V, below 0.600 V, before OUTP_B fell} { stuck: lowend: no decision within 20 ns of the clock edge}}}

test fake-sources {source nodes that follow the input give +50 mV at every edge} -body {
    lmap name {follows opposes} {
        set result [karlatch::transient::sources_log 7 [fake_log $name]]
        list [lsort -unique [lmap value [dict get $result cycles] {format %.3f $value}]] \
            [format %.3f [dict get $result largest]]
    }
} -result {{50.000 50.000} {-50.000 50.000}}

test fake-no-sources {a cell without the source nodes fails by name} -body {
    list $sources_failed $sources_message
} -match glob -result {1 {transient: bare: ngspice failed: * (ngspice: Error: *)}}

# ==============================================================================
# Runner failures
# ==============================================================================

test run-none {no cases fail} -body {
    karlatch::transient::lowend $fake_folder {}
} -returnCodes error -result {transient: no cases to run}

test run-no-netlist {a case with a missing netlist fails by name before any run} -body {
    karlatch::transient::lowend $fake_folder \
        [dict create gone [dict merge $spec [list netlist [file join $build nothere.spice]]]]
} -returnCodes error -result "transient: gone: no netlist [file join $build nothere.spice]"

test run-garbled-case {a case with a garbled common mode fails by name} -body {
    karlatch::transient::sources $fake_folder \
        [dict create garbled [dict merge $spec {vcm 1.1.0}]]
} -returnCodes error -result {transient: garbled: vcm is not a number: 1.1.0}

test run-no-simulator {a missing ngspice fails} -setup {
    set saved [array get ::env NGSPICE]
    set ::env(NGSPICE) nongspice
} -body {
    karlatch::transient::lowend $fake_folder [dict create decides [fake_case decides 1 0 1]]
} -cleanup {
    unset ::env(NGSPICE)
    array set ::env $saved
} -returnCodes error -result {transient: nongspice is not on PATH}

test run-no-kit {a missing kit fails} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) [file join $build nokit]
} -body {
    karlatch::transient::lowend $fake_folder [dict create decides [fake_case decides 1 0 1]]
} -cleanup {
    unset ::env(PDK_ROOT)
    array set ::env $saved
} -returnCodes error -result "transient: no kit at [file join $build nokit sky130A]"

# ==============================================================================
# Schematic cell at tt
# ==============================================================================

# Run by tclsh tests/transient.test, the schematic netlist at tt gave a
# decision of 1.296 ns with the loser at 1.194 V, and 10.24 mV at every edge.
test schematic-lowend {the decision at 0.45 V comes within the evaluation at tt} -body {
    set result [dict get [karlatch::transient::lowend [file join $build schematic] \
        [dict create lowend_tt $spec]] lowend_tt]
    list [expr {[dict get $result decision] > 0.5e-9 && [dict get $result decision] < 5e-9}] \
        [expr {[dict get $result loser] > 0.6}]
} -result {1 1}

test schematic-sources {sn - sp at 1.1 V follows the input at tt} -body {
    set result [dict get [karlatch::transient::sources [file join $build schematic] \
        [dict create sources_tt [dict merge $spec {vcm 1.1}]]] sources_tt]
    set largest [dict get $result largest]
    list [llength [dict get $result cycles]] [expr {$largest > 1 && $largest < 40}] \
        [expr {[tcl::mathfunc::min {*}[dict get $result cycles]] > 0}]
} -result {7 1 1}

cleanupTests
