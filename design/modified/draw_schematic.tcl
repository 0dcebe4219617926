#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# draw_schematic.tcl  draws the modified double-tail without MEQ
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require karlatch::draw

set generator design/modified/draw_schematic.tcl

# The shipped circuit and placement less MEQ, so the two cells cannot differ
# in anything else.
source [file join $root design comparator circuit.tcl]
set devices [karlatch::draw::without $devices MEQ]
karlatch::draw::cell $here modified "modified double-tail comparator without MEQ" \
    "symbol of the modified double-tail without MEQ" $generator $devices $titles
