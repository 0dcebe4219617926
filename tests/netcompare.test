# ------------------------------------------------------------------------------
# netcompare.test  devices, resistance and capacitance of extracted nets
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set cases [file join $tests cases netcompare]
lappend auto_path [file join [file dirname $tests] lib]
package require karlatch::netcompare

proc netlist {name} {
    karlatch::netcompare::parse [file join $::cases $name.spice]
}

proc row {result net} {
    foreach row [dict get $result rows] {
        if {[lindex $row 0] eq $net} {
            return [lmap value [lrange $row 1 end] {format %.4g $value}]
        }
    }
    return {}
}

# ==============================================================================
# Reading
# ==============================================================================

test parse-nets {pieces of a net and ground fold into the net} -body {
    set base [netlist base]
    list [dict get $base resistance] \
        [dict map {net value} [karlatch::netcompare::summary $base] {format %.4g $value}]
} -result {{A 10.0 B 20.0} {A 3e-15 B 4e-15 VSS 5e-15}}

test parse-device {device terminals are read as nets} -body {
    lrange [lindex [dict get [netlist base] devices] 0] 0 4
} -result {sky130_fd_pr__nfet_01v8_lvt A B VSS VSS}

test parse-missing {a missing netlist fails} -body {
    karlatch::netcompare::parse [file join $cases none.spice]
} -returnCodes error -match glob -result {netcompare: *none.spice: extracted netlist not found}

test parse-garbled {a value that is no number fails} -body {
    netlist garbled
} -returnCodes error -match glob -result {netcompare: *garbled.spice line 8: not an element with two nodes and a value: Cw2 B__label1xn0 0 3f}

test parse-open {a subcircuit without its end fails} -body {
    netlist open
} -returnCodes error -match glob -result {netcompare: *open.spice: no single complete subcircuit}

# ==============================================================================
# Comparison
# ==============================================================================

test compare-same {a netlist against itself changes nothing} -body {
    set result [karlatch::netcompare::compare [netlist base] [netlist base]]
    list [dict get $result worst] [dict get $result worst_what] \
        [dict get $result missing] [dict get $result extra]
} -result {0.0 none {} {}}

test compare-capacitance {a coupling 10 % up is found with its net} -body {
    set result [karlatch::netcompare::compare [netlist base] [netlist cap_a]]
    list [format %.4f [dict get $result worst]] [dict get $result worst_what] [row $result A]
} -result {0.0909 {coupling of A to VSS} {10 10 3e-15 3.2e-15}}

test compare-greatest-forward {of two changes the greater one is named} -body {
    set result [karlatch::netcompare::compare [netlist base] [netlist two_changes]]
    list [format %.4f [dict get $result worst]] [dict get $result worst_what]
} -result {0.3333 {resistance of B}}

test compare-greatest-backward {the same with the netlists swapped} -body {
    set result [karlatch::netcompare::compare [netlist two_changes] [netlist base]]
    list [format %.4f [dict get $result worst]] [dict get $result worst_what]
} -result {0.3333 {resistance of B}}

test compare-devices {a changed device is missing on one side and extra on the other} -body {
    set result [karlatch::netcompare::compare [netlist base] [netlist wide]]
    list [llength [dict get $result missing]] [llength [dict get $result extra]] \
        [lsearch -inline [lindex [dict get $result extra] 0] w=*]
} -result {1 1 w=2}

cleanupTests
