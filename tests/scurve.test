# ------------------------------------------------------------------------------
# scurve.test  S-curve counting and probit fit of the noise bench
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases scurve]
lappend auto_path [file join $root lib]
package require karlatch::scurve

set karlatch [list [info nameofexecutable] [file join $root bin karlatch]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Points of an S-curve with the expected count of wins at every level.
proc exact {sigma mu levels trials} {
    lmap level $levels {
        list $level [expr {$trials * [karlatch::scurve::phi [expr {($level - $mu) / $sigma}]]}] $trials
    }
}

# count levels spaced by step, the middle one at zero
proc spaced {count step} {
    set first [expr {-($count - 1) / 2.0}]
    for {set index 0} {$index < $count} {incr index} {
        lappend levels [expr {($first + $index) * $step}]
    }
    return $levels
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc spread {values} {
    set centre [mean $values]
    expr {sqrt([tcl::mathop::+ {*}[lmap value $values {expr {($value - $centre) ** 2}}]] / ([llength $values] - 1))}
}

# exit status, stdout and stderr of a command
proc run {args} {
    set status 0
    set output [makeFile {} stdout.txt]
    set errors [makeFile {} stderr.txt]
    if {[catch {exec {*}$args > $output 2> $errors} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set result [list $status]
    foreach path [list $output $errors] {
        set channel [open $path r]
        lappend result [string trimright [read $channel] \n]
        close $channel
    }
    return $result
}

# ==============================================================================
# Normal distribution
# ==============================================================================

# reference values from mpmath at 30 digits
test phi-known {Phi at known points within 1e-9 relative} -body {
    set result {}
    foreach {z expected} {0 0.5 1 0.841344746068543 -1 0.158655253931457 -3 0.00134989803163009
            -6 9.86587645037698e-10 -8 6.22096057427178e-16 2.5 0.993790334674224} {
        lappend result [near [karlatch::scurve::phi $z] $expected 1e-9]
    }
    set result
} -result {1 1 1 1 1 1 1}

test phi-symmetry {Phi(z) + Phi(-z) is 1 and the tails agree by the scaled form} -body {
    set worst 0.0
    foreach z {0.1 0.7 1.3 2.0 2.83 2.84 4 6 8} {
        set sum [expr {[karlatch::scurve::phi $z] + [karlatch::scurve::phi [expr {-$z}]]}]
        lassign [karlatch::scurve::tails $z] p q
        set worst [expr {max($worst, abs($sum - 1.0), abs($q / [karlatch::scurve::phi [expr {-$z}]] - 1.0))}]
    }
    expr {$worst < 1e-14}
} -result 1

# either side of the switch from the series to the continued fraction at 2
test erfc-known {erfc within 1e-7 relative, including both sides of the switch} -body {
    set result {}
    foreach {x expected} {0.1 0.887537083981715 0.5 0.479500122186953 1.999 0.00469844334862949
            2.0 0.00467773498104727 2.001 0.00465710928147535 3 2.20904969985854e-5
            5.65685424949238 1.24419211485436e-15 -1 1.84270079294971} {
        lappend result [near [karlatch::scurve::erfc $x] $expected 1e-7]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test tails-far {log Phi far out follows -z^2/2 without underflow} -body {
    lassign [karlatch::scurve::tails -40.0] p q log_p log_q ratio_p
    # log Phi(-40) is -804.608442013754 and the density over Phi 40.0249688472073 (mpmath)
    list [near $log_p -804.608442013754 1e-12] $q [near $ratio_p 40.0249688472073 1e-12]
} -result {1 1.0 1}

# ==============================================================================
# Fit on exact fractions
# ==============================================================================

test fit-exact {sigma 0.3 mV and mu 0.05 mV from exact counts at 11 levels} -body {
    set fit [karlatch::scurve::fit [exact 0.3e-3 0.05e-3 [spaced 11 0.15e-3] 40]]
    list [near [dict get $fit sigma] 0.3e-3 1e-6] \
        [expr {abs([dict get $fit mu] - 0.05e-3) < 1e-6 * 0.3e-3}] [dict get $fit iterations]
} -result {1 1 5}

test fit-exact-unequal {unequal trials and levels off centre give the same curve} -body {
    set points [exact 0.3e-3 0.2e-3 [spaced 7 0.2e-3] 40]
    lset points 1 [lindex [exact 0.3e-3 0.2e-3 [list [lindex $points 1 0]] 7] 0]
    lset points 4 [lindex [exact 0.3e-3 0.2e-3 [list [lindex $points 4 0]] 300] 0]
    set fit [karlatch::scurve::fit $points]
    list [near [dict get $fit sigma] 0.3e-3 1e-6] [expr {abs([dict get $fit mu] - 0.2e-3) < 3e-10}]
} -result {1 1}

test fit-exact-reversed-order {points given from high level to low fit the same} -body {
    set forward [karlatch::scurve::fit [exact 0.3e-3 0.05e-3 [spaced 11 0.15e-3] 40]]
    set backward [karlatch::scurve::fit [lreverse [exact 0.3e-3 0.05e-3 [spaced 11 0.15e-3] 40]]]
    list [near [dict get $backward sigma] [dict get $forward sigma] 1e-9] \
        [near [dict get $backward sigma_se] [dict get $forward sigma_se] 1e-9]
} -result {1 1}

test fit-se-trials {the standard errors halve for four times the trials} -body {
    set fit40 [karlatch::scurve::fit [exact 0.3e-3 0.05e-3 [spaced 11 0.15e-3] 40]]
    set fit160 [karlatch::scurve::fit [exact 0.3e-3 0.05e-3 [spaced 11 0.15e-3] 160]]
    list [near [expr {[dict get $fit40 sigma_se] / [dict get $fit160 sigma_se]}] 2.0 1e-6] \
        [near [expr {[dict get $fit40 mu_se] / [dict get $fit160 mu_se]}] 2.0 1e-6]
} -result {1 1}

test fit-table {the table holds each level's counts and fitted probability} -body {
    set fit [karlatch::scurve::fit [exact 0.3e-3 0.0 {-0.3e-3 0 0.3e-3} 40]]
    lmap row [dict get $fit table] {format "%.4g %.4f %d %.6f" {*}$row}
} -result {{-0.0003 6.3462 40 0.158655} {0 20.0000 40 0.500000} {0.0003 33.6538 40 0.841345}}

# ==============================================================================
# Standard error against the spread of draws
# ==============================================================================

# 400 draws of binomial counts at sigma 0.3 mV and mu 0.05 mV, 11 levels at
# half-sigma steps, 40 trials. With srand(1) the spread of the fitted sigmas
# is 1.012 times the mean reported standard error and that of mu 0.936
# times; the mean sigma is 0.2955 mV, 1.5 % low, the bias of the maximum
# likelihood at 440 comparisons.
test fit-se-draws {spread of 400 fits within 20 % of the mean standard error} -body {
    expr {srand(1)}
    set sigmas {}
    set sigma_errors {}
    set mus {}
    set mu_errors {}
    for {set draw 0} {$draw < 400} {incr draw} {
        set points {}
        foreach level [spaced 11 0.15e-3] {
            set p [karlatch::scurve::phi [expr {($level - 0.05e-3) / 0.3e-3}]]
            set wins 0
            for {set trial 0} {$trial < 40} {incr trial} {
                incr wins [expr {rand() < $p}]
            }
            lappend points [list $level $wins 40]
        }
        set fit [karlatch::scurve::fit $points]
        lappend sigmas [dict get $fit sigma]
        lappend sigma_errors [dict get $fit sigma_se]
        lappend mus [dict get $fit mu]
        lappend mu_errors [dict get $fit mu_se]
    }
    list [format %.3f [expr {[spread $sigmas] / [mean $sigma_errors]}]] \
        [format %.3f [expr {[spread $mus] / [mean $mu_errors]}]] \
        [near [spread $sigmas] [mean $sigma_errors] 0.2] [near [spread $mus] [mean $mu_errors] 0.2] \
        [near [mean $sigmas] 0.3e-3 0.05]
} -result {1.012 0.936 1 1 1}

# ==============================================================================
# Fit failures
# ==============================================================================

test fit-all-zero {every comparison lost at every level fails} -body {
    karlatch::scurve::fit {{-1 0 40} {0 0 40} {1 0 40}}
} -returnCodes error -result {scurve: mixed counts at 0 of 3 levels, so sigma below the level step is undetermined; at least 2 are needed}

test fit-all-won {every comparison won at every level fails} -body {
    karlatch::scurve::fit {{-1 40 40} {0 40 40} {1 40 40}}
} -returnCodes error -match glob -result {scurve: mixed counts at 0 of 3 levels,*}

test fit-step {one mixed level between all lost and all won fails} -body {
    karlatch::scurve::fit {{-2 0 40} {-1 0 40} {0 17 40} {1 40 40} {2 40 40}}
} -returnCodes error -match glob -result {scurve: mixed counts at 1 of 5 levels,*}

test fit-two-mixed {two mixed levels between all lost and all won are enough} -body {
    set fit [karlatch::scurve::fit {{-2 0 40} {-1 5 40} {1 30 40} {2 40 40}}]
    expr {[dict get $fit sigma] > 0 && [dict get $fit slope_z] > 3}
} -result 1

test fit-flat {every level at half fails as flat} -body {
    karlatch::scurve::fit {{-1 20 40} {0 20 40} {1 20 40} {2 20 40}}
} -returnCodes error -result {scurve: the S-curve is flat or reversed, slope 0 at 0 standard errors}

test fit-reversed {wins falling with the level fail as reversed} -body {
    karlatch::scurve::fit [exact -0.3e-3 0 [spaced 11 0.15e-3] 40]
} -returnCodes error -match glob -result {scurve: the S-curve is flat or reversed, slope -*}

test fit-garbled-count {a count that is not a number fails} -body {
    karlatch::scurve::fit {{-1 0 40} {0 x 40} {1 40 40}}
} -returnCodes error -result {scurve: wins at level 0 are not a number from 0 to 40: x}

test fit-negative-count {a count below zero fails} -body {
    karlatch::scurve::fit {{-1 -1 40} {0 20 40} {1 40 40}}
} -returnCodes error -result {scurve: wins at level -1 are not a number from 0 to 40: -1}

test fit-count-above {41 of 40 fails} -body {
    karlatch::scurve::fit {{-1 0 40} {0 20 40} {1 41 40}}
} -returnCodes error -result {scurve: wins at level 1 are not a number from 0 to 40: 41}

test fit-count-limits {counts of exactly 0 and the trials pass, just past them fail} -body {
    set points {{-1 0 40} {-0.5 10 40} {0.5 30 40} {1 40 40}}
    set result [expr {[dict get [karlatch::scurve::fit $points] sigma] > 0}]
    foreach {index count} {0 -0.001 3 40.001} {
        set wrong [lreplace $points $index $index [lreplace [lindex $points $index] 1 1 $count]]
        lappend result [catch {karlatch::scurve::fit $wrong}]
    }
    set result
} -result {1 1 1}

test fit-missing-count {a point without its count fails} -body {
    karlatch::scurve::fit {{-1 0 40} {0 40} {1 40 40}}
} -returnCodes error -result {scurve: a point is not level, wins and trials: 0 40}

test fit-garbled-level {a level that is not a number fails} -body {
    karlatch::scurve::fit {{-1 0 40} {nan 20 40} {1 40 40}}
} -returnCodes error -result {scurve: level is not a number: nan}

test fit-trials {trials that are not a positive whole number fail} -body {
    list [catch {karlatch::scurve::fit {{-1 0 40} {0 20 40.5} {1 40 40}}} message] $message \
        [catch {karlatch::scurve::fit {{-1 0 0} {0 0 40} {1 40 40}}} message] $message
} -result {1 {scurve: trials at level 0 are not a positive whole number: 40.5} 1 {scurve: trials at level -1 are not a positive whole number: 0}}

test fit-duplicate-level {a level given twice fails, also in another spelling} -body {
    karlatch::scurve::fit {{-1e-4 0 40} {0 20 40} {-0.0001 10 40} {1e-4 40 40}}
} -returnCodes error -result {scurve: level -0.0001 given twice}

test fit-leading-zero {whole numbers with a leading zero are read as decimal, not octal} -body {
    set plain [karlatch::scurve::fit {{-1 1 10} {0 5 10} {1 9 10}}]
    set zeros [karlatch::scurve::fit {{-1 01 010} {00 05 010} {01 09 010}}]
    list [expr {[dict get $plain sigma] == [dict get $zeros sigma]}] \
        [lmap row [dict get $zeros table] {lrange $row 0 2}]
} -result {1 {{-1.0 1.0 10} {0.0 5.0 10} {1.0 9.0 10}}}

test fit-two-levels {two levels fail, three pass} -body {
    set three [exact 0.3e-3 0 {-0.3e-3 0 0.3e-3} 40]
    list [catch {karlatch::scurve::fit [lrange $three 0 1]} message] $message \
        [near [dict get [karlatch::scurve::fit $three] sigma] 0.3e-3 1e-6]
} -result {1 {scurve: 2 levels, at least 3 needed} 1}

# Exact fractions at sigma 2.6 mV over 11 levels 0.15 mV apart sit at the
# 3 standard error limit of the slope, which falls as sigma grows.
test fit-slope-limit {a slope just over 3 standard errors passes and just under fails} -body {
    set fit [karlatch::scurve::fit [exact 2.58e-3 0 [spaced 11 0.15e-3] 40]]
    set z [dict get $fit slope_z]
    list [expr {$z > 3.0 && $z < 3.05}] \
        [catch {karlatch::scurve::fit [exact 2.66e-3 0 [spaced 11 0.15e-3] 40]} message] $message
} -result {1 1 {scurve: the S-curve's slope is 2.954 standard errors, less than 3}}

test fit-iterations {the fit fails one iteration short of what it needs} -setup {
    set saved $karlatch::scurve::iterations
} -body {
    set points [exact 0.3e-3 0.05e-3 [spaced 11 0.15e-3] 40]
    set needed [dict get [karlatch::scurve::fit $points] iterations]
    set karlatch::scurve::iterations $needed
    set result [near [dict get [karlatch::scurve::fit $points] sigma] 0.3e-3 1e-6]
    set karlatch::scurve::iterations [expr {$needed - 1}]
    lappend result [catch {karlatch::scurve::fit $points} message] $message
} -cleanup {
    set karlatch::scurve::iterations $saved
} -result {1 1 {scurve: the fit did not converge within 4 iterations}}

test fit-non-finite {levels a few doubles apart leave the doubles and fail} -body {
    karlatch::scurve::fit {{1e-300 1 40} {2e-300 20 40} {3e-300 39 40}}
} -returnCodes error -match glob -result {scurve: the fit gave a non-finite value: *}

# ==============================================================================
# One comparison
# ==============================================================================

test decide-clear {clear wins either way} -body {
    list [karlatch::scurve::decide 0.1 1.1 1.2] [karlatch::scurve::decide 1.1 0.1 1.2]
} -result {{inp clear} {inn clear}}

test decide-late {late comparisons go to the lower output, either way} -body {
    list [karlatch::scurve::decide 0.5 0.7 1.2] [karlatch::scurve::decide 0.7 0.5 1.2] \
        [karlatch::scurve::decide 0.3 1.2 1.2] [karlatch::scurve::decide 1.2 0.3 1.2]
} -result {{inp late} {inn late} {inp late} {inn late}}

test decide-low-limit {an output at exactly 0.2 of the supply is not a clear win} -body {
    set edge [expr {0.2 * 1.2}]
    list [karlatch::scurve::decide $edge 1.2 1.2] [karlatch::scurve::decide [expr {$edge - 1e-9}] 1.2 1.2] \
        [karlatch::scurve::decide 1.2 $edge 1.2] [karlatch::scurve::decide 1.2 [expr {$edge - 1e-9}] 1.2]
} -result {{inp late} {inp clear} {inn late} {inn clear}}

test decide-high-limit {a loser at exactly 0.8 of the supply is not a clear win} -body {
    set edge [expr {0.8 * 1.2}]
    list [karlatch::scurve::decide 0 $edge 1.2] [karlatch::scurve::decide 0 [expr {$edge + 1e-9}] 1.2] \
        [karlatch::scurve::decide $edge 0 1.2] [karlatch::scurve::decide [expr {$edge + 1e-9}] 0 1.2]
} -result {{inp late} {inp clear} {inn late} {inn clear}}

test decide-equal {equal outputs fail as undecided} -body {
    karlatch::scurve::decide 0.6 0.6 1.2
} -returnCodes error -result {scurve: undecided, both outputs at 0.6 V}

# ==============================================================================
# Run folders
# ==============================================================================

test settings-good {settings of the good folder} -body {
    karlatch::scurve::settings [file join $cases good scurve.txt]
} -result {supply 1.2 period 4e-9 cycles 20 trip 0.000123 levels {-7.7e-5 2.3e-5 0.000123 0.000223 0.000323}}

test settings-missing-key {scurve.txt without the trip point fails} -body {
    karlatch::scurve::settings [file join $cases missing_key scurve.txt]
} -returnCodes error -match glob -result {scurve: */missing_key/scurve.txt: no trip}

test settings-index-gap {levels 0, 1 and 3 fail} -body {
    karlatch::scurve::settings [file join $cases index_gap scurve.txt]
} -returnCodes error -match glob -result {scurve: */index_gap/scurve.txt: no level 2 among 3 levels}

test settings-duplicate-key {a period given twice fails} -body {
    karlatch::scurve::settings [file join $cases duplicate_key scurve.txt]
} -returnCodes error -match glob -result {scurve: */duplicate_key/scurve.txt line 3: period given twice}

test settings-stray-line {a line of no known key fails} -body {
    karlatch::scurve::settings [file join $cases stray_line scurve.txt]
} -returnCodes error -match glob -result {scurve: */stray_line/scurve.txt line 5: not a setting: seed 7}

test settings-inline {a garbled value, a repeated level, two levels and fractional cycles fail} -body {
    set base [list {supply 1.2} {period 4E-09} {cycles 4} {trip 0} {level 0 -1e-4} {level 1 0} {level 2 1e-4}]
    set result {}
    foreach {name lines} [list \
            garbled [lreplace $base 0 0 {supply 1.2V}] \
            repeated [linsert $base end {level 1 2e-4}] \
            two [lrange $base 0 end-1] \
            cycles [lreplace $base 2 2 {cycles 4.5}] \
            blank [linsert $base 3 {}]] {
        set path [makeFile [join $lines \n] $name.txt]
        catch {karlatch::scurve::settings $path} message
        lappend result [regsub {^scurve: \S+} $message {}]
    }
    set result
} -result {{ line 1: supply is not a number: 1.2V} { line 8: level 1 given twice} { 2 levels, at least 3 needed} { cycles must be a positive whole number, got 4.5} { line 4: not a setting: }}

test settings-leading-zero {a cycle count and a level with a leading zero are read as decimal} -body {
    set path [makeFile [join {{supply 1.2} {period 4E-09} {cycles 08} {trip 0} {level 0 -1} {level 1 0}
        {level 2 010}} \n] zeros.txt]
    set settings [karlatch::scurve::settings $path]
    list [dict get $settings cycles] [dict get $settings levels]
} -result {8 {-1.0 0.0 10.0}}

test count-good {the middle level of the good folder, with one late comparison each way} -body {
    set outcomes [karlatch::scurve::count [file join $cases good scurve_2.txt] 1.2 4E-09 20]
    list [llength $outcomes] [lsearch -all -exact $outcomes {inp late}] \
        [lsearch -all -exact $outcomes {inn late}] [llength [lsearch -all -exact $outcomes {inp clear}]] \
        [llength [lsearch -all -exact $outcomes {inn clear}]]
} -result {20 9 19 9 9}

test count-tie {a time printed twice, as wrdata does at a breakpoint, is read} -body {
    karlatch::scurve::count [file join $cases good scurve_0.txt] 1.2 4E-09 20
} -result {{inp clear} {inp clear} {inn clear} {inn clear} {inn clear} {inn clear} {inn clear} {inn clear} {inn clear} {inn clear} {inn clear} {inn clear} {inn clear} {inn clear} {inn clear} {inn clear} {inn clear} {inn clear} {inn clear} {inn clear}}

test count-small {every outcome of the small folder, the base of the faults} -body {
    set folder [karlatch::scurve::folder [file join $cases small]]
    list [lmap level {0 1 2} {karlatch::scurve::count [file join $cases small scurve_$level.txt] 1.2 4E-09 4}] \
        [lmap row [dict get $folder counts] {list [dict get $row wins] [dict get $row late]}]
} -result {{{{inn clear} {inn clear} {inp clear} {inn clear}} {{inp clear} {inn late} {inn clear} {inp late}} {{inp clear} {inp clear} {inn clear} {inp clear}}} {{1 0} {2 2} {3 0}}}

test folder-good {wins and late comparisons of every level of the good folder} -body {
    set folder [karlatch::scurve::folder [file join $cases good]]
    list [lmap row [dict get $folder counts] {list [dict get $row index] [dict get $row wins] \
        [dict get $row trials] [dict get $row late]}] [karlatch::scurve::points $folder]
} -result {{{0 2 20 0} {1 6 20 0} {2 10 20 2} {3 15 20 0} {4 19 20 0}} {{-7.7e-5 2 20} {2.3e-5 6 20} {0.000123 10 20} {0.000223 15 20} {0.000323 19 20}}}

foreach {name message} {
    missing_level  {scurve: no level file: */missing_level/scurve_2.txt}
    short          {scurve: */short/scurve_1.txt: ends at 1.44e-08 s, before comparison 3 at 1.6e-08 s}
    garbled_row    {scurve: */garbled_row/scurve_0.txt line 6: not a number: x}
    two_names      {scurve: */two_names/scurve_0.txt line 1: header is not time, v(OUTP_B), v(OUTN_B): time*v(outp_b)}
    equal_outputs  {scurve: */equal_outputs/scurve_1.txt: comparison 2 at 1.2e-08 s: undecided, both outputs at 0.6 V}
    time_back      {scurve: */time_back/scurve_2.txt line 8: time 5.2e-09 before 6.4e-09}
    missing_key    {scurve: */missing_key/scurve.txt: no trip}
    index_gap      {scurve: */index_gap/scurve.txt: no level 2 among 3 levels}
} {
    test folder-$name "the folder $name fails" -body {
        karlatch::scurve::folder [file join $cases $name]
    } -returnCodes error -match glob -result $message
}

test folder-none {a folder that is not there fails} -body {
    karlatch::scurve::folder [file join $cases nothere]
} -returnCodes error -match glob -result {scurve: no run folder */nothere}

test count-short-row {a row of two numbers fails} -body {
    set path [makeFile " time v(outp_b) v(outn_b)\n 0 1.2 1.2\n 4e-9 0.1\n" short_row.txt]
    karlatch::scurve::count $path 1.2 4E-09 1
} -returnCodes error -match glob -result {scurve: */short_row.txt line 3: not three numbers:  4e-9 0.1}

test count-sample-limit {a file ending exactly at the last sample passes, just before it fails} -body {
    set at [makeFile " time v(outp_b) v(outn_b)\n 0 1.2 1.2\n 4e-9 0.1 1.2\n" at.txt]
    set before [makeFile " time v(outp_b) v(outn_b)\n 0 1.2 1.2\n 3.999e-9 0.1 1.2\n" before.txt]
    list [karlatch::scurve::count $at 1.2 4E-09 1] [catch {karlatch::scurve::count $before 1.2 4E-09 1}]
} -result {{{inp clear}} 1}

test count-interpolated {the outputs are interpolated at the end of the cycle} -body {
    set path [makeFile " time v(outp_b) v(outn_b)\n 0 1.2 1.2\n 3e-9 0.1 1.2\n 4.5e-9 0.4 0.7\n" line.txt]
    # at 4 ns OUTP_B is 0.3 V and OUTN_B 0.866 V, late for INP
    karlatch::scurve::count $path 1.2 4E-09 1
} -result {{inp late}}

# ==============================================================================
# Command
# ==============================================================================

test command-good {noise-fit prints the table and then the four figures} -body {
    lassign [run {*}$karlatch noise-fit [file join $cases good]] status output message
    set lines [split $output \n]
    set figures [lmap line $lines {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} continue
        set name
    }]
    set fit [karlatch::scurve::fit [karlatch::scurve::points [karlatch::scurve::folder [file join $cases good]]]]
    regexp -line {^noise_mv = (\S+)$} $output -> noise
    list $status $message $figures [llength [lsearch -all $lines "level *"]] \
        [llength [lsearch -all $lines "* = *"]] [near $noise [expr {[dict get $fit sigma] * 1e3}] 1e-5] \
        [regexp -line {^noise_late = 2$} $output]
} -result {0 {} {noise_mv noise_se_mv noise_mean_mv noise_late} 5 4 1 1}

test command-signoff-dir {without a folder noise-fit reads SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join $cases good]
} -body {
    lassign [run {*}$karlatch noise-fit] status output
    list $status [regexp -line {^noise_mv = 0\.146\d+$} $output]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {0 1}

test command-bad-folder {a missing level file exits non-zero with no figure} -body {
    lassign [run {*}$karlatch noise-fit [file join $cases missing_level]] status output message
    list $status [regexp {noise_mv} $output] [string match "karlatch: scurve: no level file: *" $message]
} -result {1 0 1}

test command-bad-fit {a folder counted but not fitted exits non-zero with no figure} -body {
    lassign [run {*}$karlatch noise-fit [file join $cases step]] status output message
    list $status [regexp {noise_mv} $output] [string match "karlatch: scurve: mixed counts at 1 of 3 levels*" $message]
} -result {1 0 1}

test command-no-folder {no folder and no SIGNOFF_DIR exits non-zero} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    lassign [run {*}$karlatch noise-fit] status output message
    list $status $output $message
} -cleanup {
    array set ::env $saved
} -result {1 {} {karlatch: noise-fit: no folder given and SIGNOFF_DIR is not set}}

cleanupTests
