# ------------------------------------------------------------------------------
# proof.tcl  delay model held to the timing benches
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require karlatch::tables
package require karlatch::schematic
package require karlatch::model
package require karlatch::agree

namespace eval karlatch::proof {
    variable cells  {conventional double_tail modified comparator}
    variable inputs {0.01 0.05}
    variable terms  {discharge latch total}

    # nets whose wiring capacitance the extracted prediction adds, and the
    # pairs whose coupling counts twice in their difference mode
    variable nets  {lp fn top sn tail}
    variable pairs {{lp ln} {fn fp}}

    variable causes {
        discharge {
            long  "the first stage or the latch supply carries less current than the tables give, or the nodes hold more charge"
            short "the first stage or the latch supply carries more current than the tables give, or the nodes hold less charge"
        }
        latch {
            long  "the latch regenerates more slowly than the tables give, or starts from a smaller output difference"
            short "the latch regenerates faster than the tables give, or starts from a larger output difference"
        }
        total {
            long  "the bench is slower than the model, see the terms"
            short "the bench is faster than the model, see the terms"
        }
    }
}

proc karlatch::proof::fail {message} {
    return -code error -errorcode KARLATCH $message
}

# ==============================================================================
# Inputs
# ==============================================================================

# Misses listed in tests/misses under one file column ("agree" for the
# agreement), as a dict of case and term to reason.
proc karlatch::proof::misses {file {where agree}} {
    set misses [dict create]
    foreach line [split [karlatch::tables::slurp $file "list of misses"] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(.+)$} $line -> column what reason]} {
            fail "$file: unreadable line: $line"
        }
        if {$column eq $where} {
            dict set misses $what $reason
        }
    }
    return $misses
}

# Capacitors of an extracted netlist as a list of net, net and value, with
# the net of a node taken as its name before a double underscore.
# Capacitors within one net are left out.
proc karlatch::proof::capacitors {netlist} {
    set found {}
    set count 0
    set previous ""
    foreach line [split [karlatch::tables::slurp $netlist "extracted netlist"] \n] {
        if {[string index $line 0] eq "+" && [regexp -nocase {^c\S*\s} $previous]} {
            fail "$netlist: continued capacitor line: $previous"
        }
        set previous $line
        if {![regexp -nocase {^c\S*\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            fail "$netlist: unreadable capacitor: $line"
        }
        lassign $fields name first second value
        set value [spice_number $value]
        if {$value eq {}} {
            fail "$netlist: unreadable capacitor value: $line"
        }
        incr count
        set first  [lindex [split [string map {__ \x01} $first] \x01] 0]
        set second [lindex [split [string map {__ \x01} $second] \x01] 0]
        if {$first ne $second} {
            lappend found [list $first $second $value]
        }
    }
    if {$count == 0} {
        fail "$netlist: no capacitors"
    }
    return $found
}

# Wiring capacitance on each net, summed over every capacitor with one end
# on the net.
proc karlatch::proof::wiring {netlist nets} {
    set totals [dict create]
    foreach net $nets {
        dict set totals $net 0.0
    }
    foreach capacitor [capacitors $netlist] {
        lassign $capacitor first second value
        foreach net $nets {
            if {$first eq $net || $second eq $net} {
                dict set totals $net [expr {[dict get $totals $net] + $value}]
            }
        }
    }
    return $totals
}

# Wiring capacitance between the two nets of each pair, keyed a-b.
proc karlatch::proof::coupling {netlist pairs} {
    set totals [dict create]
    foreach pair $pairs {
        dict set totals [join $pair -] 0.0
    }
    foreach capacitor [capacitors $netlist] {
        lassign $capacitor first second value
        foreach pair $pairs {
            lassign $pair a b
            if {($first eq $a && $second eq $b) || ($first eq $b && $second eq $a)} {
                set key [join $pair -]
                dict set totals $key [expr {[dict get $totals $key] + $value}]
            }
        }
    }
    return $totals
}

# A SPICE number with an optional scale letter, or empty.
proc karlatch::proof::spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> number scale]} {
        return {}
    }
    if {$scale eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $scale]]}]
}

# ==============================================================================
# Cases
# ==============================================================================

proc karlatch::proof::case_name {prefix dvin} {
    return [format "%s-%dmV" $prefix [expr {int(round($dvin * 1000))}]]
}

# Prediction and bench spec of each case, as a dict of case name to a dict
# with cell, dvin, corner, prediction and spec.
proc karlatch::proof::prepare {cases} {
    set prepared [dict create]
    foreach {name case} $cases {
        dict with case {}
        set context [dict create sizes $sizes tables $tables vdd 1.2 vcm 0.6 dvin $dvin extra $extra]
        set prediction [karlatch::model::predict $cell $context]
        dict set case prediction $prediction
        dict set case spec [dict create netlist $netlist cell $cell dvin $dvin \
            vstart [format %.4f [dict get $prediction vstart]] process $process temp $temp]
        dict set prepared $name $case
    }
    return $prepared
}

# Schematic cases: every cell at tt and both inputs.
proc karlatch::proof::schematic_cases {root corner} {
    variable cells
    variable inputs
    set tables [tables $root $corner]
    lassign [dict get [karlatch::tables::corners [file join $root signoff comparator.limits.toml]] $corner] process temp
    set cases [dict create]
    foreach cell $cells {
        set sizes [karlatch::schematic::read_sizes [file join $root design $cell sizes.tcl]]
        set netlist [file join $root build netlist $cell.spice]
        foreach dvin $inputs {
            dict set cases [case_name $cell $dvin] [dict create cell $cell dvin $dvin corner $corner \
                sizes $sizes tables $tables extra {} netlist $netlist process $process temp $temp]
        }
    }
    return $cases
}

# Extracted cases: the shipped cell at every corner of the limits and both
# inputs, with the wiring capacitance of its netlist.
proc karlatch::proof::extracted_cases {root netlist} {
    variable inputs
    variable nets
    variable pairs
    set sizes [karlatch::schematic::read_sizes [file join $root design comparator sizes.tcl]]
    set extra [dict merge [wiring $netlist $nets] [coupling $netlist $pairs]]
    set cases [dict create]
    dict for {corner setting} [karlatch::tables::corners [file join $root signoff comparator.limits.toml]] {
        lassign $setting process temp
        set tables [tables $root $corner]
        foreach dvin $inputs {
            dict set cases [case_name "extracted-$corner" $dvin] [dict create cell comparator \
                dvin $dvin corner $corner sizes $sizes tables $tables extra $extra \
                netlist $netlist process $process temp $temp]
        }
    }
    return $cases
}

proc karlatch::proof::tables {root corner} {
    set tables [dict create]
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        dict set tables $device [karlatch::tables::load [file join $root build tables] $device $corner]
    }
    return $tables
}

# ==============================================================================
# Agreement
# ==============================================================================

# Runs the benches of prepared cases and judges each term. Returns a dict of
# case name to the case with its bench figures and judgement.
proc karlatch::proof::judge {build prepared} {
    variable causes
    variable terms
    set specs [dict create]
    dict for {name case} $prepared {
        dict set specs $name [dict get $case spec]
    }

    # A bench without a figure fails its own terms only.
    set failed [dict create]
    set figures [dict create]
    dict for {name outcome} [karlatch::agree::outcomes $build $specs] {
        lassign $outcome state value
        if {$state eq "ok"} {
            dict set figures $name $value
        } else {
            dict set failed $name $value
        }
    }

    set judged [dict create]
    dict for {name case} $prepared {
        if {[dict exists $failed $name]} {
            set message [dict get $failed $name]
            set judgement [dict create pass 0 worst {}]
            foreach term $terms {
                dict set case bench $term 0.0
                dict set judgement ratio $term 0.0
                dict set judgement passed $term 0
                dict set judgement line $term "no bench figure: $message"
            }
        } else {
            dict set case bench [dict get $figures $name]
            set judgement [karlatch::agree::judge [dict get $case prediction] [dict get $case bench] $causes]
        }
        dict set case judgement $judgement
        dict set judged $name $case
    }
    return $judged
}

# Report lines and the count of terms out of band that no miss lists. A
# listed miss that falls within the band is reported too.
proc karlatch::proof::report {judged misses {previous {}}} {
    variable terms
    set lines [list [format "%-26s %-9s %9s %9s %8s  %s" case term "model ns" "bench ns" ratio verdict]]
    set failures 0
    set missed {}
    dict for {name case} $judged {
        set judgement [dict get $case judgement]
        foreach term $terms {
            set key "$name-$term"
            set passed [dict get $judgement passed $term]
            if {$passed} {
                set verdict ok
                if {[dict exists $misses $key]} {
                    set verdict "ok, listed as a miss"
                }
            } elseif {[dict exists $misses $key]} {
                set verdict "listed miss"
                lappend missed "$key: [dict get $judgement line $term]"
            } else {
                set verdict FAIL
                incr failures
            }
            lappend lines [format "%-26s %-9s %9.4f %9.4f %8.3f  %s" $name $term \
                [dict get $case prediction $term] [dict get $case bench $term] \
                [dict get $judgement ratio $term] $verdict]
            if {!$passed} {
                lappend lines "    [dict get $judgement line $term]"
            }
        }
        if {[dict exists $previous $name]} {
            set before [dict get $previous $name]
            set ratios {}
            foreach term $terms {
                if {[dict exists $before $term] && [dict get $before $term] > 0} {
                    lappend ratios [format "%s %.3f" $term [expr {[dict get $case prediction $term] / [dict get $before $term]}]]
                }
            }
            if {[llength $ratios] > 0} {
                lappend lines "    prediction against the previous run: [join $ratios {, }]"
            }
        }
    }
    foreach line $missed {
        lappend lines "known miss: $line"
    }
    return [list $lines $failures]
}

# Predictions of judged cases, for the next run to compare with.
proc karlatch::proof::predictions {judged} {
    variable terms
    set saved [dict create]
    dict for {name case} $judged {
        foreach term $terms {
            dict set saved $name $term [dict get $case prediction $term]
        }
    }
    return $saved
}

package provide karlatch::proof 0.1
