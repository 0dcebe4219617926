# ------------------------------------------------------------------------------
# tables.test  device tables, their lookup and second simulations
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases tables]
set built [file join $root build tables]
lappend auto_path [file join $root lib]
package require karlatch::tables
package require karlatch::handcalc
package require karlatch::model
package require karlatch::schematic

set pdk [file join $::env(PDK_ROOT) sky130A]
set limits [file join $root signoff comparator.limits.toml]

# ==============================================================================
# Helpers
# ==============================================================================

# Runs a deck of lone devices in its own folder from the kit's spinit and
# returns ngspice's output.
proc spice_run {name process temp lines} {
    global root pdk
    set folder [file join $root build tables check_$name]
    file mkdir $folder
    file copy -force [file join $pdk libs.tech combined spinit] [file join $folder .spiceinit]
    set channel [open [file join $folder run.sp] w]
    puts $channel "* $name"
    puts $channel ".lib $pdk/libs.tech/combined/sky130.lib.spice $process"
    puts $channel ".temp $temp"
    puts $channel $lines
    puts $channel ".end"
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    if {$failed} {
        error "ngspice failed on $folder/run.sp: $output"
    }
    return $output
}

proc table {device corner} {
    global built
    return [karlatch::tables::load $built $device $corner]
}

set round [karlatch::tables::load $cases nfet_01v8_lvt round]

# ==============================================================================
# Corners
# ==============================================================================

test corners-1 {the five corners of the specification} -body {
    karlatch::tables::corners $limits
} -result {tt {tt 27} ss_cold {ss -40} ss_hot {ss 125} ff_cold {ff -40} ff_hot {ff 125}}

test corners-2 {a corner without a temperature fails} -body {
    karlatch::tables::corners [file join $cases limits_no_temp.toml]
} -returnCodes error -match glob -result {*a corner without temp}

test corners-3 {a missing limits file fails} -body {
    karlatch::tables::corners [file join $cases none.toml]
} -returnCodes error -match glob -result {no limits file *none.toml}

test build-nokit {a build from a kit that is not there fails} -body {
    karlatch::tables::build [file join $::env(PDK_ROOT) nokit] $limits \
        [file join $root build tables_nokit]
} -returnCodes error -match glob -result {no kit at */nokit}

test build-no-corner {a corner the limits do not hold fails} -body {
    karlatch::tables::build $pdk $limits [file join $root build tables_nokit] {tt tt_hot}
} -returnCodes error -match glob -result {no corner tt_hot in *}

# ==============================================================================
# ngspice output
# ==============================================================================

test sweep-1 {a truncated sweep output fails} -body {
    karlatch::tables::read_sweep [file join $cases sweep_truncated.txt]
} -returnCodes error -match glob -result {*row 3 has 1 values, not 2}

test sweep-2 {a garbled sweep output fails} -body {
    karlatch::tables::read_sweep [file join $cases sweep_garbled.txt]
} -returnCodes error -match glob -result {*row 2: *\[id\] is not a number: nan}

test sweep-3 {a missing sweep output fails} -body {
    karlatch::tables::read_sweep [file join $cases sweep_none.txt]
} -returnCodes error -match glob -result {no sweep output *}

test sweep-4 {a sweep output without its devices fails} -body {
    karlatch::tables::rows $cases nfet_01v8_lvt truncated
} -returnCodes error -match glob -result {no sweep output *sweep_truncated_0.05.txt}

# ==============================================================================
# Table files
# ==============================================================================

test load-1 {a truncated table fails} -body {
    karlatch::tables::load $cases nfet_01v8_lvt short
} -returnCodes error -match glob -result {*truncated, 5 rows announced and 2 read}

test load-2 {a garbled row fails} -body {
    karlatch::tables::load $cases nfet_01v8_lvt garbled
} -returnCodes error -match glob -result {*unreadable row: 0.15 1 0 0.05 0.05 2.4e-13 x *}

test load-3 {a corner missing from the tables fails} -body {
    karlatch::tables::load $cases nfet_01v8_lvt ss_hot
} -returnCodes error -match glob -result {no table of nfet_01v8_lvt at corner ss_hot*}

test load-4 {every corner of the build is there for both devices} -body {
    set found {}
    foreach corner [dict keys [karlatch::tables::corners $limits]] {
        foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
            dict size [table $device $corner]
            lappend found ${device}_$corner
        }
    }
    llength $found
} -result 10

# ==============================================================================
# Lookup
# ==============================================================================

test lookup-1 {a tabulated point} -body {
    format %.4g [karlatch::tables::lookup $round id 0.15 1 0 1.2 0.6]
} -result 1e-06

test lookup-2 {linear in vgs between two points} -body {
    format %.4g [karlatch::tables::lookup $round id 0.15 1 0 1.2 0.9]
} -result 5.05e-05

test lookup-3 {the nearest length} -body {
    format %.4g [karlatch::tables::lookup $round id 1.9 5 0.2 0.05 1.2]
} -result 1e-05

test lookup-4 {the top edges are inside} -body {
    format %.4g [karlatch::tables::lookup $round gm 2.0 5 0.2 1.2 1.2]
} -result 4e-05

test lookup-5 {the bottom edges are inside} -body {
    karlatch::tables::lookup $round id 0.15 1 0 0.05 0
} -result 1e-12

foreach {name arguments message} {
    l-low     {0.149 1 0 0.6 0.6}   {id: l 0.149 outside the table's 0.15 to 2.0}
    l-high    {2.001 1 0 0.6 0.6}   {id: l 2.001 outside the table's 0.15 to 2.0}
    w-low     {0.15 0.999 0 0.6 0.6} {id: w 0.999 outside the table's 1 to 5}
    w-high    {0.15 5.001 0 0.6 0.6} {id: w 5.001 outside the table's 1 to 5}
    vsb-low   {0.15 1 -0.001 0.6 0.6} {id: vsb -0.001 outside the table's 0 to 0.2}
    vsb-high  {0.15 1 0.201 0.6 0.6} {id: vsb 0.201 outside the table's 0 to 0.2}
    vds-low   {0.15 1 0 0.049 0.6}  {id: vds 0.049 outside the table's 0.05 to 1.2}
    vds-high  {0.15 1 0 1.201 0.6}  {id: vds 1.201 outside the table's 0.05 to 1.2}
    vgs-low   {0.15 1 0 0.6 -0.001} {id: vgs -0.001 outside the table's 0 to 1.2}
    vgs-high  {0.15 1 0 0.6 1.201}  {id: vgs 1.201 outside the table's 0 to 1.2}
    vgs-text  {0.15 1 0 0.6 x}      {id: vgs is not a number: x}
} {
    test range-$name "a query just past the $name edge fails" -body {
        karlatch::tables::lookup $round id {*}$arguments
    } -returnCodes error -result $message
}

test range-column {an unknown column fails} -body {
    karlatch::tables::lookup $round ft 0.15 1 0 0.6 0.6
} -returnCodes error -match glob -result {no column ft*}

# gm/id on the round table falls from 25 at vgs 0 to 4 at 1.2 V.
test gmid-1 {vgs at a tabulated gm/id} -body {
    format %.4f [karlatch::tables::vgs_at_gmid $round 0.15 1 0 1.2 20]
} -result 0.6000

test gmid-2 {id at a gm/id between two points} -body {
    format %.4g [karlatch::tables::at_gmid $round id 0.15 1 0 1.2 12]
} -result 5.05e-05

test gmid-3 {a gm/id just above the peak fails} -body {
    karlatch::tables::at_gmid $round id 0.15 1 0 1.2 25.001
} -returnCodes error -result {gm/id: 25.001 outside the table's 4.000 to 25.000 per V}

test gmid-4 {a gm/id just below the top of the sweep fails} -body {
    karlatch::tables::at_gmid $round id 0.15 1 0 1.2 3.999
} -returnCodes error -result {gm/id: 3.999 outside the table's 4.000 to 25.000 per V}

# ==============================================================================
# Second simulations
# ==============================================================================

# An input device of the comparator, 30/0.5 with four fingers, against the
# 5 um column: width scaling and fingers both enter.
test check-id {ID per um against an op run of a 30/0.5 nf 4 device at tt} -body {
    set output [spice_run id tt 27 {
        Vg g 0 0.6
        Vd d 0 0.6
        X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=4
        .control
        set num_threads=1
        op
        let id_ua = -i(Vd)*1e6
        print id_ua
        .endc
    }]
    set measured [karlatch::handcalc::figure $output id_ua]
    set tabulated [expr {30e6 * [karlatch::tables::lookup [table nfet_01v8_lvt tt] id 0.5 5 0 0.6 0.6]}]
    puts "check-id: op $measured uA, table $tabulated uA"
    karlatch::handcalc::within "id (uA)" $measured $tabulated 0.9 1.1
    return ok
} -result ok

# The session sets 125 C with option temp. A fresh session started at 125 C
# must give the same current.
test check-temp {a 125 C point against a fresh session at that temperature} -body {
    set output [spice_run temp ss 125 {
        Vg g 0 0.6
        Vd d 0 0.6
        X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
        .control
        set num_threads=1
        op
        let id_ua = -i(Vd)*1e6
        print id_ua
        .endc
    }]
    set measured [karlatch::handcalc::figure $output id_ua]
    set tabulated [expr {5e6 * [karlatch::tables::lookup [table nfet_01v8_lvt ss_hot] id 0.5 5 0 0.6 0.6]}]
    puts "check-temp: fresh $measured uA, table $tabulated uA"
    karlatch::handcalc::within "id at 125 C (uA)" $measured $tabulated 0.99 1.01
    return ok
} -result ok

# In the linear region the tangent at peak gm meets zero current at
# Vth + VDS/2.
foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
    test check-vth-$device "Vth column of $device against its own extrapolated threshold" -body {
        set table [table $device tt]
        set extrapolated [expr {[karlatch::tables::extrapolated_vth $table 0.5 5 0 0.05] - 0.025}]
        set rows [karlatch::tables::curve $table vth 0.5 5 0 0.05]
        set column [lindex $rows end [karlatch::tables::column vth]]
        puts [format "check-vth %s: column %.4f V, extrapolated %.4f V" $device $column $extrapolated]
        karlatch::handcalc::within "$device vth (V)" $column $extrapolated 0.8 1.25
        return ok
    } -result ok
}

# The op vth of the kit's pfet must move one for one with an instance delvto
# step and against the current, so the column holds the model's threshold
# with the right sign. The body must raise it.
test check-vth-meaning {op vth of pfet_01v8_lvt follows delvto and the body} -body {
    set path {@m.x1.msky130_fd_pr__pfet_01v8_lvt}
    set output [spice_run vth_meaning tt 27 [join [list \
        "Vg g 0 -0.6" "Vd d 0 -0.05" \
        "X1 d g 0 0 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5" \
        ".control" "set num_threads=1" \
        "op" "let vth_0 = $path\[vth\]" "let id_0 = $path\[id\]" "print vth_0 id_0" \
        "alter $path\[delvto\]=0.1" "op" \
        "let vth_up = $path\[vth\]" "let id_up = $path\[id\]" \
        "print vth_up id_up" ".endc"] \n]]
    foreach name {vth_0 id_0 vth_up id_up} {
        set $name [karlatch::handcalc::figure $output $name]
    }
    set shift [expr {$vth_0 - $vth_up}]
    set table [table pfet_01v8_lvt tt]
    set flat [karlatch::tables::lookup $table vth 0.5 5 0 0.05 0.6]
    set body [karlatch::tables::lookup $table vth 0.5 5 0.2 0.05 0.6]
    puts [format "check-vth-meaning: vth %.4f V, %.4f V with delvto 0.1 V, id ratio %.3f, table %.4f V, %.4f V at VSB 0.2 V" \
        $vth_0 $vth_up [expr {abs($id_up / $id_0)}] $flat $body]
    karlatch::handcalc::within "vth shift (V)" $shift 0.1 0.99 1.01
    karlatch::handcalc::within "table against op vth" $flat $vth_0 0.99 1.01
    list [expr {abs($id_up) > abs($id_0)}] [expr {$body > $flat + 0.02}]
} -result {1 1}

# Each terminal is driven in turn; the imaginary part of a terminal current
# over 2 pi f is the capacitance the column must hold.
foreach {device polarity} {nfet_01v8_lvt 1 pfet_01v8_lvt -1} {
    test check-caps-$device "capacitance columns of $device against an AC run" -body {
        set output [spice_run caps_$device tt 27 [join [list \
            "Vg g 0 dc [expr {0.9 * $polarity}] ac 0" \
            "Vd d 0 dc [expr {0.6 * $polarity}] ac 0" \
            "Vs s 0 dc 0 ac 0" \
            "X1 d g s 0 sky130_fd_pr__$device w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58" \
            ".control" "set num_threads=1" \
            "alter vg ac=1" "ac lin 1 1e6 1e6" \
            "let cgg = -imag(i(vg))/(2*pi*1e6)*1e15" \
            "let cgd = imag(i(vd))/(2*pi*1e6)*1e15" \
            "let cgs = imag(i(vs))/(2*pi*1e6)*1e15" \
            "print cgg cgd cgs" \
            "alter vg ac=0" "alter vd ac=1" "ac lin 1 1e6 1e6" \
            "let cdd = -imag(i(vd))/(2*pi*1e6)*1e15" "print cdd" \
            "alter vd ac=0" "alter vs ac=1" "ac lin 1 1e6 1e6" \
            "let css = -imag(i(vs))/(2*pi*1e6)*1e15" "print css" \
            ".endc"] \n]]
        set table [table $device tt]
        foreach column {cgg cgs cgd cdd css} {
            set measured [karlatch::handcalc::figure $output $column]
            set tabulated [expr {5e15 * [karlatch::tables::lookup $table $column 0.5 5 0 0.6 0.9]}]
            puts [format "check-caps %s %s: ac %.3f fF, table %.3f fF, ratio %.3f" \
                $device $column $measured $tabulated [expr {$measured / $tabulated}]]
            karlatch::handcalc::within "$device $column (fF)" $measured $tabulated 0.9 1.1
        }
        return ok
    } -result ok
}

# The drain charge column against a fresh op run of a lone device, with the
# PMOS at mirrored voltages and so of opposite sign.
foreach {device polarity} {nfet_01v8_lvt 1 pfet_01v8_lvt -1} {
    test check-qd-$device "drain charge column of $device against an op run" -body {
        set output [spice_run qd_$device tt 27 [join [list \
            "Vg g 0 [expr {0.8 * $polarity}]" "Vd d 0 [expr {0.8 * $polarity}]" \
            "Vs s 0 [expr {0.2 * $polarity}]" \
            "X1 d g s 0 sky130_fd_pr__$device w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58" \
            ".control" "set num_threads=1" "op" \
            "let qd_fc = @m.x1.msky130_fd_pr__$device\[qd\] * 1e15" "print qd_fc" ".endc"] \n]]
        set measured [expr {$polarity * [karlatch::handcalc::figure $output qd_fc]}]
        set tabulated [expr {5e15 * [karlatch::tables::lookup [table $device tt] qd 0.5 5 0.2 0.6 0.6]}]
        puts [format "check-qd %s: op %.4f fC, table %.4f fC" $device $measured $tabulated]
        if {$measured * $tabulated <= 0} {
            error "$device qd: op $measured fC and table $tabulated fC differ in sign"
        }
        karlatch::handcalc::within "$device qd (fC)" [expr {abs($measured)}] [expr {abs($tabulated)}] 0.99 1.01
        return ok
    } -result ok
}

# The charge the model takes as drawn from fn by MINP of the shipped cell as
# its source falls from 0.5 V to 0.02 V, against a DC sweep of the source of a
# lone 30/0.5 device with four fingers.
test check-drawn {drawn charge of the input device against a source sweep} -body {
    set output [spice_run drawn tt 27 [join [list \
        "Vg g 0 0.6" "Vd d 0 1.2" "Vs s 0 0.5" \
        "X1 d g s 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=4" \
        ".control" "set num_threads=1" \
        "op" "let first_fc = @m.x1.msky130_fd_pr__nfet_01v8_lvt\[qd\] * 1e15" "print first_fc" \
        "alter vs dc=0.02" "op" "let last_fc = @m.x1.msky130_fd_pr__nfet_01v8_lvt\[qd\] * 1e15" \
        "print last_fc" ".endc"] \n]]
    set measured [expr {[karlatch::handcalc::figure $output first_fc] - [karlatch::handcalc::figure $output last_fc]}]
    set sizes [karlatch::schematic::read_sizes [file join $root design comparator sizes.tcl]]
    set context [dict create sizes $sizes tables [dict create nfet_01v8_lvt [table nfet_01v8_lvt tt]]]
    set modelled [expr {1e15 * [karlatch::model::drawn $context MINP 0.6 1.2 0.5 0.02]}]
    puts [format "check-drawn: op %.3f fC, model %.3f fC" $measured $modelled]
    karlatch::handcalc::within "drawn charge (fC)" $measured $modelled 0.9 1.1
    return ok
} -result ok

# Terminal derivatives of a lone device from currents 5 mV either side of
# the point, in the magnitude of the drain current.
proc derivative_deck {device polarity width length vgs vds extra} {
    set lines [list "Vg g 0 [expr {$vgs * $polarity}]" "Vd d 0 [expr {$vds * $polarity}]" \
        "X1 d g 0 0 sky130_fd_pr__$device w=$width l=$length $extra" \
        ".control" "set num_threads=1"]
    set index 0
    foreach {source value} [list vd [expr {$vds + 0.005}] vd [expr {$vds - 0.005}] \
            vd $vds vg [expr {$vgs + 0.005}] vg [expr {$vgs - 0.005}]] {
        lappend lines "alter $source dc=[expr {$value * $polarity}]" "op" \
            "let i$index = [expr {-$polarity}] * i(Vd)"
        incr index
    }
    lappend lines \
        "let gds_us = (op1.i0 - op2.i1) / 0.01 * 1e6 / $width" \
        "let gm_us = (op4.i3 - op5.i4) / 0.01 * 1e6 / $width" \
        "print gds_us gm_us" ".endc"
    return [join $lines \n]
}

# gm and gds in saturation at the point of check-id, 5/0.5, per um.
foreach {device polarity} {nfet_01v8_lvt 1 pfet_01v8_lvt -1} {
    test check-gm-gds-$device "gm and gds columns of $device against terminal derivatives" -body {
        set output [spice_run gm_gds_$device tt 27 \
            [derivative_deck $device $polarity 5 0.5 0.6 0.6 "ad=1.45 as=1.45 pd=10.58 ps=10.58"]]
        set table [table $device tt]
        foreach {column figure} {gm gm_us gds gds_us} {
            set measured [karlatch::handcalc::figure $output $figure]
            set tabulated [expr {1e6 * [karlatch::tables::lookup $table $column 0.5 5 0 0.6 0.6]}]
            puts [format "check-gm-gds %s %s: terminal %.4f uS/um, table %.4f uS/um, ratio %.3f" \
                $device $column $measured $tabulated [expr {$measured / $tabulated}]]
            karlatch::handcalc::within "$device $column (uS/um)" $measured $tabulated 0.9 1.1
        }
        return ok
    } -result ok
}

# gds at the release device's bias, 1/0.15 fully on at VDS 0.05 V. The op gds
# is that of the channel, and the kit's drain and source diffusion
# resistances (nrd and nrs of 0.14/w squares by default) lie outside it, so
# the terminal conductance is lower. With nrd and nrs set to 0 the two must
# agree.
foreach {case extra low high} {
    release ""              0.8  1.25
    channel "nrd=0 nrs=0"   0.99 1.01
} {
    test check-gds-$case "gds column at the release bias against terminal derivatives, $case" -body {
        set output [spice_run gds_$case tt 27 \
            [derivative_deck nfet_01v8_lvt 1 1 0.15 1.2 0.05 "ad=0.29 as=0.29 pd=2.58 ps=2.58 $extra"]]
        set measured [karlatch::handcalc::figure $output gds_us]
        set tabulated [expr {1e6 * [karlatch::tables::lookup [table nfet_01v8_lvt tt] gds 0.15 1 0 0.05 1.2]}]
        puts [format "check-gds-%s: terminal %.2f uS/um, table %.2f uS/um, ratio %.3f" \
            $case $measured $tabulated [expr {$measured / $tabulated}]]
        karlatch::handcalc::within "gds $case (uS/um)" $measured $tabulated $low $high
        return ok
    } -result ok
}

# The same lone-device deck as the standby test of handcalc.test: MTAIL2 at
# ff 125 C with the whole supply across it.
test check-off {off current of the table against the lone MTAIL2 run} -body {
    set output [spice_run off ff 125 {
        Vs s 0 1.2
        Vg g 0 1.2
        Vd d 0 0
        X1 d g s s sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2
        .control
        set num_threads=1
        op
        let ioff_ua = i(Vd)*1e6
        print ioff_ua
        .endc
    }]
    set measured [karlatch::handcalc::figure $output ioff_ua]
    set tabulated [expr {8e6 * [karlatch::tables::lookup [table pfet_01v8_lvt ff_hot] id 0.5 5 0 1.2 0]}]
    puts "check-off: lone $measured uA, table $tabulated uA"
    karlatch::handcalc::within "off current (uA)" $measured $tabulated 0.8 1.25
    return ok
} -result ok

cleanupTests
