#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# probe_noise_window.tcl  input weights of the schematic from pulses
# ------------------------------------------------------------------------------

# Runs outside CI: tclsh tests/probe_noise_window.tcl [CORNER...], default tt
# and ss_hot. A pulse of 2 mV and 25 ps on INP of build/netlist/comparator.spice
# at one instant moves lp - ln later by the input weight of that instant. Each
# pulse runs once with each sign and the half difference is kept, so the
# balanced response drops out. The window W = (sum w dt)^2 / sum w^2 dt is
# read at several instants while 0.3 mV of constant input has parted lp and
# ln by less than VDD/2, as the noise model decides, and printed beside the
# model's.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require karlatch::noise

set corners [expr {[llength $argv] ? $argv : {tt ss_hot}}]
set output  [file join $root tests probe_noise_window.txt]
set netlist [file join $root build netlist comparator.spice]
set folder  [file join $root build noise probe]
set pdk     [file join $::env(PDK_ROOT) sky130A]

# pulse height and width, edge of the clock, instants of the pulses after
# the midpoint of the edge, and the constant input
set height   2e-3
set width    25e-12
set edge     2e-9
set instants {-200 -100 -50 0 25 50 75 100 125 150 175 200 250 300 350 400 450 500 550 600 700 800 900 1000 1200 1400}
set constant 0.1e-3
set readings {0.6 0.7 0.8 0.9 1.0 1.1 1.2}

# ==============================================================================
# Runs
# ==============================================================================

proc deck {process temp} {
    global pdk netlist height width edge instants constant
    set lines [list "* input weights by pulses" \
        ".lib $pdk/libs.tech/combined/sky130.lib.spice $process" ".temp $temp" \
        ".include $netlist" \
        "Vdd   VDD  0  1.2" "Vss   VSS  0  0" \
        "Vclk  CLK  0  pulse(0 1.2 $edge 20p 20p 2n 8n)" \
        "Vcm   cm   0  0.6" "Vp    INP  cm pulse(0 $height 0 1p 1p $width 1)" "Vn    INN  cm 0" \
        "xdut  CLK INP INN OUTP_B OUTN_B VDD VSS comparator" \
        "Coutp OUTP_B 0 20f" "Coutn OUTN_B 0 20f" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save v(xdut.lp) v(xdut.ln)"]
    set sources {}
    foreach instant $instants {
        foreach sign {1 -1} {
            set delay [expr {$edge + 10e-12 + $instant * 1e-12}]
            lappend sources "pulse_${instant}_$sign" [list 0 [expr {$sign * $height}] $delay 1p 1p $width 1]
        }
    }
    foreach sign {1 -1} {
        lappend sources "constant_$sign" [list 0 [expr {$sign * $constant}] 0 1p 1p 1 1]
    }
    foreach {name pulse} $sources {
        lappend lines "alter @Vp\[pulse\] = \[ $pulse \]" "tran 2p 4n" \
            "wrdata $name.txt v(xdut.lp) v(xdut.ln)" "setplot const" "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# lp - ln of a wrdata file at an instant, linear between rows
proc difference {file instant} {
    set channel [open $file r]
    gets $channel
    set before {}
    while {[gets $channel line] >= 0} {
        lassign $line time lp ln
        if {$time >= $instant && $before ne ""} {
            lassign $before t0 y0
            set y1 [expr {$lp - $ln}]
            close $channel
            return [expr {$y0 + ($y1 - $y0) * ($instant - $t0) / ($time - $t0)}]
        }
        set before [list $time [expr {$lp - $ln}]]
    }
    close $channel
    error "$file ends before [expr {$instant * 1e9}] ns"
}

set settings [karlatch::tables::corners [file join $root signoff comparator.limits.toml]]
set lines {}
foreach corner $corners {
    lassign [dict get $settings $corner] process temp
    set run [file join $folder $corner]
    file mkdir $run
    file copy -force [file join $pdk libs.tech combined spinit] [file join $run .spiceinit]
    set channel [open [file join $run probe.sp] w]
    puts -nonewline $channel [deck $process $temp]
    close $channel
    set here [pwd]
    cd $run
    exec ngspice -b probe.sp > probe.out 2>@1
    cd $here

    set model [karlatch::noise::figures [karlatch::noise::context $root $corner]]
    lappend lines "$corner, model window [format %.0f [expr {[dict get $model window] * 1e12}]] ps"
    foreach reading $readings {
        set instant [expr {$edge + 10e-12 + $reading * 1e-9}]
        set response [expr {([difference [file join $run constant_1.txt] $instant] -
            [difference [file join $run constant_-1.txt] $instant]) / (2 * $constant)}]
        if {0.3e-3 * $response >= 0.6} {
            break
        }
        set weights [lmap start $instants {
            expr {([difference [file join $run pulse_${start}_1.txt] $instant] -
                [difference [file join $run pulse_${start}_-1.txt] $instant]) / (2 * $height * $width)}
        }]
        set sum 0.0
        set squares 0.0
        for {set i 0} {$i < [llength $instants] - 1} {incr i} {
            set span [expr {([lindex $instants $i+1] - [lindex $instants $i]) * 1e-12}]
            set sum [expr {$sum + ([lindex $weights $i] + [lindex $weights $i+1]) / 2 * $span}]
            set squares [expr {$squares + ([lindex $weights $i] ** 2 + [lindex $weights $i+1] ** 2) / 2 * $span}]
        }
        lappend lines [format "  read %.1f ns after the edge: response %8.1f per V, weights sum %8.1f, window %4.0f ps" \
            $reading $response $sum [expr {$sum * $sum / $squares * 1e12}]]
    }
}

# ==============================================================================
# Report
# ==============================================================================

set header [list \
    "# ------------------------------------------------------------------------------" \
    "# probe_noise_window.txt  written by tests/probe_noise_window.tcl" \
    "# ------------------------------------------------------------------------------" \
    "" \
    "# command: tclsh tests/probe_noise_window.tcl $corners, netlist $netlist" \
    "# pulses of [expr {$height * 1e3}] mV and [expr {$width * 1e12}] ps on INP at $instants ps after the clock edge" \
    ""]
set text [join [concat $header $lines] \n]
puts $text
set channel [open $output w]
puts $channel $text
close $channel
