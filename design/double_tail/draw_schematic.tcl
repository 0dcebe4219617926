#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# draw_schematic.tcl  draws the conventional double-tail comparator
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require karlatch::draw

set generator design/double_tail/draw_schematic.tcl

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

# name, drain, gate, source, x, y, mirrored
set devices {
    MRSTN   fn      CLK   VDD    0     -700  0
    MRSTP   fp      CLK   VDD    1080  -700  1
    MINP    fn      INP   tail   340   -500  0
    MINN    fp      INN   tail   740   -500  1
    MTAIL1  tail    CLK   VSS    540   -300  0
    MCKP    clkb    CLK   VDD    1280  -500  0
    MCKN    clkb    CLK   VSS    1280  -300  0
    MTAIL2  top     clkb  VDD    2160  -700  0
    MLP1    lp      ln    top    1960  -500  0
    MLP2    ln      lp    top    2360  -500  1
    MRP     lp      fn    VSS    1640  -300  0
    MLN1    lp      ln    VSS    1960  -300  0
    MLN2    ln      lp    VSS    2360  -300  1
    MRN     ln      fp    VSS    2700  -300  1
    MOPP    OUTP_B  lp    VDD    3060  -500  0
    MOPN    OUTP_B  lp    VSS    3060  -300  0
    MONP    OUTN_B  ln    VDD    3400  -500  0
    MONN    OUTN_B  ln    VSS    3400  -300  0
}

# group titles
set titles {
    -40   -880  "first stage"
    1220  -880  "clock inverter"
    1700  -880  "second stage latch"
    3020  -880  "output inverters"
}

# ------------------------------------------------------------------------------
# Schematic and symbol
# ------------------------------------------------------------------------------

karlatch::draw::cell $here double_tail "conventional double-tail comparator" \
    "symbol of the conventional double-tail comparator" $generator $devices $titles
