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
set sizes [karlatch::schematic::read_sizes [file join $here sizes.tcl]]

karlatch::draw::write_file [file join $here modified.sch] \
    [karlatch::draw::schematic modified "modified double-tail comparator without MEQ" \
        $generator $sizes $devices $titles]
karlatch::draw::write_file [file join $here modified.sym] \
    [karlatch::draw::symbol modified "symbol of the modified double-tail without MEQ" \
        $generator]
