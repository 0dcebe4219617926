# ------------------------------------------------------------------------------
# energy.test  energy and standby model from the device tables
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases energy]
lappend auto_path [file join $root lib]
package require karlatch::energy
package require karlatch::handcalc
package require karlatch::schematic

set shipped [file join $root design comparator sizes.tcl]

# ==============================================================================
# Hand calculation
# ==============================================================================

# OUTP_B falls every other cycle and is recharged with its 20 fF load, so
# its share is at least 20 fF x VDD^2 / 2 = 14.4 fJ, and the two inverter
# drains (about 1.5 fF) add less than 30 % to that.
test hand-output "output share against 20 fF x VDD^2 / 2" -body {
    set context [karlatch::energy::context $root tt $shipped]
    set share [dict get [karlatch::energy::energy $context] shares OUTP_B]
    set hand [expr {0.5 * 20e-15 * 1.2 * 1.2}]
    set ratio [expr {$share / $hand}]
    expr {$ratio >= 1.0 && $ratio <= 1.3 ? "ok" : "ratio $ratio"}
} -result ok

# The clock share lies between half and all of the full gate charge of the
# clocked devices, the hand estimate that the energy bench is held to.
test hand-clock "clock share within 0.5 to 1.0 of the full gate charge" -body {
    set context [karlatch::energy::context $root tt $shipped]
    set clock [dict get [karlatch::energy::energy $context] clock]
    set sizes [karlatch::schematic::read_sizes $shipped]
    set hand [expr {[karlatch::handcalc::clock_energy_fj $sizes 1.2] * 1e-15}]
    set ratio [expr {$clock / $hand}]
    expr {$ratio >= 0.5 && $ratio <= 1.0 ? "ok" : "ratio $ratio"}
} -result ok

# ==============================================================================
# Greatest share
# ==============================================================================

test greatest-first "greatest share when it comes first" -body {
    karlatch::energy::greatest {fn 4.1e-14 clkb 3.9e-14}
} -result fn

test greatest-last "greatest share when it comes last" -body {
    karlatch::energy::greatest {clkb 3.9e-14 fn 4.1e-14}
} -result fn

test greatest-garbled "a share that is not a number fails" -body {
    karlatch::energy::greatest {fn 4.1e-14 clkb nan}
} -returnCodes error -match glob -result "*not a number*"

# ==============================================================================
# Inputs that must fail
# ==============================================================================

test missing-table "a folder without tables fails" -setup {
    set empty [makeDirectory energy_empty]
} -body {
    karlatch::energy::context $root tt $shipped {} $empty
} -cleanup {
    removeDirectory energy_empty
} -returnCodes error -match glob -result "*no table of nfet_01v8_lvt*"

test garbled-sizes "a garbled sizes file fails" -body {
    karlatch::energy::context $root tt [file join $cases garbled.tcl]
} -returnCodes error -match glob -result "*garbled.tcl*"

test missing-device "sizes without MTAIL2 fail" -body {
    karlatch::energy::context $root tt [file join $cases no_tail2.tcl]
} -returnCodes error -match glob -result "*no device MTAIL2*"

test missing-corner "an unknown corner fails" -body {
    karlatch::energy::context $root nokit $shipped
} -returnCodes error -match glob -result "*no corner nokit*"

test bench-missing "bench values without every corner fail" -body {
    karlatch::energy::bench_values [file join $cases values_missing.csv] {tt ss_cold}
} -returnCodes error -match glob -result "*no standby at ss_cold*"

test bench-garbled "a bench value that is not a number fails" -body {
    karlatch::energy::bench_values [file join $cases values_garbled.csv] {tt}
} -returnCodes error -match glob -result "*unreadable row*"

# ==============================================================================
# Sense
# ==============================================================================

# A wider MTAIL2 leaks more and a wider output load device charges more.
test sense-tail2 "standby grows with the MTAIL2 width" -body {
    set context [karlatch::energy::context $root ff_hot $shipped]
    set base [dict get [karlatch::energy::standby $context] total]
    dict set context sizes MTAIL2 w 16.0
    set wider [dict get [karlatch::energy::standby [karlatch::energy::resolve $context]] total]
    expr {$wider > 1.8 * $base && $wider < 2.2 * $base ? "ok" : "$base $wider"}
} -result ok

test within-high {a model 1.249 and 1.251 times the bench, band 1.25} -body {
    list [lindex [karlatch::energy::within 1.249 1.0 1.25] 0] [lindex [karlatch::energy::within 1.251 1.0 1.25] 0]
} -result {1 0}

test within-low {a model just inside and just outside 1/1.25 of the bench} -body {
    list [lindex [karlatch::energy::within 0.801 1.0 1.25] 0] [lindex [karlatch::energy::within 0.799 1.0 1.25] 0]
} -result {1 0}

test within-zero {a bench figure of zero never passes} -body {
    karlatch::energy::within 0.5 0 1.25
} -result {0 Inf}

cleanupTests
