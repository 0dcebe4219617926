#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# draw_schematic.tcl  draws the comparator schematic and symbol
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require karlatch::draw

set generator design/comparator/draw_schematic.tcl
source [file join $here circuit.tcl]
karlatch::draw::cell $here comparator "modified double-tail comparator" \
    "symbol of the double-tail comparator" $generator $devices $titles
