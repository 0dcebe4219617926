# ------------------------------------------------------------------------------
# topologies.test  schematics and netlists of the reference topologies
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root lib]
package require karlatch::schematic

set build [file join [temporaryDirectory] topologies-build]
set karlatch [list [info nameofexecutable] [file join $root bin karlatch]]
set cells {conventional double_tail modified}

# drain gate source bulk of every device
set expected {
    conventional {
        MTAIL   {tail    CLK   VSS   VSS}
        MINP    {dp      INP   tail  VSS}
        MINN    {dn      INN   tail  VSS}
        MLN1    {lp      ln    dp    VSS}
        MLN2    {ln      lp    dn    VSS}
        MLP1    {lp      ln    VDD   VDD}
        MLP2    {ln      lp    VDD   VDD}
        MRSTP   {lp      CLK   VDD   VDD}
        MRSTN   {ln      CLK   VDD   VDD}
        MBPN    {bp      lp    VSS   VSS}
        MBPP    {bp      lp    VDD   VDD}
        MOPN    {OUTP_B  bp    VSS   VSS}
        MOPP    {OUTP_B  bp    VDD   VDD}
        MBNN    {bn      ln    VSS   VSS}
        MBNP    {bn      ln    VDD   VDD}
        MONN    {OUTN_B  bn    VSS   VSS}
        MONP    {OUTN_B  bn    VDD   VDD}
    }
    double_tail {
        MTAIL1  {tail    CLK   VSS   VSS}
        MINP    {fn      INP   tail  VSS}
        MINN    {fp      INN   tail  VSS}
        MRSTN   {fn      CLK   VDD   VDD}
        MRSTP   {fp      CLK   VDD   VDD}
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
    }
    modified {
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
    }
}

# latch nodes in reset, from the circuit
set reset_nodes {
    conventional  {lp 1.2  ln 1.2  bp 0    bn 0}
    double_tail   {fn 1.2  fp 1.2  lp 0    ln 0}
    modified      {fn 1.2  fp 1.2  lp 0    ln 0}
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc slurp {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
}

proc design {cell file} {
    global root
    return [file join $root design $cell $file]
}

proc netlist_of {cell} {
    global build
    return [file join $build netlist $cell.spice]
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

# exit status and output of a command
proc run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

# Kit and project rules of a sizes dict: lvt models only, no PMOS below
# 0.35 um, lengths and widths on the 5 nm grid.
proc rule_breaks {sizes} {
    set breaks {}
    dict for {device entry} $sizes {
        set model [dict get $entry model]
        if {$model ni {nfet_01v8_lvt pfet_01v8_lvt}} {
            lappend breaks "$device model $model"
        }
        if {[string match p* $model] && [karlatch::schematic::snap [dict get $entry l]] < 70} {
            lappend breaks "$device l [dict get $entry l]"
        }
        foreach key {w l} {
            set value [dict get $entry $key]
            if {abs($value / 0.005 - round($value / 0.005)) > 1e-6} {
                lappend breaks "$device $key $value off grid"
            }
        }
    }
    return $breaks
}

# scratch sizes file of a design with one entry changed
proc changed_sizes {cell device key value} {
    set sizes [karlatch::schematic::read_sizes [design $cell sizes.tcl]]
    dict set sizes $device $key $value
    set path [makeFile {} ${cell}_changed.tcl]
    spill $path "set sizes {\n[join [lmap {name entry} $sizes {list $name $entry}] \n]\n}\n"
    return $path
}

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

test sizes-1 {schematics match their sizes files} -body {
    lmap cell $cells {
        karlatch::schematic::compare [design $cell sizes.tcl] [design $cell $cell.sch]
    }
} -result {{} {} {}}

test sizes-2 {sizes keep the kit and project rules} -body {
    lmap cell $cells {
        rule_breaks [karlatch::schematic::read_sizes [design $cell sizes.tcl]]
    }
} -result {{} {} {}}

test sizes-3 {the rule helper flags each break just past its limit} -body {
    rule_breaks {
        MA  {model pfet_01v8_lvt  w 1.00   l 0.35   nf 1}
        MB  {model pfet_01v8_lvt  w 1.00   l 0.345  nf 1}
        MC  {model nfet_01v8_lvt  w 1.002  l 0.15   nf 1}
        MD  {model nfet_01v8      w 1.00   l 0.15   nf 1}
        ME  {model nfet_01v8_lvt  w 1.005  l 0.15   nf 1}
    }
} -result {{MB l 0.345} {MC w 1.002 off grid} {MD model nfet_01v8}}

test sizes-4 {check-schematic fails on a 5 nm wider input device} -body {
    lmap cell $cells {
        set wider [changed_sizes $cell MINP w 30.005]
        lassign [run {*}$karlatch check-schematic $wider [design $cell $cell.sch]] status output
        list $status [regexp {MINP\s+w\s+sizes 30.005\s+schematic 30\n} $output]
    }
} -result {{1 1} {1 1} {1 1}}

test sizes-5 {the double-tail keeps the shipped sizes of its devices} -body {
    set shipped [karlatch::schematic::read_sizes [design comparator sizes.tcl]]
    set wrong {}
    dict for {device entry} [karlatch::schematic::read_sizes [design double_tail sizes.tcl]] {
        foreach key {model w l nf} {
            if {[dict get $entry $key] != [dict get $shipped $device $key]} {
                lappend wrong "$device $key"
            }
        }
    }
    set wrong
} -result {}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

# The generators run on a copy of lib and design, so the committed files are
# compared with fresh output and never overwritten.
test draw-1 {every generator reproduces its committed schematic and symbol} -body {
    set copy [file join [temporaryDirectory] topologies-draw]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root lib] [file join $root design] $copy
    set different {}
    foreach cell [linsert $cells 0 comparator] {
        exec [info nameofexecutable] [file join $copy design $cell draw_schematic.tcl]
        foreach file [list $cell.sch $cell.sym] {
            if {[slurp [file join $copy design $cell $file]] ne [slurp [design $cell $file]]} {
                lappend different $file
            }
        }
    }
    file delete -force $copy
    set different
} -result {}

test draw-2 {leaving out a device the circuit lacks is an error} -body {
    package require karlatch::draw
    set rows {
        MA  a  b  c  0    0  0
        MB  d  e  f  200  0  0
    }
    list [karlatch::draw::without $rows MB] \
        [catch {karlatch::draw::without $rows MC} message] $message
} -result {{MA a b c 0 0 0} 1 {circuit has no device MC to leave out}}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

test netlist-1 {xschem writes each netlist in batch mode} -body {
    set env(KARLATCH_BUILD) $build
    lmap cell $cells {
        exec sh [file join $root bin xschem-netlist] [design $cell $cell.sch] [netlist_of $cell] 2>@1
        file exists [netlist_of $cell]
    }
} -result {1 1 1}

test netlist-2 {subcircuit ports in symbol order} -body {
    lmap cell $cells {
        lsearch -inline [spice_lines [slurp [netlist_of $cell]]] .subckt*
    }
} -result {{.subckt conventional CLK INP INN OUTP_B OUTN_B VDD VSS} {.subckt double_tail CLK INP INN OUTP_B OUTN_B VDD VSS} {.subckt modified CLK INP INN OUTP_B OUTN_B VDD VSS}}

test netlist-3 {every device on its nets} -body {
    lmap cell $cells {
        set devices [devices [slurp [netlist_of $cell]]]
        set wrong {}
        dict for {name nodes} [dict get $expected $cell] {
            if {![dict exists $devices $name]} {
                lappend wrong "$name missing"
            } elseif {[lindex [dict get $devices $name] 0] ne [lrange $nodes 0 end]} {
                lappend wrong "$name [lindex [dict get $devices $name] 0]"
            }
        }
        list $cell [dict size $devices] $wrong
    }
} -result {{conventional 17 {}} {double_tail 18 {}} {modified 24 {}}}

test netlist-4 {kit models and sizes from each sizes file} -body {
    lmap cell $cells {
        set devices [devices [slurp [netlist_of $cell]]]
        set wrong {}
        dict for {name entry} [karlatch::schematic::read_sizes [design $cell sizes.tcl]] {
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
    }
} -result {{} {} {}}

# ------------------------------------------------------------------------------
# Reset and decision
# ------------------------------------------------------------------------------

# CLK is low to 1 ns and from 2 to 3 ns. INP leads by 20 mV in the first
# evaluation and INN in the second.
proc decisions {cell} {
    global env reset_nodes decided
    if {[info exists decided($cell)]} {
        return $decided($cell)
    }
    set ngspice [expr {[info exists env(NGSPICE)] ? $env(NGSPICE) : "ngspice"}]
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set probes {}
    foreach node [dict keys [dict get $reset_nodes $cell]] {
        lappend probes "meas tran $node find v(x1.$node) at=0.9n"
    }
    set deck [makeFile [join [list \
        "* $cell reset and decisions" \
        ".lib $models tt" \
        ".include [netlist_of $cell]" \
        "Vdd vdd 0 1.2" \
        "Vclk clk 0 pulse(0 1.2 1n 20p 20p 1n 2n)" \
        "Vinp inp 0 pwl(0 0.61 2.4n 0.61 2.42n 0.59)" \
        "Vinn inn 0 pwl(0 0.59 2.4n 0.59 2.42n 0.61)" \
        "X1 clk inp inn outp_b outn_b vdd 0 $cell" \
        "Cp outp_b 0 20f" \
        "Cn outn_b 0 20f" \
        ".tran 5p 4n" \
        ".control" \
        "set num_threads=1" \
        "run" \
        "meas tran reset_p find v(outp_b) at=0.9n" \
        "meas tran reset_n find v(outn_b) at=0.9n" \
        {*}$probes \
        "meas tran first_p find v(outp_b) at=1.9n" \
        "meas tran first_n find v(outn_b) at=1.9n" \
        "meas tran second_p find v(outp_b) at=3.9n" \
        "meas tran second_n find v(outn_b) at=3.9n" \
        ".endc" \
        ".end"] \n] $cell-decide.cir]
    set output [exec $ngspice -b $deck 2>@1]
    set values {}
    foreach name [concat reset_p reset_n [dict keys [dict get $reset_nodes $cell]] \
            first_p first_n second_p second_n] {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $output -> value]} {
            error "$cell: no $name:\n$output"
        }
        dict set values $name $value
    }
    set decided($cell) $values
    return $values
}

test decide-1 {outputs high and latch nodes settled in reset} -body {
    lmap cell $cells {
        set values [decisions $cell]
        set wrong {}
        dict for {name level} [concat {reset_p 1.2 reset_n 1.2} [dict get $reset_nodes $cell]] {
            if {abs([dict get $values $name] - $level) > 0.05} {
                lappend wrong "$name [dict get $values $name]"
            }
        }
        set wrong
    }
} -result {{} {} {}}

test decide-2 {OUTP_B falls when INP leads and OUTN_B when INN leads} -body {
    lmap cell $cells {
        set values [decisions $cell]
        lmap name {first_p first_n second_p second_n} {
            expr {[dict get $values $name] < 0.24 ? "low" :
                  [dict get $values $name] > 0.96 ? "high" : "between"}
        }
    }
} -result {{low high high low} {low high high low} {low high high low}}

file delete -force $build
cleanupTests
