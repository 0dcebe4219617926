# ------------------------------------------------------------------------------
# scurve.tcl  S-curve counting and probit fit of the noise bench
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval karlatch::scurve {
    namespace export phi settings decide count folder points fit report

    # win levels as fractions of the supply, and the fit's limits
    variable low         0.2
    variable high        0.8
    variable iterations  100
    variable halvings    40
    variable errors      3.0
    variable tolerance   1e-10

    # erfc by its series below the switch and its continued fraction above
    variable switch      2.0
    variable terms       200
    variable depth       100

    variable keys {supply period cycles trip}
    variable number_pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

proc karlatch::scurve::fail {message} {
    return -code error -errorcode {KARLATCH SCURVE} "scurve: $message"
}

proc karlatch::scurve::number {value} {
    variable number_pattern
    regexp $number_pattern $value
}

proc karlatch::scurve::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

# ==============================================================================
# Normal distribution
# ==============================================================================

# erfc(x) exp(x^2) sqrt(pi) for x >= 0, which stays near 1/x in the tail
# where erfc itself underflows.
proc karlatch::scurve::scaled {x} {
    variable switch
    variable terms
    variable depth

    if {$x < $switch} {
        # erf(x) = 2/sqrt(pi) exp(-x^2) sum of 2^n x^(2n+1) / (2n+1)!!, all terms positive
        set term $x
        set sum $x
        set square [expr {2.0 * $x * $x}]
        for {set n 1} {$n <= $terms} {incr n} {
            set term [expr {$term * $square / (2 * $n + 1)}]
            set sum [expr {$sum + $term}]
            if {$term < 1e-17 * $sum} {
                break
            }
        }
        return [expr {exp($x * $x) * sqrt(acos(-1)) - 2.0 * $sum}]
    }

    # continued fraction x + (1/2)/(x + (2/2)/(x + (3/2)/(x + ...))), from the bottom
    set value $x
    for {set k $depth} {$k >= 1} {incr k -1} {
        set value [expr {$x + 0.5 * $k / $value}]
    }
    return [expr {1.0 / $value}]
}

proc karlatch::scurve::erfc {x} {
    set magnitude [expr {abs(double($x))}]
    set tail [expr {exp(-$magnitude * $magnitude) * [scaled $magnitude] / sqrt(acos(-1))}]
    return [expr {$x < 0 ? 2.0 - $tail : $tail}]
}

# Standard normal distribution function.
proc karlatch::scurve::phi {z} {
    return [expr {0.5 * [erfc [expr {-$z / sqrt(2.0)}]]}]
}

# Both tails at z: Phi(z), Phi(-z), their logarithms and the density over
# each. The smaller tail is taken in scaled form, so that neither the
# logarithm nor the ratio underflows far out.
proc karlatch::scurve::tails {z} {
    set x [expr {abs($z) / sqrt(2.0)}]
    set scaled [scaled $x]
    set small [expr {0.5 * exp(-$x * $x) * $scaled / sqrt(acos(-1))}]
    set log_small [expr {log(0.5 * $scaled / sqrt(acos(-1))) - $x * $x}]
    set ratio_small [expr {sqrt(2.0) / $scaled}]
    set large [expr {1.0 - $small}]
    set log_large [expr {log($large)}]
    set ratio_large [expr {exp(-$x * $x) / sqrt(2.0 * acos(-1)) / $large}]
    if {$z < 0} {
        return [list $small $large $log_small $log_large $ratio_small $ratio_large]
    }
    return [list $large $small $log_large $log_small $ratio_large $ratio_small]
}

# Inverse of Phi by Newton's method from zero, which approaches the root
# from one side because Phi is convex below zero and concave above.
proc karlatch::scurve::probit {p} {
    set z 0.0
    for {set step 0} {$step < 100} {incr step} {
        set change [expr {([phi $z] - $p) / (exp(-0.5 * $z * $z) / sqrt(2.0 * acos(-1)))}]
        set z [expr {$z - $change}]
        if {abs($change) < 1e-12} {
            return $z
        }
    }
    fail "no probit of $p within 100 steps"
}

# ==============================================================================
# Run folder
# ==============================================================================

proc karlatch::scurve::slurp {path what} {
    if {![file isfile $path]} {
        fail "no $what: $path"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        fail "cannot read $what $path: $message"
    }
    return $text
}

# Supply, period, cycle count, trip point and levels from scurve.txt. Every
# key must be there once, and the levels numbered from 0 without a gap.
proc karlatch::scurve::settings {path} {
    variable keys

    set result [dict create]
    set levels [dict create]
    set number 0
    foreach line [split [string trimright [slurp $path settings] \n] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        set where "$path line $number"
        if {$key eq "level" && [llength $words] == 3} {
            lassign $words - index value
            if {![regexp {^[0-9]+$} $index]} {
                fail "$where: level index is not a whole number: $index"
            }
            set index [scan $index %d]
            if {[dict exists $levels $index]} {
                fail "$where: level $index given twice"
            }
            if {![number $value]} {
                fail "$where: level $index is not a number: $value"
            }
            dict set levels $index [scan $value %g]
        } elseif {$key in $keys && [llength $words] == 2} {
            set value [lindex $words 1]
            if {[dict exists $result $key]} {
                fail "$where: $key given twice"
            }
            if {![number $value]} {
                fail "$where: $key is not a number: $value"
            }
            dict set result $key $value
        } else {
            fail "$where: not a setting: $line"
        }
    }

    foreach key $keys {
        if {![dict exists $result $key]} {
            fail "$path: no $key"
        }
    }

    # Tcl reads a whole number with a leading zero as octal, so every value
    # is scanned as decimal
    foreach key {supply period trip} {
        dict set result $key [scan [dict get $result $key] %g]
    }
    dict with result {}
    if {$supply <= 0 || $period <= 0} {
        fail "$path: supply and period must be positive, got $supply and $period"
    }
    if {![regexp {^[0-9]+$} $cycles] || [scan $cycles %d] < 1} {
        fail "$path: cycles must be a positive whole number, got $cycles"
    }
    set count [dict size $levels]
    if {$count < 3} {
        fail "$path: [expr {$count == 1 ? "1 level" : "$count levels"}], at least 3 needed"
    }
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $levels $index]} {
            fail "$path: no level $index among $count levels"
        }
    }
    dict set result cycles [scan $cycles %d]
    dict set result levels [lmap index [lsort -integer [dict keys $levels]] {dict get $levels $index}]
    return $result
}

# One comparison from the two active-low outputs: inp or inn, and whether
# it came late, when neither output was past its level.
proc karlatch::scurve::decide {outp outn supply} {
    variable low
    variable high

    set bottom [expr {$low * $supply}]
    set top [expr {$high * $supply}]
    if {$outp < $bottom && $outn > $top} {
        return {inp clear}
    }
    if {$outn < $bottom && $outp > $top} {
        return {inn clear}
    }
    if {$outp < $outn} {
        return {inp late}
    }
    if {$outn < $outp} {
        return {inn late}
    }
    fail "undecided, both outputs at $outp V"
}

# Outcome of every comparison in one wrdata file of a level: the outputs
# interpolated at the end of each cycle.
proc karlatch::scurve::count {path supply period cycles} {
    set lines [split [string trimright [slurp $path "level file"] \n] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != 3 || [string tolower $header] ne {time v(outp_b) v(outn_b)}} {
        fail "$path line 1: header is not time, v(OUTP_B), v(OUTN_B): [string trim [lindex $lines 0]]"
    }

    # wrdata prints 9 digits of time, so neighbouring steps of a breakpoint
    # can print the same time. Equal times are kept and only a step back fails.
    set rows {}
    set previous -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 3} {
            fail "$path line $number: not three numbers: $line"
        }
        foreach value $values {
            if {![number $value]} {
                fail "$path line $number: not a number: $value"
            }
        }
        set values [lmap value $values {scan $value %g}]
        set time [lindex $values 0]
        if {$time < $previous} {
            fail [format "%s line %d: time %.6g before %.6g" $path $number $time $previous]
        }
        set previous $time
        lappend rows $values
    }
    if {[llength $rows] == 0} {
        fail "$path: no rows"
    }

    set outcomes {}
    set row 0
    set last [expr {[llength $rows] - 1}]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set instant [expr {($cycle + 1) * double($period)}]
        while {$row <= $last && [lindex $rows $row 0] < $instant} {
            incr row
        }
        if {$row > $last} {
            fail [format "%s: ends at %.6g s, before comparison %d at %.6g s" \
                $path [lindex $rows end 0] $cycle $instant]
        }
        lassign [lindex $rows $row] time outp outn
        if {$time > $instant} {
            if {$row == 0} {
                fail [format "%s: starts at %.6g s, after comparison %d at %.6g s" \
                    $path $time $cycle $instant]
            }
            lassign [lindex $rows [expr {$row - 1}]] before outp_before outn_before
            set fraction [expr {($instant - $before) / ($time - $before)}]
            set outp [expr {$outp_before + $fraction * ($outp - $outp_before)}]
            set outn [expr {$outn_before + $fraction * ($outn - $outn_before)}]
        }
        if {[catch {decide $outp $outn $supply} outcome]} {
            fail [format "%s: comparison %d at %.6g s: %s" $path $cycle $instant \
                [regsub {^scurve: } $outcome {}]]
        }
        lappend outcomes $outcome
    }
    return $outcomes
}

# Settings of a run folder and the counts of every level: wins of INP,
# comparisons and late comparisons.
proc karlatch::scurve::folder {path} {
    if {![file isdirectory $path]} {
        fail "no run folder $path"
    }
    set result [settings [file join $path scurve.txt]]
    set rows {}
    set index 0
    foreach level [dict get $result levels] {
        set outcomes [count [file join $path scurve_$index.txt] [dict get $result supply] \
            [dict get $result period] [dict get $result cycles]]
        set wins 0
        set late 0
        foreach outcome $outcomes {
            lassign $outcome side timing
            incr wins [expr {$side eq "inp"}]
            incr late [expr {$timing eq "late"}]
        }
        lappend rows [dict create index $index level $level wins $wins \
            trials [dict get $result cycles] late $late]
        incr index
    }
    dict set result counts $rows
    return $result
}

# The counts of a folder as the fit's points.
proc karlatch::scurve::points {counted} {
    lmap row [dict get $counted counts] {
        list [dict get $row level] [dict get $row wins] [dict get $row trials]
    }
}

# ==============================================================================
# Probit fit
# ==============================================================================

# The points with every value scanned as decimal, or the reason they
# cannot be fitted.
proc karlatch::scurve::check_points {points} {
    set count [llength $points]
    if {$count < 3} {
        fail "[expr {$count == 1 ? "1 level" : "$count levels"}], at least 3 needed"
    }
    set checked {}
    set mixed 0
    foreach point $points {
        if {[llength $point] != 3} {
            fail "a point is not level, wins and trials: $point"
        }
        lassign $point level wins trials
        if {![number $level]} {
            fail "level is not a number: $level"
        }
        if {![regexp {^[0-9]+$} $trials] || [scan $trials %d] < 1} {
            fail "trials at level $level are not a positive whole number: $trials"
        }
        set trials [scan $trials %d]
        if {![number $wins] || [scan $wins %g] < 0 || [scan $wins %g] > $trials} {
            fail "wins at level $level are not a number from 0 to $trials: $wins"
        }
        set wins [scan $wins %g]
        foreach other $checked {
            if {[lindex $other 0] == [scan $level %g]} {
                fail "level $level given twice"
            }
        }
        lappend checked [list [scan $level %g] $wins $trials]
        incr mixed [expr {$wins > 0 && $wins < $trials}]
    }
    if {$mixed < 2} {
        fail "mixed counts at $mixed of $count levels, so sigma below the level step is\
            undetermined; at least 2 are needed"
    }
    return $checked
}

# Log-likelihood, score and Fisher information at a and b on the
# normalized levels.
proc karlatch::scurve::state {a b units wins trials} {
    set likelihood 0.0
    set score_a 0.0
    set score_b 0.0
    set info_aa 0.0
    set info_ab 0.0
    set info_bb 0.0
    foreach u $units k $wins n $trials {
        lassign [tails [expr {$a + $b * $u}]] - - log_p log_q ratio_p ratio_q
        set likelihood [expr {$likelihood + $k * $log_p + ($n - $k) * $log_q}]
        set slope [expr {$k * $ratio_p - ($n - $k) * $ratio_q}]
        set weight [expr {$n * $ratio_p * $ratio_q}]
        set score_a [expr {$score_a + $slope}]
        set score_b [expr {$score_b + $slope * $u}]
        set info_aa [expr {$info_aa + $weight}]
        set info_ab [expr {$info_ab + $weight * $u}]
        set info_bb [expr {$info_bb + $weight * $u * $u}]
    }
    foreach value [list $likelihood $score_a $score_b $info_aa $info_ab $info_bb] {
        if {![finite $value]} {
            fail "the fit gave a non-finite value at a $a, b $b"
        }
    }
    return [list $likelihood $score_a $score_b $info_aa $info_ab $info_bb]
}

# Maximum likelihood of P(INP wins) = Phi((x - mu)/sigma) over points of
# {level wins trials}. Wins may be fractional. Tcl raises an arithmetic
# error where a value leaves the doubles, and that fails the fit too.
proc karlatch::scurve::fit {points} {
    set checked [check_points $points]
    try {
        return [solve $checked]
    } trap {ARITH} {message} {
        fail "the fit gave a non-finite value: $message"
    }
}

# Fisher scoring on P = Phi(a + b u), with u the levels centred and scaled
# by their spread, and the standard errors by the delta method.
proc karlatch::scurve::solve {points} {
    variable iterations
    variable halvings
    variable errors
    variable tolerance

    set levels [lmap point $points {lindex $point 0}]
    set wins [lmap point $points {lindex $point 1}]
    set trials [lmap point $points {lindex $point 2}]

    # normalized levels
    set count [llength $levels]
    set centre [expr {[tcl::mathop::+ {*}$levels] / double($count)}]
    set spread [expr {sqrt([tcl::mathop::+ {*}[lmap x $levels {expr {($x - $centre) ** 2}}]] / $count)}]
    set units [lmap x $levels {expr {($x - $centre) / $spread}}]

    # start from least squares on the probits of the clipped fractions
    set probits [lmap k $wins n $trials {
        set clip [expr {0.5 / $n}]
        probit [expr {min(max(double($k) / $n, $clip), 1.0 - $clip)}]
    }]
    set a [expr {[tcl::mathop::+ {*}$probits] / double($count)}]
    set b [expr {[tcl::mathop::+ {*}[lmap u $units z $probits {expr {$u * $z}}]] / double($count)}]

    # Fisher scoring with the step halved until the likelihood does not fall
    set done 0
    set state [state $a $b $units $wins $trials]
    for {set iteration 1} {$iteration <= $iterations} {incr iteration} {
        lassign $state likelihood score_a score_b info_aa info_ab info_bb
        set determinant [expr {$info_aa * $info_bb - $info_ab * $info_ab}]
        if {$determinant <= 0} {
            fail "the Fisher information is singular at a $a, b $b"
        }
        set step_a [expr {($info_bb * $score_a - $info_ab * $score_b) / $determinant}]
        set step_b [expr {($info_aa * $score_b - $info_ab * $score_a) / $determinant}]

        set scale 1.0
        for {set halving 0} {$halving <= $halvings} {incr halving} {
            set next_a [expr {$a + $scale * $step_a}]
            set next_b [expr {$b + $scale * $step_b}]
            set next [state $next_a $next_b $units $wins $trials]
            if {[lindex $next 0] >= $likelihood - 1e-12 * (1.0 + abs($likelihood))} {
                break
            }
            set scale [expr {$scale / 2.0}]
        }
        if {$halving > $halvings} {
            fail "the likelihood falls along every step from a $a, b $b"
        }
        set moved [expr {max(abs($next_a - $a), abs($next_b - $b))}]
        set a $next_a
        set b $next_b
        set state $next
        if {$moved < $tolerance * (1.0 + abs($a) + abs($b))} {
            set done 1
            break
        }
    }
    if {!$done} {
        fail "the fit did not converge within $iterations iterations"
    }

    # covariance from the inverse information at the optimum
    lassign $state likelihood - - info_aa info_ab info_bb
    set determinant [expr {$info_aa * $info_bb - $info_ab * $info_ab}]
    if {$determinant <= 0} {
        fail "the Fisher information is singular at the optimum"
    }
    set var_a [expr {$info_bb / $determinant}]
    set var_b [expr {$info_aa / $determinant}]
    set cov_ab [expr {-$info_ab / $determinant}]
    set se_b [expr {sqrt($var_b)}]
    if {$b <= 0} {
        fail [format "the S-curve is flat or reversed, slope %.4g at %.4g standard errors" \
            $b [expr {$b / $se_b}]]
    }
    if {$b < $errors * $se_b} {
        fail [format "the S-curve's slope is %.3f standard errors, less than %g" \
            [expr {$b / $se_b}] $errors]
    }

    # delta method for sigma = 1/b and mu = -a/b, back in volts
    set sigma [expr {$spread / $b}]
    set mu [expr {$centre - $spread * $a / $b}]
    set sigma_se [expr {$spread * $se_b / ($b * $b)}]
    set mu_var [expr {$var_a / $b ** 2 - 2.0 * $a * $cov_ab / $b ** 3 + $a ** 2 * $var_b / $b ** 4}]
    set mu_se [expr {$spread * sqrt(max($mu_var, 0.0))}]

    set table [lmap point $points {
        lassign $point level k n
        list $level $k $n [phi [expr {($level - $mu) / $sigma}]]
    }]
    return [dict create sigma $sigma sigma_se $sigma_se mu $mu mu_se $mu_se \
        iterations $iteration slope_z [expr {$b / $se_b}] likelihood $likelihood table $table]
}

# ==============================================================================
# Report
# ==============================================================================

# Lines of the per-level table, which hold no " = ", then the figures as
# "name = number" in mV.
proc karlatch::scurve::report {counted fitted} {
    set trip [dict get $counted trip]
    set lines {}
    set total_late 0
    lappend lines [format "trip point %.4f mV, %d comparisons a level, supply %g V" \
        [expr {$trip * 1e3}] [dict get $counted cycles] [dict get $counted supply]]
    foreach row [dict get $counted counts] entry [dict get $fitted table] {
        dict with row {}
        lappend lines [format "level %2d %+10.4f mV %4d of %d, %d late, fit %.4f" \
            $index [expr {$level * 1e3}] $wins $trials $late [lindex $entry 3]]
        incr total_late $late
    }
    lappend lines [format "probit fit in %d iterations, mu %.5f mV +/- %.5f mV, slope %.1f standard errors" \
        [dict get $fitted iterations] [expr {[dict get $fitted mu] * 1e3}] \
        [expr {[dict get $fitted mu_se] * 1e3}] [dict get $fitted slope_z]]
    lappend lines [format "noise_mv = %#.6g" [expr {[dict get $fitted sigma] * 1e3}]]
    lappend lines [format "noise_se_mv = %#.6g" [expr {[dict get $fitted sigma_se] * 1e3}]]
    lappend lines [format "noise_mean_mv = %#.6g" [expr {([dict get $fitted mu] - $trip) * 1e3}]]
    lappend lines "noise_late = $total_late"
    return $lines
}

package provide karlatch::scurve 0.1
