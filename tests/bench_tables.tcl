#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# bench_tables.tcl  table build time against one ngspice start per point
# ------------------------------------------------------------------------------

# Runs outside CI, on cores 2 and 3. The table side builds every table of
# the five corners into build/bench/tables. The one-start side runs 20 fixed
# points of tt, each a fresh ngspice process, two at a time, and its time for
# all tables is that of the 20 points scaled by the point count.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require karlatch::tables

set cores   2,3
set workers 2
set corner  tt
set limits  [file join $root signoff comparator.limits.toml]
set bench   [file join $root build bench]
set pdk     [file join $::env(PDK_ROOT) sky130A]

# device, l, w, vsb, vds, vgs
set points {
    nfet_01v8_lvt 0.15 1 0   0.05 0.45
    nfet_01v8_lvt 0.15 5 0   1.2  1.2
    nfet_01v8_lvt 0.25 1 0.2 0.3  0.6
    nfet_01v8_lvt 0.35 5 0   0.6  0.3
    nfet_01v8_lvt 0.5  5 0   0.6  0.45
    nfet_01v8_lvt 0.5  1 0.2 0.9  0.9
    nfet_01v8_lvt 0.75 5 0   1.2  0.15
    nfet_01v8_lvt 1.0  1 0   0.05 1.0
    nfet_01v8_lvt 1.5  5 0.2 0.6  0.75
    nfet_01v8_lvt 2.0  1 0   1.2  0.5
    pfet_01v8_lvt 0.35 1 0   0.05 1.2
    pfet_01v8_lvt 0.35 5 0.2 0.6  0.45
    pfet_01v8_lvt 0.5  5 0   0.6  1.2
    pfet_01v8_lvt 0.5  1 0   1.2  0.6
    pfet_01v8_lvt 0.75 5 0.2 0.3  0.9
    pfet_01v8_lvt 1.0  1 0   0.9  0.3
    pfet_01v8_lvt 1.0  5 0   0.05 0.75
    pfet_01v8_lvt 1.5  1 0.2 1.2  1.0
    pfet_01v8_lvt 2.0  5 0   0.6  0.525
    pfet_01v8_lvt 2.0  1 0   0.3  0.0
}

proc fail {message} {
    puts stderr "bench_tables: $message"
    exit 1
}

proc milliseconds {script} {
    set start [clock milliseconds]
    uplevel 1 $script
    return [expr {[clock milliseconds] - $start}]
}

# ==============================================================================
# Table side
# ==============================================================================

set folder [file join $bench tables]
file delete -force $folder
set table_ms [milliseconds {
    if {[catch {exec taskset -c $cores [info nameofexecutable] \
            [file join $root bin karlatch] tables $limits $folder 2>@1} message]} {
        fail "table build failed: $message"
    }
}]

set counts [dict create]
foreach file [glob -directory $folder *.tbl] {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^end\s+(\d+)$} $text -> count]} {
        fail "$file: no end line"
    }
    dict set counts [file rootname [file tail $file]] $count
}
if {[dict size $counts] != 10} {
    fail "$folder holds [dict size $counts] tables, not 10"
}
set total 0
dict for {name count} $counts {
    incr total $count
}
set corner_total [expr {[dict get $counts nfet_01v8_lvt_$corner] \
    + [dict get $counts pfet_01v8_lvt_$corner]}]

# ==============================================================================
# One-start side
# ==============================================================================

# One op of one device, with the kit's spinit, the corner's library and its
# temperature set as the table session sets it.
proc point_deck {pdk process temp device l w vsb vds vgs} {
    set sign [expr {$device eq "nfet_01v8_lvt" ? 1 : -1}]
    set path "@m.x1.msky130_fd_pr__$device"
    return [join [list "* one point" \
        ".lib $pdk/libs.tech/combined/sky130.lib.spice $process" \
        "Vg g 0 [expr {$sign * $vgs}]" "Vd d 0 [expr {$sign * $vds}]" \
        "Vb b 0 [expr {-$sign * $vsb}]" \
        "X1 d g 0 b sky130_fd_pr__$device w=$w l=$l" \
        ".control" "set num_threads=1" "option temp=$temp" "op" \
        "print $path\[id\] $path\[gm\] $path\[gds\] $path\[vth\] $path\[cdd\]" \
        ".endc" ".end"] \n]\n
}

lassign [dict get [karlatch::tables::corners $limits] $corner] process temp
for {set worker 0} {$worker < $workers} {incr worker} {
    set run [file join $bench point_$worker]
    file delete -force $run
    file mkdir $run
    file copy [file join $pdk libs.tech combined spinit] [file join $run .spiceinit]
}

set here [pwd]
set starts 0
set point_ms [milliseconds {
    set queue $points
    while {[llength $queue] > 0} {
        set pipes {}
        for {set worker 0} {$worker < $workers && [llength $queue] > 0} {incr worker} {
            set point [lrange $queue 0 5]
            set queue [lrange $queue 6 end]
            set run [file join $bench point_$worker]
            set channel [open [file join $run run.sp] w]
            puts -nonewline $channel [point_deck $pdk $process $temp {*}$point]
            close $channel
            cd $run
            lappend pipes [open |[list taskset -c $cores ngspice -b run.sp 2>@1] r] $point
            cd $here
        }
        foreach {pipe point} $pipes {
            set output [read $pipe]
            if {[catch {close $pipe} message]} {
                fail "point $point: ngspice failed: $message"
            }
            if {![regexp {\[id\]\s*=\s*(\S+)} $output -> id] || ![string is double -strict $id]} {
                fail "point $point: no id in the output"
            }
            incr starts
        }
    }
}]
if {$starts != [llength $points] / 6} {
    fail "ran $starts points, not [expr {[llength $points] / 6}]"
}

# ==============================================================================
# Report
# ==============================================================================

set per_point [expr {double($point_ms) / $starts}]
set corner_ms [expr {$per_point * $corner_total}]
set all_ms    [expr {$per_point * $total}]
puts [format "%-40s %12s" "table build, five corners, cores $cores" "[format %.1f [expr {$table_ms / 1e3}]] s"]
puts [format "%-40s %12d" "points in the ten tables" $total]
puts [format "%-40s %12d" "points in the $corner tables" $corner_total]
puts [format "%-40s %12s" "one start, $starts points of $corner" "[format %.1f [expr {$point_ms / 1e3}]] s"]
puts [format "%-40s %12s" "one start, per point" "[format %.0f $per_point] ms"]
puts [format "%-40s %12s" "one start, $corner tables, extrapolated" "[format %.0f [expr {$corner_ms / 1e3}]] s"]
puts [format "%-40s %12s" "one start, all tables, extrapolated" "[format %.0f [expr {$all_ms / 1e3}]] s"]
puts [format "%-40s %12.0f" "ratio, all tables" [expr {$all_ms / $table_ms}]]
