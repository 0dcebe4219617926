# ------------------------------------------------------------------------------
# noise.tcl  input-referred noise of the comparator
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require karlatch::tables
package require karlatch::offset
package require karlatch::window

namespace eval karlatch::noise {
    namespace export context figures static greatest judge_density judge_errors check

    variable boltzmann 1.380649e-23

    # common mode of the noise bench
    variable vcm 0.6

    # Near the trip point the balanced comparator decides only once the
    # latch has grown this input difference to VDD/2, and every source counts
    # until then. It is about the rms that the noise bench fits.
    variable decision 0.3e-3

    # Pairs and their devices. Reset and equaliser stand for the kT/C of fn
    # and fp when MRSTN and MRSTP open and of sn and sp when MEQ opens.
    variable pairs {
        input      {MINP MINN}
        switch     {MSWN MSWP}
        control    {MCN MCP}
        reset      {MRSTN MRSTP}
        equaliser  {MEQ}
        release    {MRP MRN}
        latch_n    {MLN1 MLN2}
        latch_p    {MLP1 MLP2}
    }

    # the paper's noise sources of eq. 17 as the project reads them
    variable paper {latch_p Mp2 release Mn3}

    # bands of the check
    variable density_band 1.3
    variable errors       3.0

    # noise tables: columns, and the frequency of the .noise runs, which
    # read the white channel generator alone
    variable columns   {l w vds vgs sid}
    variable frequency 1e9

    variable loaded       [dict create]
    variable noise_curves [dict create]
}

proc karlatch::noise::fail {message} {
    return -code error -errorcode {KARLATCH NOISE} "noise: $message"
}

proc karlatch::noise::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# ==============================================================================
# Context
# ==============================================================================

# Context of one corner at the noise bench's common mode, with the wiring of
# an extracted netlist when one is given, its temperature in kelvin, and the
# trajectory asked to keep its steps.
proc karlatch::noise::context {root corner {sizes {}} {netlist {}}} {
    variable vcm
    variable decision
    set limits [file join $root signoff comparator.limits.toml]
    set corners [karlatch::tables::corners $limits]
    if {![dict exists $corners $corner]} {
        fail "no corner $corner in $limits"
    }
    set temp [lindex [dict get $corners $corner] 1]
    if {![number $temp]} {
        fail "$limits: corner $corner: temp is not a number: $temp"
    }
    set context [karlatch::window::context $root $corner $vcm $sizes $netlist]
    foreach name {MRSTN MRSTP MINN MSWP MCP MRN MLN2 MLP2} {
        if {![dict exists $context sizes $name]} {
            fail "no device $name in the sizes"
        }
    }
    dict set context kelvin [expr {$temp + 273.15}]
    dict set context record 1
    dict set context follow [dict create dvin $decision plateau 0.0]
    foreach model {nfet_01v8_lvt pfet_01v8_lvt} {
        dict set context noise $model [load [file join $root build tables] $model $corner]
    }
    foreach name {MINP MSWN MCN MRSTN MRP MLN1 MLP1} {
        dict set context noise_curves $name [curves $context $name]
    }
    return $context
}

# ==============================================================================
# Noise tables
# ==============================================================================

# Every device of one process at VSB 0 in one netlist, as in the device
# tables. The drain currents of all NMOS and all PMOS are summed into one
# output at unit gain, so .noise reports each device's channel noise (its
# "id" generator) as its own current density. One .noise runs per drain and
# gate voltage of the device tables.
proc karlatch::noise::deck {pdk process temps} {
    variable frequency
    set devices $karlatch::tables::devices
    set widths $karlatch::tables::widths
    set drains $karlatch::tables::drains
    set gates {}
    set count [expr {int(round($karlatch::tables::gate_top / $karlatch::tables::gate_step))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend gates [format %.3f [expr {$k * $karlatch::tables::gate_step}]]
    }

    set lines [list "* noise tables, process $process" \
        ".lib $pdk/libs.tech/combined/sky130.lib.spice $process" \
        "Vg  g   0 0 ac 1" "Vd  d   0 0.05" "Egp gp  0 g 0 -1" "Vsp dp  dpx 0" \
        "Edp dpx 0 d 0 -1" "Hn  on  0 Vd 1" "Hp  out on Vsp 1"]
    set vectors {}
    dict for {device spec} $devices {
        set polarity [dict get $spec polarity]
        lassign [karlatch::tables::terminals $polarity] gate drain
        set index 0
        foreach length [dict get $spec lengths] {
            foreach width $widths {
                set name [karlatch::tables::instance $polarity $index $width 0]
                set area [expr {$karlatch::tables::diffusion * $width}]
                set perimeter [expr {2 * ($width + $karlatch::tables::diffusion)}]
                lappend lines "$name $drain $gate 0 0 sky130_fd_pr__$device w=$width l=$length ad=$area as=$area pd=$perimeter ps=$perimeter"
                lappend vectors [vector $device $name]
            }
            incr index
        }
    }

    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "set appendwrite" "option numdgt=7"
    foreach temp $temps {
        lappend lines "option temp=$temp"
        foreach vds $drains {
            lappend lines "alter vd dc=$vds"
            foreach vgs $gates {
                lappend lines "alter vg dc=$vgs" "noise v(out) vg lin 1 $frequency $frequency 1" \
                    "wrdata noise_${temp}_$vds.txt [join $vectors]" "setplot const" "destroy all"
            }
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc karlatch::noise::vector {device instance} {
    return "onoise.m.$instance.msky130_fd_pr__$device.id"
}

# Blocks of one appended wrdata file: per gate voltage, the density of
# every vector, in the order of the gates.
proc karlatch::noise::read_blocks {file vectors count} {
    set text [karlatch::tables::slurp $file "noise output"]
    set lines [split [string trim $text] \n]
    if {[llength $lines] != 2 * $count} {
        fail "$file: [llength $lines] lines, expected [expr {2 * $count}]"
    }
    set blocks {}
    foreach {header values} $lines {
        if {[lrange $header 1 end] ne $vectors} {
            fail "$file: unexpected vectors: [string range $header 0 80]"
        }
        if {[llength $values] != [llength $header]} {
            fail "$file: a row of [llength $values] values under [llength $header] names"
        }
        foreach value [lrange $values 1 end] {
            if {![number $value] || $value < 0} {
                fail "$file: not a density: $value"
            }
        }
        lappend blocks [lrange $values 1 end]
    }
    return $blocks
}

# Writes one noise table per device and corner into folder, each row the
# one-sided channel current density per um of width, A^2/Hz/um, at VSB 0.
# Returns the files.
proc karlatch::noise::tables {pdk limits folder} {
    variable columns
    set corners [karlatch::tables::corners $limits]
    if {![file isdirectory [file join $pdk libs.tech combined]]} {
        fail "no kit at $pdk"
    }
    set processes [dict create]
    dict for {name corner} $corners {
        lassign $corner process temp
        dict lappend processes $process $temp
    }

    # one session per process, all started at once
    set pipes [dict create]
    dict for {process temps} $processes {
        set run [file join $folder noise_$process]
        file mkdir $run
        foreach old [glob -nocomplain -directory $run noise_*.txt] {
            file delete $old
        }
        file copy -force [file join $pdk libs.tech combined spinit] [file join $run .spiceinit]
        set channel [open [file join $run run.sp] w]
        puts -nonewline $channel [deck $pdk $process $temps]
        close $channel
        set here [pwd]
        cd $run
        dict set pipes $process [open |[list ngspice -b run.sp 2>@1] r]
        cd $here
    }
    dict for {process pipe} $pipes {
        set log [read $pipe]
        if {[catch {close $pipe} message]} {
            fail "process $process: ngspice failed: $message"
        }
        set channel [open [file join $folder noise_$process ngspice.log] w]
        puts -nonewline $channel $log
        close $channel
        karlatch::tables::check_log $log [dict get $processes $process] $process
    }

    set gates [expr {int(round($karlatch::tables::gate_top / $karlatch::tables::gate_step)) + 1}]
    set written {}
    dict for {name corner} $corners {
        lassign $corner process temp
        set run [file join $folder noise_$process]
        set vectors {}
        set places {}
        dict for {device spec} $karlatch::tables::devices {
            set index 0
            foreach length [dict get $spec lengths] {
                foreach width $karlatch::tables::widths {
                    set instance [karlatch::tables::instance [dict get $spec polarity] $index $width 0]
                    lappend vectors [vector $device $instance]
                    lappend places [list $device $length $width]
                }
                incr index
            }
        }
        set rows [dict create]
        foreach vds $karlatch::tables::drains {
            set blocks [read_blocks [file join $run noise_${temp}_$vds.txt] $vectors $gates]
            foreach block $blocks k [lsearch -all [lrepeat $gates x] x] {
                set vgs [format %.3f [expr {$k * $karlatch::tables::gate_step}]]
                foreach value $block place $places {
                    lassign $place device length width
                    dict lappend rows $device [list $length $width $vds $vgs \
                        [expr {$value * $value / $width}]]
                }
            }
        }
        dict for {device spec} $karlatch::tables::devices {
            set file [file join $folder noise_${device}_$name.tbl]
            karlatch::tables::write $file "karlatch noise-tables from ngspice .noise" $device $name \
                $process $temp "V um A^2/Hz/um" $columns [dict get $rows $device]
            lappend written $file
        }
    }
    return $written
}

# A noise table as a dict: file, device, corner, temp and curves keyed by
# "l w vds" with the densities in rising vgs on the gate grid from 0. It is
# read once per process, and again when the file has been rewritten.
proc karlatch::noise::load {folder device corner} {
    variable columns
    variable loaded
    set file [file join $folder noise_${device}_$corner.tbl]
    if {![file readable $file]} {
        fail "no noise table of $device at corner $corner: $file"
    }
    set key [list $file [file mtime $file] [file size $file]]
    if {[dict exists $loaded $key]} {
        return [dict get $loaded $key]
    }
    set text [karlatch::tables::slurp $file "noise table"]
    if {[catch {karlatch::tables::parse $file $text $columns} parsed]} {
        fail $parsed
    }
    lassign $parsed header lines
    set table [dict merge [dict create file $file stamp [lrange $key 1 2] curves [dict create]] $header]
    set step $karlatch::tables::gate_step
    foreach line $lines {
        lassign $line l w vds vgs sid
        set curve [list $l $w $vds]
        set index [expr {[dict exists $table curves $curve] ? [llength [dict get $table curves $curve]] : 0}]
        if {abs($vgs - $index * $step) > 1e-6 || $sid < 0} {
            fail "$file: unreadable row: $line"
        }
        dict update table curves curves {
            dict lappend curves $curve $sid
        }
    }
    foreach name {device corner} value [list $device $corner] {
        if {![dict exists $table $name] || [dict get $table $name] ne $value} {
            fail "$file: not the noise table of $device at $corner"
        }
    }
    set lengths [llength [lsort -unique [lmap curve [dict values [dict get $table curves]] {llength $curve}]]]
    if {$lengths != 1} {
        fail "$file: curves of different lengths"
    }
    dict set loaded $key $table
    return $table
}

# Channel density of a device of the sizes over its g_m + g_ds, along the
# gate grid at each drain voltage of its noise table, both at VSB 0:
# {drains factors}. The width cancels.
proc karlatch::noise::curves {context name} {
    variable noise_curves
    set entry [dict get $context sizes $name]
    set device [dict get $context devices $name]
    set table [dict get $context noise [dict get $entry model]]
    set column [karlatch::model::width_column $table [expr {[dict get $entry w] / double([dict get $entry nf])}]]
    set length [karlatch::tables::nearest $table noise l 0 [dict get $entry l]]
    set key [list [dict get $table file] [dict get $table stamp] $length $column [lindex $device 3]]
    if {[dict exists $noise_curves $key]} {
        return [dict get $noise_curves $key]
    }
    lassign [lindex $device 0] drains bodies start step count signal
    if {[karlatch::tables::axis $table 2] ne $drains} {
        fail "[dict get $table file]: drain voltages differ from the device table's"
    }
    set factors {}
    foreach drain $drains rows [lindex $signal 0] {
        set densities [dict get $table curves [list $length $column $drain]]
        if {[llength $densities] != $count} {
            fail "[dict get $table file]: [llength $densities] gate voltages, the device table has $count"
        }
        set conductances [lmap row $rows {expr {[lindex $row 1] + [lindex $row 2]}}]
        lappend conductances [expr {[lindex $rows end 5] + [lindex $rows end 6]}]
        lappend factors [lmap density $densities conductance $conductances {
            expr {$conductance > 0 ? $density / $conductance : 0.0}
        }]
    }
    set result [list $drains $factors]
    dict set noise_curves $key $result
    return $result
}

# One-sided channel current density of a device, A^2/Hz, at VGS and VDS
# with its g_m and g_ds there. The density over g_m + g_ds is read from the
# noise table at VSB 0, from 0.05 V of drain voltage up.
proc karlatch::noise::density {context name vgs vds gm gds} {
    lassign [dict get $context noise_curves $name] drains factors
    set step $karlatch::tables::gate_step
    set read [expr {max($vds, [lindex $drains 0])}]
    set d1 1
    set last [expr {[llength $drains] - 1}]
    while {$d1 < $last && [lindex $drains $d1] < $read} {incr d1}
    set d0 [expr {$d1 - 1}]
    set bottom [lindex $drains $d0]
    set p [expr {min(1.0, max(0.0, ($read - $bottom) / ([lindex $drains $d1] - $bottom)))}]
    set curve0 [lindex $factors $d0]
    set curve1 [lindex $factors $d1]
    set x [expr {max(0.0, min([llength $curve0] - 1, $vgs / $step))}]
    set i [expr {min([llength $curve0] - 2, int($x))}]
    set u [expr {$x - $i}]
    set low [expr {(1 - $p) * [lindex $curve0 $i] + $p * [lindex $curve1 $i]}]
    set high [expr {(1 - $p) * [lindex $curve0 $i+1] + $p * [lindex $curve1 $i+1]}]
    return [expr {($low + $u * ($high - $low)) * ($gm + $gds)}]
}

# ==============================================================================
# Static preamp
# ==============================================================================

# The voltage at which the current of a sampled line of bias reaches a
# value, linear between its samples. The current must rise along the line,
# and beyond either end that end is returned.
proc karlatch::noise::inverse {line current} {
    lassign $line span step values
    set count [expr {[llength $values] / 3}]
    if {$current <= [lindex $values 0]} {
        return 0.0
    }
    if {$current >= [lindex $values end-2]} {
        return $span
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $values [expr {3 * $middle}]] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set i0 [lindex $values [expr {3 * $low}]]
    set i1 [lindex $values [expr {3 * $high}]]
    return [expr {($low + ($current - $i0) / ($i1 - $i0)) * $step}]
}

# The first stage with CLK high, fn and fp held halfway between VDD and the
# threshold of MRP, and both inputs at the common mode, as the noise bench
# holds it. Returns the bias, the input-referred density of the difference
# in V^2/Hz and each pair's part of it.
proc karlatch::noise::static {context} {
    dict with context {}
    set input [dict get $devices MINP]
    set switch [dict get $devices MSWN]
    set control [dict get $devices MCN]
    set reset [dict get $devices MRSTN]
    set reach [lindex $input 0 1 end]
    set half [expr {$vdd / 2}]
    set threshold [karlatch::offset::charge [dict get $devices MRP] vth $half $half 0]
    set held [expr {($vdd + $threshold) / 2}]

    # the source node where the switch carries what the input device does,
    # with the tail node where MTAIL1 carries both branches
    set tail_line [dict get $lines tail]
    set balance [list apply {{input switch line vcm held reach sn} {
        set body [expr {min($reach, $sn)}]
        set current [lindex [karlatch::offset::figures $input [expr {max(0.0, $vcm - $sn)}] \
            [expr {$held - $sn}] $body] 0]
        set vt [expr {min($sn, [karlatch::noise::inverse $line [expr {2 * $current}]])}]
        set below [lindex [karlatch::offset::figures $switch [expr {$held - $vt}] \
            [expr {$sn - $vt}] [expr {min($reach, $vt)}]] 0]
        expr {$below - $current}
    }} $input $switch $tail_line $vcm $held $reach]
    set top [expr {min($vcm, $reach)}]
    set sn [karlatch::model::solve $balance 0.0 $top 20]
    if {$sn > $top - 1e-3} {
        fail [format "the source of MINP sits at the tables' %.2f V reach in the static preamp" $top]
    }

    lassign [karlatch::offset::figures $input [expr {$vcm - $sn}] [expr {$held - $sn}] \
        [expr {min($reach, $sn)}]] current gm_in gds_in gmb_in
    set vt [expr {min($sn, [inverse $tail_line [expr {2 * $current}]])}]
    lassign [karlatch::offset::figures $switch [expr {$held - $vt}] [expr {$sn - $vt}] \
        [expr {min($reach, $vt)}]] current_sw gm_sw gds_sw
    set drop [expr {$vdd - $held}]
    lassign [karlatch::offset::figures $control $drop $drop 0] current_c gm_c gds_c
    lassign [karlatch::offset::figures $reset 0 $drop 0] current_r gm_r gds_r
    if {$gm_in <= 0 || $gds_sw <= 0} {
        fail "static preamp: MINP has no gm or MSWN no gds"
    }

    # Half circuit of the difference: the switch is a conductance to the
    # tail, which carries no difference, and fn is held. The input device
    # is degenerated by the switch, so each source is referred through the
    # same fraction as the input.
    set g_in [expr {$gm_in + $gmb_in + $gds_in}]
    set through [expr {$gm_in * $gds_sw / ($g_in + $gds_sw)}]
    set noise_in [density $context MINP [expr {$vcm - $sn}] [expr {$held - $sn}] $gm_in $gds_in]
    set noise_sw [density $context MSWN [expr {$held - $vt}] [expr {$sn - $vt}] $gm_sw $gds_sw]
    set noise_c [density $context MCN $drop $drop $gm_c $gds_c]
    set noise_r [density $context MRSTN 0 $drop $gm_r $gds_r]
    set parts [dict create \
        input [expr {$noise_in / ($gm_in * $gm_in)}] \
        switch [expr {$noise_sw * pow($g_in / ($gds_sw * $gm_in), 2)}] \
        control [expr {$noise_c / ($through * $through)}] \
        reset [expr {$noise_r / ($through * $through)}]]
    set density 0.0
    dict for {pair value} $parts {
        dict set parts $pair [expr {2 * $value}]
        set density [expr {$density + 2 * $value}]
    }
    return [dict create held $held threshold $threshold source $sn tail $vt current $current \
        gm $gm_in transconductance $through density $density parts $parts \
        density_nv [expr {sqrt($density) * 1e9}]]
}

# ==============================================================================
# Backward sweep
# ==============================================================================

# Weights of the steps of a trajectory: how much lp - ln at the end moves
# for a unit current held over one step into the fn - fp difference (x),
# the sn - sp difference (z) and the lp - ln difference (y), and for a unit
# difference at the start of the step. The sweep runs the forward steps of
# karlatch::offset::trajectory backwards, so the weights agree with its
# responses to the last rounding.
proc karlatch::noise::weights {steps} {
    set lx 0.0
    set lz 0.0
    set ly 1.0
    set result {}
    for {set k [expr {[llength $steps] - 1}]} {$k >= 0} {incr k -1} {
        lassign [lindex $steps $k] t dt held decay hold keep a11 a12 a21 a22 \
            m11 m12 m21 m22 rise lead c_d r_gm
        set c [expr {$r_gm * $lead / (2 * $c_d)}]
        if {$held} {
            set i11 [expr {1.0 / $m11}]
            set i12 0.0
            set i21 0.0
            set i22 0.0
            set p11 [expr {($decay + $keep * $a11) / $m11}]
            set p12 0.0
            set p21 0.0
            set p22 0.0
        } else {
            set determinant [expr {$m11 * $m22 - $m12 * $m21}]
            set i11 [expr {$m22 / $determinant}]
            set i12 [expr {-$m12 / $determinant}]
            set i21 [expr {-$m21 / $determinant}]
            set i22 [expr {$m11 / $determinant}]
            set r11 [expr {$decay + $keep * $a11}]
            set r12 [expr {$keep * $a12}]
            set r21 [expr {$keep * $a21}]
            set r22 [expr {$hold + $keep * $a22}]
            set p11 [expr {$i11 * $r11 + $i12 * $r21}]
            set p12 [expr {$i11 * $r12 + $i12 * $r22}]
            set p21 [expr {$i21 * $r11 + $i22 * $r21}]
            set p22 [expr {$i21 * $r12 + $i22 * $r22}]
        }
        set gx [expr {($lx + $ly * $c) * $i11 + $lz * $i21}]
        set gz [expr {($lx + $ly * $c) * $i12 + $lz * $i22}]
        set gy [expr {$ly * $lead / $c_d}]
        set nx [expr {$lx * $p11 + $lz * $p21 + $ly * $c * (1 + $p11)}]
        set nz [expr {$lx * $p12 + $lz * $p22 + $ly * $c * $p12}]
        set ly [expr {$ly * $rise}]
        set lx $nx
        set lz $nz
        lappend result [list $gx $gz $gy $lx $lz $ly]
    }
    return [lreverse $result]
}

# Channel densities of MINP, MSWN, MCN, MRP, MLN1 and MLP1 at the balanced
# nodes of one step, at the biases and with the g_m and g_ds that the
# trajectory read them at.
proc karlatch::noise::step_densities {context step} {
    lassign [lrange $step 23 34] gm_i gds_i gm_s gds_s gm_c gds_c gm_r gds_r gm_ln gds_ln gm_lp gds_lp
    lassign [lrange $step 38 42] fn sn vt l top
    set vdd [dict get $context vdd]
    set vcm [dict get $context vcm]
    lassign [lindex [dict get $context devices MINP] 0] drains bodies start step_v count
    set gate_top [expr {$start + ($count - 1) * $step_v}]
    set drain_top [lindex $drains end]
    set high [expr {min($fn, $vdd)}]
    set fall [expr {max(0.0, $vdd - $fn)}]
    set up [expr {min($gate_top, max(0.0, $top - $l))}]
    list \
        [density $context MINP [expr {min($gate_top, max(0.0, $vcm - $sn))}] \
            [expr {min($drain_top, max(0.0, $fn - $sn))}] $gm_i $gds_i] \
        [density $context MSWN [expr {min($gate_top, max(0.0, $high - $vt))}] \
            [expr {max(0.0, $sn - $vt)}] $gm_s $gds_s] \
        [density $context MCN $fall $fall $gm_c $gds_c] \
        [density $context MRP $high $l $gm_r $gds_r] \
        [density $context MLN1 $l $l $gm_ln $gds_ln] \
        [density $context MLP1 $up $up $gm_lp $gds_lp]
}

# ==============================================================================
# Figures
# ==============================================================================

# Variance of lp - ln at the end from both devices of each pair of the
# first stage and the latch, given the steps, their weights and the channel
# densities of one device of each pair at every step (input, switch,
# control, release, latch_n, latch_p). A current averaged over a step of dt
# has the variance S/(2 dt). Also returns the response to 1 V of input
# (gain) and its sum of squared weights (white).
proc karlatch::noise::integrate {steps weights densities} {
    set names {input switch control release latch_n latch_p}
    set variance [dict create]
    foreach pair $names {
        dict set variance $pair 0.0
    }
    set gain 0.0
    set white 0.0
    foreach step $steps weight $weights noise $densities {
        set dt [lindex $step 1]
        set in_gm [lindex $step 18]
        lassign $weight gx gz gy
        set input [expr {$gx - $gz}]
        set gain [expr {$gain + $input * $in_gm}]
        set white [expr {$white + $input * $input * $in_gm * $in_gm / (2 * $dt)}]
        foreach pair $names weight [list $input $gz $gx $gy $gy $gy] value $noise {
            dict set variance $pair [expr {[dict get $variance $pair] + $weight * $weight * $value / $dt}]
        }
    }
    if {$gain <= 0} {
        fail "the input leaves no difference at the latch outputs"
    }
    return [dict create variance $variance gain $gain white $white]
}

# Fraction of the total of each entry of a dict of variances.
proc karlatch::noise::shares {variances} {
    set total 0.0
    dict for {name value} $variances {
        if {![number $value] || $value < 0} {
            fail "$name: not a variance: $value"
        }
        set total [expr {$total + $value}]
    }
    if {$total <= 0} {
        fail "no variance to share"
    }
    dict map {name value} $variances {expr {$value / $total}}
}

# Key of the largest value of a dict. Ties go to the key listed first.
proc karlatch::noise::greatest {values} {
    set found {}
    dict for {key value} $values {
        if {![number $value]} {
            fail "$key: not a number: $value"
        }
        if {$found eq "" || $value > $largest} {
            set found $key
            set largest $value
        }
    }
    if {$found eq ""} {
        fail "nothing to rank"
    }
    return $found
}

# Input-referred noise of one corner: the static preamp's density, the
# variance of each pair from the clock edge until the decision, the total,
# and the sigma that the noise bench's white input of the model's density
# would give through the same weights.
proc karlatch::noise::figures {context} {
    variable boltzmann
    variable pairs
    set static [static $context]
    set path [karlatch::offset::trajectory $context]
    if {![dict exists $path record]} {
        fail "the trajectory kept no steps"
    }
    set steps [dict get $path record]
    if {[llength $steps] == 0 || [dict get $path decided] eq ""} {
        fail [format "the latch does not decide %.2f mV within the trajectory" \
            [expr {[dict get $context follow dvin] * 1e3}]]
    }
    set kt [expr {$boltzmann * [dict get $context kelvin]}]
    set weights [weights $steps]
    set densities [lmap step $steps {step_densities $context $step}]
    set integrated [integrate $steps $weights $densities]
    set gain [dict get $integrated gain]
    set variance [dict merge [dict create reset 0.0 equaliser 0.0] [dict get $integrated variance]]

    # kT/C of each difference as the devices that hold it let go: fn and fp
    # at the clock edge, lp and ln, which MRP and MRN hold then, and sn and
    # sp when MEQ opens
    set first [lindex $steps 0]
    lassign [lindex $weights 0] gx gz gy lx lz ly
    dict set variance reset [expr {$lx * $lx * 2 * $kt / [lindex $first 35]}]
    dict set variance release [expr {[dict get $variance release] + $ly * $ly * 2 * $kt / [lindex $first 16]}]
    if {[dict exists $context devices MEQ]} {
        foreach step $steps weight $weights {
            if {![lindex $step 2]} {
                set lz [lindex $weight 4]
                dict set variance equaliser [expr {$lz * $lz * 2 * $kt / [lindex $step 36]}]
                break
            }
        }
    }

    # referred to the input, in the order of the pairs
    set referred [dict create]
    foreach pair [dict keys $pairs] {
        dict set referred $pair [expr {[dict get $variance $pair] / ($gain * $gain)}]
    }
    set total [tcl::mathop::+ {*}[dict values $referred]]

    # the bench's picture: a white input of the static density
    set window [expr {$gain * $gain / (2 * [dict get $integrated white])}]
    set bench [expr {sqrt([dict get $static density] / (2 * $window))}]

    set output [expr {[dict get $variance latch_p] + [dict get $variance release]}]
    return [dict create static $static variance $referred shares [shares $referred] \
        greatest [greatest $referred] total $total rms_mv [expr {sqrt($total) * 1e3}] \
        bench_mv [expr {$bench * 1e3}] window $window gain $gain \
        eq17_mv [expr {sqrt($output) / $gain * 1e3}] \
        decided [dict get $path decided] steps [llength $steps]]
}

# ==============================================================================
# Benches
# ==============================================================================

# A figure that a log prints once as "name = value", a positive number.
proc karlatch::noise::printed {log name} {
    set text [karlatch::tables::slurp $log "noise bench log"]
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
    if {[llength $values] != 2} {
        fail "$log: [expr {[llength $values] / 2}] lines of $name, expected one"
    }
    set value [lindex $values 1]
    if {![number $value] || $value <= 0} {
        fail "$log: $name is not a positive number: $value"
    }
    return $value
}

# Figures of the noise bench at every corner of a spec folder: the density
# and window of the run log, and the fitted sigma and its standard error of
# the post log.
proc karlatch::noise::bench {spec corners} {
    set found [dict create]
    foreach corner $corners {
        set folder [file join $spec noise $corner]
        if {![file isdirectory $folder]} {
            fail "no noise run at $corner: $folder"
        }
        set run [file join $folder run.log]
        set post [file join $folder post.log]
        dict set found $corner [dict create \
            density_nv [printed $run density_nv] window_ps [printed $run window_ps] \
            noise_mv [printed $post noise_mv] noise_se_mv [printed $post noise_se_mv]]
    }
    return $found
}

# ==============================================================================
# Judges
# ==============================================================================

# A model density against the bench's within a factor either way.
proc karlatch::noise::judge_density {model bench band} {
    foreach {name value} [list model $model bench $bench] {
        if {![number $value] || $value <= 0} {
            fail "$name density is not a positive number: $value"
        }
    }
    set ratio [expr {double($bench) / $model}]
    return [expr {max($ratio, 1.0 / $ratio) <= $band * (1 + 1e-12)}]
}

# A model sigma against the bench's within a number of the bench's
# standard errors.
proc karlatch::noise::judge_errors {model bench error errors} {
    foreach {name value} [list model $model bench $bench "standard error" $error] {
        if {![number $value] || $value <= 0} {
            fail "$name is not a positive number: $value"
        }
    }
    return [expr {abs($model - $bench) <= $errors * $error * (1 + 1e-12)}]
}

# ==============================================================================
# Check
# ==============================================================================

# Model against the noise bench of a spec folder, run on the schematic or on
# an extracted netlist whose wiring the model then reads. Returns a list of
# cases, each a dict of name, figure, unit, model, bench and passed.
# The schematic check runs the bench with trrandom, which repeats with the
# seed, so its sigma gates. The sign-off run's trnoise draws new noise on every
# run, so the extracted sigma is a score.
proc karlatch::noise::scored {mode figure} {
    expr {$mode eq "extracted" && $figure eq "sigma"}
}

proc karlatch::noise::check {root mode netlist spec} {
    variable density_band
    variable errors
    if {$mode ni {schematic extracted}} {
        fail "mode $mode is neither schematic nor extracted"
    }
    foreach {name path} [list netlist $netlist "spec folder" $spec] {
        if {$path eq "" || ![file exists $path]} {
            fail "no $name: $path"
        }
    }
    set limits [file join $root signoff comparator.limits.toml]
    set corners [dict keys [karlatch::tables::corners $limits]]
    if {"tt" ni $corners} {
        fail "$limits: no corner tt"
    }
    set measured [bench $spec $corners]
    set wired [expr {$mode eq "extracted" ? [file normalize $netlist] : {}}]

    set cases {}
    foreach corner $corners {
        set model [figures [context $root $corner {} $wired]]
        set density [dict get $model static density_nv]
        dict with measured $corner {}
        if {$corner eq "tt"} {
            lappend cases [dict create name "$mode-tt-density" figure density unit nV \
                score [scored $mode density] \
                model $density bench $density_nv \
                passed [judge_density $density $density_nv $density_band] \
                margins [format "static preamp held at %.1f mV, ratio %.3f, band %.1fx" \
                    [expr {[dict get $model static held] * 1e3}] [expr {$density_nv / $density}] \
                    $density_band]]
        }
        set sigma [dict get $model bench_mv]
        lappend cases [dict create name "$mode-$corner-sigma" figure sigma unit mV \
            model $sigma bench $noise_mv passed [judge_errors $sigma $noise_mv $noise_se_mv $errors] \
            score [scored $mode sigma] \
            margins [format "fit +/- %.3f mV, %+.2f standard errors; model total %.3f mV; density %.2f / %.2f nV; window %.0f / %.0f ps" \
                $noise_se_mv [expr {($sigma - $noise_mv) / $noise_se_mv}] [dict get $model rms_mv] \
                $density $density_nv [expr {[dict get $model window] * 1e12}] $window_ps]]
    }
    return $cases
}

package provide karlatch::noise 0.1
