# ------------------------------------------------------------------------------
# mismatch.tcl  threshold and current-factor mismatch from Monte Carlo pairs
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require karlatch::tables

namespace eval karlatch::mismatch {
    namespace export run fit write

    # gate areas as {w l} in um, and the kit's coefficient per device in mV um
    variable devices {
        nfet_01v8_lvt  {polarity n  sizes {{1 0.15} {1 0.5} {2 1} {4 2}}  kit 5.46}
        pfet_01v8_lvt  {polarity p  sizes {{1 0.35} {1 1} {2 1} {4 2}}    kit 10.9}
    }
    variable pairs 150
    variable seed  7
}

proc karlatch::mismatch::fail {message} {
    return -code error -errorcode KARLATCH $message
}

# ==============================================================================
# Deck
# ==============================================================================

# Every pair of every size sits in one netlist, so one op draws all samples.
proc karlatch::mismatch::deck {pdk} {
    variable devices
    variable pairs
    variable seed

    set kit $pdk/libs.tech/combined
    set lines [list "* mismatch pairs, tt 27 C" \
        ".param MC_MM_SWITCH=1" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file {continuous/parameters_fet_tt continuous/parameters_res_nom
            continuous/parameters_cap_nom continuous/models_global continuous/models_fet
            corners/tt corners/tt/specialized_cells rescap/res_typical__cap_typical} {
        lappend lines ".include $kit/$file.spice"
    }
    lappend lines ".option seed=$seed" ".temp 27" \
        {*}[karlatch::tables::mirrored_sources 0.6 0.05]
    set vectors {}
    dict for {device spec} $devices {
        set polarity [dict get $spec polarity]
        lassign [karlatch::tables::terminals $polarity] gate drain
        set index 0
        foreach size [dict get $spec sizes] {
            lassign $size width length
            for {set pair 0} {$pair < $pairs} {incr pair} {
                foreach side {a b} {
                    set name x${polarity}${index}_${pair}$side
                    lappend lines "$name $drain $gate 0 0 sky130_fd_pr__$device w=$width l=$length"
                    foreach quantity {vth id gm} {
                        lappend vectors "@m.$name.msky130_fd_pr__$device\[$quantity\]"
                    }
                }
            }
            incr index
        }
    }
    lappend lines ".control" "set num_threads=1" "op"
    foreach vector $vectors {
        lappend lines "print $vector"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Runs the deck in folder and returns ngspice's output.
proc karlatch::mismatch::run {pdk folder} {
    if {![file isdirectory [file join $pdk libs.tech combined]]} {
        fail "no kit at $pdk"
    }
    file mkdir $folder
    file copy -force [file join $pdk libs.tech combined spinit] [file join $folder .spiceinit]
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel [deck $pdk]
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    if {$failed} {
        fail "ngspice failed on $folder/run.sp: [string range $output end-400 end]"
    }
    return $output
}

# ==============================================================================
# Fit
# ==============================================================================

# One printed quantity of one device of a pair.
proc karlatch::mismatch::quantity {output device polarity index pair side name} {
    set names {vth threshold id "drain current" gm gm}
    set vector "@m.x${polarity}${index}_${pair}$side.msky130_fd_pr__$device\[$name\]"
    set pattern "(?n)^[string map {. \\. \[ \\\[ \] \\\]} $vector] = (\\S+)$"
    if {![regexp $pattern $output -> value] || ![string is double -strict $value]} {
        fail "no [dict get $names $name] of x${polarity}${index}_${pair}$side in the output"
    }
    return $value
}

# Sample standard deviation of a list.
proc karlatch::mismatch::deviation {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# Slope of the least squares line through the origin of sigma against
# 1/sqrt(WL), from points {w l x sigma}.
proc karlatch::mismatch::slope {points} {
    set numerator 0.0
    set denominator 0.0
    foreach point $points {
        lassign $point width length x sigma
        set numerator [expr {$numerator + $x * $sigma}]
        set denominator [expr {$denominator + $x * $x}]
    }
    return [expr {$numerator / $denominator}]
}

# Sample standard deviation of what is left of ys once their straight-line
# dependence on xs is taken out.
proc karlatch::mismatch::residual {xs ys} {
    set count [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set covariance 0.0
    set variance 0.0
    foreach x $xs y $ys {
        set covariance [expr {$covariance + ($x - $mx) * ($y - $my)}]
        set variance [expr {$variance + ($x - $mx) ** 2}]
    }
    set slope [expr {$variance > 0 ? $covariance / $variance : 0.0}]
    set rest [lmap x $xs y $ys {expr {$y - $my - $slope * ($x - $mx)}}]
    return [list [deviation $rest] $slope]
}

# Sigma of the pair differences per size and the coefficients of the lines
# through the origin of sigma against 1/sqrt(WL): the threshold in mV and
# the current factor in %, dbeta/beta = did/id + (gm/id) dvth with
# magnitudes so that both polarities read alike.
#
# The kit's cards vary only delvto, and delvto moves the current through the
# mobility terms as well as through the threshold, so dbeta/beta follows
# dvth pair by pair. That part is a threshold effect. The independent
# current factor is what is left once the straight-line dependence on dvth
# is taken out, and that is the coefficient the offset model takes. Returns
# a dict per device.
proc karlatch::mismatch::fit {output} {
    variable devices
    variable pairs

    set result [dict create]
    dict for {device spec} $devices {
        set polarity [dict get $spec polarity]
        set points {}
        set beta_points {}
        set rest_points {}
        set slopes {}
        set index 0
        foreach size [dict get $spec sizes] {
            lassign $size width length
            set thresholds {}
            set steps {}
            set factors {}
            set equal 0
            for {set pair 0} {$pair < $pairs} {incr pair} {
                foreach side {a b} {
                    foreach name {vth id gm} {
                        set $name$side [quantity $output $device $polarity $index $pair $side $name]
                    }
                }
                if {$vtha == $vthb} {
                    incr equal
                }
                set current [expr {(abs($ida) + abs($idb)) / 2}]
                set slope [expr {(abs($gma) + abs($gmb)) / 2}]
                if {$current <= 0 || $slope <= 0} {
                    fail "$device $width/$length: pair $pair carries no current"
                }
                set step [expr {abs($vtha) - abs($vthb)}]
                lappend thresholds [expr {1000.0 * ($vtha - $vthb)}]
                lappend steps [expr {1000.0 * $step}]
                lappend factors [expr {100.0 * ((abs($ida) - abs($idb)) / $current + $slope / $current * $step)}]
            }
            if {$equal > 0} {
                fail "$device $width/$length: $equal of $pairs pairs have equal thresholds"
            }
            set x [expr {1.0 / sqrt($width * $length)}]
            lassign [residual $steps $factors] rest follow
            lappend points [list $width $length $x [deviation $thresholds]]
            lappend beta_points [list $width $length $x [deviation $factors]]
            lappend rest_points [list $width $length $x $rest]
            lappend slopes $follow
            incr index
        }
        set pair_coefficient [slope $points]
        dict set result $device [dict create points $points pair $pair_coefficient \
            device [expr {$pair_coefficient / sqrt(2.0)}] kit [dict get $spec kit] \
            beta_points $beta_points beta_device [expr {[slope $beta_points] / sqrt(2.0)}] \
            rest_points $rest_points rest_device [expr {[slope $rest_points] / sqrt(2.0)}] \
            follow $slopes]
    }
    return $result
}

# ==============================================================================
# Coefficient file
# ==============================================================================

# Writes the coefficients per device, A_VT in mV um and the independent
# A_beta in % um, with the run folder and seed that produced them and the
# current factor before the part that follows the threshold is taken out.
proc karlatch::mismatch::write {fit file folder} {
    variable seed
    variable pairs
    set lines [list "# generated by karlatch mismatch-fit, do not edit" \
        "# run folder $folder, seed $seed, $pairs pairs per size, tt 27 C" \
        "# coefficients per device, so a pair has sigma of A times sqrt(2/WL)"]
    dict for {device result} $fit {
        lappend lines [format "# %s: did/id + (gm/id) dvth gives %.4f %% um, of which all but %.4f %% um follows dvth" \
            $device [dict get $result beta_device] [dict get $result rest_device]]
    }
    lappend lines [format "%-15s %12s %14s" device a_vt_mv_um a_beta_pct_um]
    dict for {device result} $fit {
        lappend lines [format "%-15s %12.4f %14.4f" $device [dict get $result device] \
            [dict get $result rest_device]]
    }
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}

package provide karlatch::mismatch 0.1
