#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# draw_schematic.tcl  draws the conventional dynamic comparator
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require karlatch::draw

set generator design/conventional/draw_schematic.tcl

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

# name, drain, gate, source, x, y, mirrored
set devices {
    MRSTP   lp      CLK   VDD    0     -700  0
    MLP1    lp      ln    VDD    340   -700  0
    MLP2    ln      lp    VDD    740   -700  1
    MRSTN   ln      CLK   VDD    1080  -700  1
    MLN1    lp      ln    dp     340   -500  0
    MLN2    ln      lp    dn     740   -500  1
    MINP    dp      INP   tail   340   -300  0
    MINN    dn      INN   tail   740   -300  1
    MTAIL   tail    CLK   VSS    540   -100  0
    MBPP    bp      lp    VDD    1440  -500  0
    MBPN    bp      lp    VSS    1440  -300  0
    MOPP    OUTP_B  bp    VDD    1780  -500  0
    MOPN    OUTP_B  bp    VSS    1780  -300  0
    MBNP    bn      ln    VDD    2120  -500  0
    MBNN    bn      ln    VSS    2120  -300  0
    MONP    OUTN_B  bn    VDD    2460  -500  0
    MONN    OUTN_B  bn    VSS    2460  -300  0
}

# group titles
set titles {
    -40   -880  "latch and input pair"
    1380  -880  "output buffers"
}

# ------------------------------------------------------------------------------
# Schematic and symbol
# ------------------------------------------------------------------------------

karlatch::draw::cell $here conventional "conventional dynamic comparator" \
    "symbol of the conventional dynamic comparator" $generator $devices $titles
