# ------------------------------------------------------------------------------
# mismatch.tcl  threshold mismatch fit from Monte Carlo pairs
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require karlatch::tables

namespace eval karlatch::mismatch {
    namespace export run fit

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
    set lines [list "* threshold mismatch pairs, tt 27 C" \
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
                    lappend vectors "@m.$name.msky130_fd_pr__$device\[vth\]"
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

proc karlatch::mismatch::threshold {output device polarity index pair side} {
    set name "@m.x${polarity}${index}_${pair}$side.msky130_fd_pr__$device\[vth\]"
    set pattern "(?n)^[string map {. \\. \[ \\\[ \] \\\]} $name] = (\\S+)$"
    if {![regexp $pattern $output -> value] || ![string is double -strict $value]} {
        fail "no threshold of x${polarity}${index}_${pair}$side in the output"
    }
    return $value
}

# Sigma of the pair difference per size and the coefficient of the least
# squares line through the origin of sigma against 1/sqrt(WL). Returns a
# dict per device.
proc karlatch::mismatch::fit {output} {
    variable devices
    variable pairs

    set result [dict create]
    dict for {device spec} $devices {
        set polarity [dict get $spec polarity]
        set points {}
        set index 0
        foreach size [dict get $spec sizes] {
            lassign $size width length
            set sum 0.0
            set squares 0.0
            set equal 0
            for {set pair 0} {$pair < $pairs} {incr pair} {
                set a [threshold $output $device $polarity $index $pair a]
                set b [threshold $output $device $polarity $index $pair b]
                if {$a == $b} {
                    incr equal
                }
                set difference [expr {1000.0 * ($a - $b)}]
                set sum [expr {$sum + $difference}]
                set squares [expr {$squares + $difference * $difference}]
            }
            if {$equal > 0} {
                fail "$device $width/$length: $equal of $pairs pairs have equal thresholds"
            }
            set mean [expr {$sum / $pairs}]
            set sigma [expr {sqrt(($squares - $pairs * $mean * $mean) / ($pairs - 1))}]
            lappend points [list $width $length [expr {1.0 / sqrt($width * $length)}] $sigma]
            incr index
        }
        set numerator 0.0
        set denominator 0.0
        foreach point $points {
            lassign $point width length x sigma
            set numerator [expr {$numerator + $x * $sigma}]
            set denominator [expr {$denominator + $x * $x}]
        }
        set pair_coefficient [expr {$numerator / $denominator}]
        dict set result $device [dict create points $points pair $pair_coefficient \
            device [expr {$pair_coefficient / sqrt(2.0)}] kit [dict get $spec kit]]
    }
    return $result
}

package provide karlatch::mismatch 0.1
