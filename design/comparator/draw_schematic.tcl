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
set sizes [karlatch::schematic::read_sizes [file join $here sizes.tcl]]

karlatch::draw::write_file [file join $here comparator.sch] \
    [karlatch::draw::schematic comparator "modified double-tail comparator" \
        $generator $sizes $devices $titles]
karlatch::draw::write_file [file join $here comparator.sym] \
    [karlatch::draw::symbol comparator "symbol of the double-tail comparator" $generator]
