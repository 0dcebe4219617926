# ------------------------------------------------------------------------------
# agree.tcl  timing bench runs and their agreement with the model
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require karlatch::handcalc
package require karlatch::pool

namespace eval karlatch::agree {
    namespace export run outcomes bench figures judge

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable deck [file join $root benches timing.sp]

    # sense of the latch outputs in evaluation
    variable forms {
        comparator    rising
        modified      rising
        double_tail   rising
        conventional  falling
    }

    variable printed   {discharge_ns latch_ns total_ns delay_ns}
    variable terms     {discharge latch total}
    variable titles    {discharge "discharge time" latch "latch time" total "total delay"}
    variable band      1.5
    variable parallel  2
    variable supply    1.2
}

proc karlatch::agree::fail {message} {
    return -code error -errorcode KARLATCH $message
}

proc karlatch::agree::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# ==============================================================================
# Cases
# ==============================================================================

# Checks the spec of one case and completes it with cell, sense and vdd. The
# cell is named after its netlist file unless the spec names it.
proc karlatch::agree::complete {case spec} {
    variable forms
    variable supply

    if {![regexp {^[\w.-]+$} $case]} {
        fail "case name $case is not a plain word"
    }
    foreach key {netlist dvin vstart process temp} {
        if {![dict exists $spec $key]} {
            fail "$case: no $key"
        }
    }
    if {![dict exists $spec vdd]} {
        dict set spec vdd $supply
    }
    foreach key {dvin vstart temp vdd} {
        if {![number [dict get $spec $key]]} {
            fail "$case: $key is not a number: [dict get $spec $key]"
        }
    }
    foreach key {netlist dvin vstart process vdd} {
        set $key [dict get $spec $key]
    }
    if {$dvin <= 0} {
        fail "$case: dvin must be positive, got $dvin"
    }
    if {$vdd <= 0} {
        fail "$case: vdd must be positive, got $vdd"
    }
    if {$vstart <= 0 || $vstart >= $vdd} {
        fail "$case: vstart $vstart outside 0 to $vdd"
    }
    if {![regexp {^\w+$} $process]} {
        fail "$case: process is not a plain word: $process"
    }

    # netlist and cell
    if {![file readable $netlist]} {
        fail "$case: no netlist $netlist"
    }
    if {[dict exists $spec cell]} {
        set cell [dict get $spec cell]
    } else {
        set cell [file rootname [file tail $netlist]]
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+[regsub -all {\W} $cell {\\&}]\\s" $text]} {
        fail "$case: $netlist holds no subckt $cell"
    }
    dict set spec netlist [file normalize $netlist]
    dict set spec cell $cell

    # sense
    if {![dict exists $spec form]} {
        if {![dict exists $forms $cell]} {
            fail "$case: no form given for cell $cell"
        }
        dict set spec form [dict get $forms $cell]
    }
    switch -- [dict get $spec form] {
        rising  {dict set spec sense 1}
        falling {dict set spec sense -1}
        default {fail "$case: form [dict get $spec form] is neither rising nor falling"}
    }
    return $spec
}

# ==============================================================================
# Run folders
# ==============================================================================

proc karlatch::agree::write {file lines} {
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}

# Writes the run folder of one case and returns it.
proc karlatch::agree::prepare {build case spec pdk} {
    variable deck

    if {![file readable $deck]} {
        fail "no bench deck $deck"
    }
    set folder [file join $build $case]
    file mkdir $folder
    foreach old {run.log wave.txt} {
        file delete [file join $folder $old]
    }
    file copy -force [file join $pdk libs.tech combined spinit] [file join $folder .spiceinit]
    file copy -force $deck [file join $folder run.sp]

    foreach key {netlist cell process temp vdd dvin vstart sense} {
        set $key [dict get $spec $key]
    }
    set banner "* written by karlatch agree for case $case, do not edit"
    write [file join $folder corner.spice] [list $banner \
        ".lib $pdk/libs.tech/combined/sky130.lib.spice $process" \
        ".temp $temp"]
    write [file join $folder params.spice] [list $banner \
        ".param vdd=$vdd  dvin=$dvin  vstart=$vstart  sense=$sense"]
    write [file join $folder dut.spice] [list $banner \
        ".include $netlist" \
        "xdut  CLK INP INN OUTP_B OUTN_B VDD VSS  $cell"]
    return $folder
}

# ==============================================================================
# Output
# ==============================================================================

# The figures of one run as a dict of discharge, latch, total and delay in ns.
proc karlatch::agree::figures {case log} {
    variable printed

    set error ""
    if {[regexp -nocase -line {^.*\m(error|fatal)\M.*$} $log line]} {
        set error " (ngspice: [string trim $line])"
    }
    if {[catch {karlatch::handcalc::figure $log wrong} wrong]} {
        fail "$case: $wrong$error"
    }
    if {$wrong != 0} {
        fail "$case: wrong or late decision, OUTN_B fell or lp had not won by the end of evaluation$error"
    }

    set result [dict create]
    foreach name $printed {
        if {[catch {karlatch::handcalc::figure $log $name} value]} {
            fail "$case: $value$error"
        }
        if {$value < 0 || ($value == 0 && $name ne "latch_ns")} {
            fail "$case: $name is not positive: $value"
        }
        dict set result [string range $name 0 end-3] $value
    }
    return $result
}

# ==============================================================================
# Runs
# ==============================================================================

# Keeps the log of a finished run and returns its figures.
proc karlatch::agree::finish {case folder state log message} {
    write [file join $folder run.log] [list [string trimright $log]]
    switch -- $state {
        unstarted {fail "$case: $message"}
        failed    {fail "$case: ngspice failed, see [file join $folder run.log]: $message"}
    }
    return [figures $case $log]
}

# Runs every case of a dict of case name to spec in its own folder under
# build, two at a time, and returns a dict of case name to its outcome: ok
# and its figures, or failed and the message.
proc karlatch::agree::outcomes {build cases} {
    variable parallel

    set pdk [karlatch::pool::kit]
    set ngspice [karlatch::pool::simulator]
    if {[dict size $cases] == 0} {
        fail "no cases to run"
    }
    set waiting {}
    dict for {case spec} $cases {
        lappend waiting $case [prepare $build $case [complete $case $spec] $pdk]
    }

    set outcomes [dict create]
    dict for {case result} [karlatch::pool::run $waiting $parallel $ngspice] {
        if {[catch {finish $case [dict get $waiting $case] {*}$result} figures]} {
            dict set outcomes $case [list failed $figures]
        } else {
            dict set outcomes $case [list ok $figures]
        }
    }
    return [dict map {case spec} $cases {dict get $outcomes $case}]
}

# The same, returning a dict of case name to figures. Every run is waited
# for before a failure is raised, with one line per failed case.
proc karlatch::agree::run {build cases} {
    set failures {}
    set results [dict create]
    dict for {case outcome} [outcomes $build $cases] {
        lassign $outcome state value
        if {$state eq "ok"} {
            dict set results $case $value
        } else {
            lappend failures $value
        }
    }
    if {[llength $failures] > 0} {
        fail [join $failures \n]
    }
    return $results
}

# One case alone.
proc karlatch::agree::bench {build case spec} {
    return [dict get [run $build [dict create $case $spec]] $case]
}

# ==============================================================================
# Agreement
# ==============================================================================

# Holds simulated against predicted discharge, latch and total times. causes
# holds per term a long and a short text, printed with a term out of band.
# Returns a dict: pass, worst (term of the largest factor either way), and
# per term its ratio, whether it passed and its line.
proc karlatch::agree::judge {predicted simulated causes} {
    variable terms
    variable titles
    variable band

    set result [dict create pass 1 worst {} ratio {} passed {} line {}]
    set largest 0.0
    foreach term $terms {
        foreach {what values} [list predicted $predicted simulated $simulated] {
            if {![dict exists $values $term]} {
                fail "$what $term is missing"
            }
            set value [dict get $values $term]
            if {![number $value]} {
                fail "$what $term is not a number: $value"
            }
            if {$value < 0 || ($value == 0 && $what eq "predicted")} {
                fail "$what $term is not positive: $value"
            }
        }
        foreach side {long short} {
            if {![dict exists $causes $term $side]} {
                fail "no $side cause for the $term term"
            }
        }

        set ratio [expr {double([dict get $simulated $term]) / [dict get $predicted $term]}]
        # a bench term of zero is out of any band
        set factor [expr {$ratio > 0 ? max($ratio, 1.0 / $ratio) : Inf}]
        set passed [expr {$factor <= $band * (1 + 1e-12)}]
        set side [expr {$ratio > 1 ? "long" : $ratio < 1 ? "short" : ""}]
        set line [string trimright [format "%s %.3gx %s" [dict get $titles $term] $ratio $side]]
        if {$passed} {
            append line ", within ${band}x"
        } else {
            append line ": [dict get $causes $term $side]"
            dict set result pass 0
        }
        if {$factor > $largest} {
            set largest $factor
            dict set result worst $term
        }
        dict set result ratio $term $ratio
        dict set result passed $term $passed
        dict set result line $term $line
    }
    return $result
}

package provide karlatch::agree 0.1
