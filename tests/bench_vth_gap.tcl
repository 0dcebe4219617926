#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# bench_vth_gap.tcl  threshold gap per neutralised model term
# ------------------------------------------------------------------------------

# Runs outside CI, one ngspice session per device. The kit's model cards are
# copied from PDK_ROOT into the decks under build/bench/vth_gap at run time,
# so no model text is committed.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require karlatch::tables

set pdk      [file join $::env(PDK_ROOT) sky130A]
set models   [file join $pdk libs.tech combined continuous models_fet.spice]
set folder   [file join $root build bench vth_gap]
set process  tt
set temp     27
set width    5
set length   0.5
set lengths  {0.35 0.5 1.0 2.0}
set drain    0.05
set step     0.005
set top      1.2

# an optional gate top other than 1.2 V writes its own report
if {[llength $argv] > 1 || ([llength $argv] == 1 && ![string is double -strict [lindex $argv 0]])} {
    puts stderr "usage: tclsh tests/bench_vth_gap.tcl ?TOP?"
    exit 1
}
set stem bench_vth_gap
if {[llength $argv] == 1 && [lindex $argv 0] != $top} {
    set top [lindex $argv 0]
    append stem _$top
}
set output [file join $root tests $stem.txt]
set folder [file join $folder $top]

# model parameters set in the copy, one variant a line
set variants {
    {}
    {voff 0}
    {nfactor 1}
    {cdsc 0}
    {cdscd 0}
    {cdscb 0}
    {cit 0}
    {minv 0}
    {voffl 0}
    {ua 0}
    {ub 0}
    {uc 0}
    {mobmod 1}
    {rdsw 0}
    {rdsmod 1}
    {rsh 0}
    {ngate 0}
    {a0 0}
    {ags 0}
    {keta 0}
    {b0 0}
    {k1 0}
    {k2 0}
    {k3 0}
    {dvt0 0}
    {dvt2 0}
    {dvt0w 0}
    {eta0 0}
    {dwg 0}
    {prwg 0}
    {vsat 1e7}
    {voff 0 nfactor 1}
    {ua 0 ub 0}
    {ua 0 uc 0}
    {ua 0 voff 0}
    {ua 0 nfactor 1}
    {ua 0 rdsw 0}
    {ua 0 a0 0}
}

# the variant repeated at every tabulated length
set decisive {ua 0}

set devices {
    pfet_01v8_lvt  {polarity p  card plowvt_model}
    nfet_01v8_lvt  {polarity n  card nlowvt_model}
}

proc fail {message} {
    puts stderr "bench_vth_gap: $message"
    exit 1
}

# A variant's name in the report
proc label {changes} {
    if {$changes eq ""} {
        return copy
    }
    return [join [lmap {name value} $changes {string cat $name = $value}] " "]
}

# ==============================================================================
# Model copy
# ==============================================================================

# The subcircuit head of a device and its bins. Each bin holds its index, type,
# L and W ranges in um and its parameters in the card's order.
proc read_kit {text device card} {
    set start [string first ".subckt  sky130_fd_pr__$device " $text]
    set end [string first ".ends sky130_fd_pr__$device" $text $start]
    if {$start < 0 || $end < 0} {
        fail "no subcircuit sky130_fd_pr__$device in the kit"
    }
    set body [string range $text $start $end-1]
    set first [string first ".model " $body]
    set head [string trim [string range $body 0 $first-1]]

    set bins {}
    foreach block [lrange [split [regsub -all {\n\.model } $body \x01] \x01] 1 end] {
        set lines [split $block \n]
        if {![regexp "^$card\\.(\\d+)\\s+(\\w+)" [lindex $lines 0] -> index type]} {
            fail "unreadable model line: [lindex $lines 0]"
        }
        set parameters {}
        foreach line [lrange $lines 1 end] {
            if {[string index $line 0] ne "+"} {
                continue
            }
            foreach {match name value} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|\S+)} $line] {
                lappend parameters [string tolower $name] $value
            }
        }
        set ranges {}
        foreach key {lmin lmax wmin wmax} {
            lappend ranges [expr {[dict get $parameters $key] * 1e6}]
        }
        lappend bins [dict create index $index type $type ranges $ranges parameters $parameters]
    }
    return [list $head $bins]
}

# Bins are half open (lmin <= l < lmax), as ngspice picks them.
proc pick_bin {bins l w} {
    foreach bin $bins {
        lassign [dict get $bin ranges] lmin lmax wmin wmax
        if {$l >= $lmin - 1e-9 && $l < $lmax - 1e-9 && $w >= $wmin - 1e-9 && $w < $wmax - 1e-9} {
            return $bin
        }
    }
    fail "no bin for l $l w $w"
}

# A parameter is neutralised with its length, width and area terms, so the
# binned value is exactly the one given.
proc neutralise {parameters changes} {
    foreach {name value} $changes {
        foreach prefix {l w p} {
            dict unset parameters $prefix$name
        }
        dict set parameters $name $value
    }
    return $parameters
}

# The kit's subcircuit under a new name, with one bin as its only model.
proc copy_text {head device card bin name changes} {
    set head [string map [list ".subckt  sky130_fd_pr__$device " ".subckt  $name " \
        " $card " " ${name}_model "] $head]
    set lines [list $head ".model ${name}_model [dict get $bin type]"]
    dict for {key value} [neutralise [dict get $bin parameters] $changes] {
        if {$key in {lmin lmax wmin wmax}} {
            continue
        }
        lappend lines "+ $key = $value"
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# ==============================================================================
# Sweep
# ==============================================================================

# Returns a dict of label to {id gm vth} lists.
proc sweep {device spec instances} {
    global pdk folder process temp drain step top width
    set polarity [dict get $spec polarity]
    lassign [karlatch::tables::terminals $polarity] gate drain_node
    set run [file join $folder $device]
    file delete -force $run
    file mkdir $run
    file copy [file join $pdk libs.tech combined spinit] [file join $run .spiceinit]

    set lines [list "* threshold gap of $device" \
        ".lib $pdk/libs.tech/combined/sky130.lib.spice $process" \
        {*}[karlatch::tables::mirrored_sources 0 $drain]]
    set vectors {}
    set index 0
    foreach instance $instances {
        lassign $instance label subckt l text
        if {$text ne ""} {
            lappend lines $text
        }
        lappend lines "x$index $drain_node $gate 0 0 $subckt w=$width l=$l"
        foreach quantity {id gm vth} {
            lappend vectors "@m.x$index.msky130_fd_pr__$device\[$quantity\]"
        }
        incr index
    }
    lappend lines ".save [join $vectors]" ".control" "set num_threads=1" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=7" "option temp=$temp" \
        "dc vg 0 $top $step" "wrdata sweep.txt all" ".endc" ".end"
    set channel [open [file join $run run.sp] w]
    puts $channel [join $lines \n]
    close $channel

    set here [pwd]
    cd $run
    set failed [catch {exec ngspice -b run.sp 2>@1} log]
    cd $here
    set channel [open [file join $run ngspice.log] w]
    puts $channel $log
    close $channel
    if {$failed} {
        fail "ngspice failed on $run/run.sp"
    }

    set values [karlatch::tables::read_sweep [file join $run sweep.txt]]
    set curves [dict create]
    set index 0
    foreach instance $instances {
        set label [lindex $instance 0]
        set curve {}
        foreach quantity {id gm vth} {
            set key "@m.x$index.msky130_fd_pr__$device\[$quantity\]"
            if {![dict exists $values $key]} {
                fail "$device: no vector $key"
            }
            lappend curve [dict get $values $key]
        }
        dict set curves $label $curve
        incr index
    }
    return $curves
}

# Op vth at peak gm, the tangent's zero crossing there less VDS/2, and the
# gate voltage of the peak.
proc gap {curve} {
    global drain step
    lassign $curve ids gms vths
    set best 0
    for {set i 1} {$i < [llength $gms]} {incr i} {
        if {abs([lindex $gms $i]) > abs([lindex $gms $best])} {
            set best $i
        }
    }
    set vgs [expr {$best * $step}]
    set id [expr {abs([lindex $ids $best])}]
    set gm [expr {abs([lindex $gms $best])}]
    set vth [expr {abs([lindex $vths $best])}]
    set extrapolated [expr {$vgs - $id / $gm - $drain / 2.0}]
    return [list $vth $extrapolated [expr {$extrapolated - $vth}] $vgs]
}

# Largest relative difference of two id curves over the points above 1 pA.
proc deviation {first second} {
    set worst 0.0
    foreach a [lindex $first 0] b [lindex $second 0] {
        if {abs($a) > 1e-12} {
            set worst [expr {max($worst, abs($b - $a) / abs($a))}]
        }
    }
    return $worst
}

# ==============================================================================
# Runs
# ==============================================================================

set channel [open $models r]
set text [read $channel]
close $channel

set report [dict create]
dict for {device spec} $devices {
    set card [dict get $spec card]
    lassign [read_kit $text $device $card] head bins

    # every variant at the main length
    set bin [pick_bin $bins $length $width]
    set instances [list [list kit sky130_fd_pr__$device $length {}]]
    set used {}
    set count 0
    foreach changes $variants {
        set name copy_$count
        lappend instances [list [label $changes] $name $length \
            [copy_text $head $device $card $bin $name $changes]]
        incr count
    }

    # kit, plain copy and decisive variant at every length
    foreach l $lengths {
        set lbin [pick_bin $bins $l $width]
        lappend instances [list "kit $l" sky130_fd_pr__$device $l {}] \
            [list "copy $l" copy_$count $l \
                [copy_text $head $device $card $lbin copy_$count {}]] \
            [list "[label $decisive] $l" decisive_$count $l \
                [copy_text $head $device $card $lbin decisive_$count $decisive]]
        lappend used [dict get $lbin index]
        incr count
    }

    set curves [sweep $device $spec $instances]

    # the copies must give the kit's current
    dict set report $device card $card
    dict set report $device bins $used
    set worst [deviation [dict get $curves kit] [dict get $curves copy]]
    foreach l $lengths {
        set worst [expr {max($worst, [deviation [dict get $curves "kit $l"] [dict get $curves "copy $l"]])}]
    }
    if {$worst > 1e-9} {
        fail "$device: the copied card is off the kit's id by $worst"
    }
    dict set report $device copy $worst
    dict for {label curve} $curves {
        dict set report $device gaps $label [gap $curve]
    }
}

# ==============================================================================
# Report
# ==============================================================================

proc row {label} {
    global report
    set fields [list [format %-22s $label]]
    foreach device {pfet_01v8_lvt nfet_01v8_lvt} {
        lassign [dict get $report $device gaps $label] vth extrapolated difference vgs
        lappend fields [format "%7.4f %7.4f %7.4f %6.3f" $vth $extrapolated $difference $vgs]
    }
    return [join $fields "   "]
}

set heading [string trimright [format "%-22s   %-30s   %-30s" "" "pfet_01v8_lvt" "nfet_01v8_lvt"]]
set columns [format "%-22s   %7s %7s %7s %6s   %7s %7s %7s %6s" \
    variant vth extrap gap peak vth extrap gap peak]
set lines [list \
    "# ------------------------------------------------------------------------------" \
    "# $stem.txt  written by tests/bench_vth_gap.tcl" \
    "# ------------------------------------------------------------------------------" \
    "" \
    [format "# %s, %s C, W %s um, VDS %s V, VGS 0 to %s V in %s V steps" \
        $process $temp $width $drain $top $step] \
    "# vth is the op vth, extrap the peak-gm tangent's zero less VDS/2, gap their" \
    "# difference and peak the VGS of peak gm, all in V" \
    [format "# bins in the order of L %s um" [join $lengths " "]]]
dict for {device result} $report {
    lappend lines [format "# %-14s %s bins %s, copies off the kit's id by %.1e" $device \
        [dict get $result card] [join [dict get $result bins] " "] [dict get $result copy]]
}
lappend lines "" "# L $length um" $heading $columns [row kit]
foreach changes $variants {
    lappend lines [row [label $changes]]
}
lappend lines "" "# every tabulated length" $heading $columns
foreach l $lengths {
    lappend lines [row "kit $l"] [row "[label $decisive] $l"]
}

set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
