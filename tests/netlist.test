# ------------------------------------------------------------------------------
# netlist.test  xschem netlist of the comparator and its operating point
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root lib]
package require karlatch::schematic

set schematic [file join $root design comparator comparator.sch]
set sizes [karlatch::schematic::read_sizes [file join $root design comparator sizes.tcl]]
set build [file join [temporaryDirectory] netlist-build]
set netlist [file join $build netlist comparator.spice]

# drain gate source bulk, from the circuit table
set expected {
    MTAIL1  {tail    CLK   VSS   VSS}
    MSWN    {sn      fp    tail  VSS}
    MSWP    {sp      fn    tail  VSS}
    MINP    {fn      INP   sn    VSS}
    MINN    {fp      INN   sp    VSS}
    MRSTN   {fn      CLK   VDD   VDD}
    MRSTP   {fp      CLK   VDD   VDD}
    MCN     {fn      fp    VDD   VDD}
    MCP     {fp      fn    VDD   VDD}
    MCKN    {clkb    CLK   VSS   VSS}
    MCKP    {clkb    CLK   VDD   VDD}
    MTAIL2  {top     clkb  VDD   VDD}
    MLP1    {lp      ln    top   VDD}
    MLP2    {ln      lp    top   VDD}
    MLN1    {lp      ln    VSS   VSS}
    MLN2    {ln      lp    VSS   VSS}
    MRP     {lp      fn    VSS   VSS}
    MRN     {ln      fp    VSS   VSS}
    MOPN    {OUTP_B  lp    VSS   VSS}
    MOPP    {OUTP_B  lp    VDD   VDD}
    MONN    {OUTN_B  ln    VSS   VSS}
    MONP    {OUTN_B  ln    VDD   VDD}
    MOPR    {OUTP_B  CLK   VDD   VDD}
    MONR    {OUTN_B  CLK   VDD   VDD}
    MEQ     {sn      clkb  sp    VSS}
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# spice lines with continuations joined
proc spice_lines {text} {
    regsub -all {\n\+} $text { } text
    return [split $text \n]
}

# device lines as name -> {nodes model parameters}
proc devices {text} {
    set result {}
    foreach line [spice_lines $text] {
        if {![string match X* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set parameters {}
        foreach word [lrange $words 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set parameters $key $value
            }
        }
        dict set result [string range [lindex $words 0] 1 end] \
            [list [lrange $words 1 4] [lindex $words 5] $parameters]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

test netlist-1 {xschem writes the netlist in batch mode} -body {
    set env(KARLATCH_BUILD) $build
    exec sh [file join $root bin xschem-netlist] $schematic $netlist 2>@1
    file exists $netlist
} -result 1

test netlist-2 {subcircuit ports in symbol order} -body {
    lsearch -inline [spice_lines [slurp $netlist]] .subckt*
} -result {.subckt comparator CLK INP INN OUTP_B OUTN_B VDD VSS}

test netlist-3 {every device on its nets} -body {
    set devices [devices [slurp $netlist]]
    set wrong {}
    dict for {name nodes} $expected {
        if {![dict exists $devices $name]} {
            lappend wrong "$name missing"
        } elseif {[lindex [dict get $devices $name] 0] ne [lrange $nodes 0 end]} {
            lappend wrong "$name [lindex [dict get $devices $name] 0]"
        }
    }
    list [dict size $devices] $wrong
} -result {25 {}}

test netlist-4 {kit models and sizes from sizes.tcl} -body {
    set devices [devices [slurp $netlist]]
    set wrong {}
    dict for {name entry} $sizes {
        lassign [dict get $devices $name] nodes model parameters
        set want [list sky130_fd_pr__[dict get $entry model] \
            [karlatch::schematic::format_length [dict get $entry w]] \
            [karlatch::schematic::format_length [dict get $entry l]] \
            [dict get $entry nf]]
        set have [list $model [dict get $parameters W] [dict get $parameters L] \
            [dict get $parameters nf]]
        if {$want ne $have} {
            lappend wrong "$name $have"
        }
    }
    set wrong
} -result {}

test netlist-6 {the symbol places the comparator with its pins in order} -body {
    set top [file join $build netlist symbol_top.spice]
    exec sh [file join $root bin xschem-netlist] [file join $tests cases symbol_top.sch] $top 2>@1
    set lines [spice_lines [slurp $top]]
    list [lsearch -inline $lines x1*] [lsearch -inline $lines .subckt?comparator*] \
        [regexp {\ym=} [lsearch -inline $lines x1*]]
} -result {{x1 clock plus minus out_plus out_minus supply ground comparator} {.subckt comparator CLK INP INN OUTP_B OUTN_B VDD VSS} 0}

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

# In reset (CLK low) the first stage is precharged to VDD, which turns on
# MRP and MRN, clears the latch and drives both outputs high.
test netlist-5 {reset operating point in ngspice} -body {
    set ngspice [expr {[info exists env(NGSPICE)] ? $env(NGSPICE) : "ngspice"}]
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set deck [makeFile [join [list \
        "* comparator reset operating point" \
        ".lib $models tt" \
        ".include $netlist" \
        "Vdd vdd 0 1.8" \
        "Vclk clk 0 0" \
        "Vinp inp 0 0.9" \
        "Vinn inn 0 0.9" \
        "X1 clk inp inn outp_b outn_b vdd 0 comparator" \
        ".control" \
        "op" \
        "echo RESULT \$&v(outp_b) \$&v(outn_b) \$&v(x1.fn) \$&v(x1.fp) \$&v(x1.lp) \$&v(x1.ln)" \
        ".endc" \
        ".end"] \n] reset.cir]
    set output [exec $ngspice -b $deck 2>@1]
    if {![regexp -line {^RESULT (.*)$} $output -> values]} {
        error "no operating point:\n$output"
    }
    lmap value $values expected {1.8 1.8 1.8 1.8 0 0} {
        expr {abs($value - $expected) < 0.05}
    }
} -result {1 1 1 1 1 1}

file delete -force $build
cleanupTests
