# ------------------------------------------------------------------------------
# tables.tcl  device tables from ngspice and their lookup
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval karlatch::tables {
    namespace export corners build load lookup at_gmid

    variable devices {
        nfet_01v8_lvt  {polarity n  lengths {0.15 0.25 0.35 0.5 0.75 1.0 1.5 2.0}}
        pfet_01v8_lvt  {polarity p  lengths {0.35 0.5 0.75 1.0 1.5 2.0}}
    }
    variable widths      {1 5}
    variable drains      {0.05 0.3 0.6 0.9 1.2}
    variable bodies      {0 0.2 0.4 0.6}
    variable gate_step   0.025
    variable gate_top    1.2

    # operating-point quantities saved from each device
    variable saved {id gm gds gmbs vth cgg cgso cgdo cgbo cdg csg cdd capbd css capbs qd}

    # columns of a table, all but the sweep axes per um of width
    variable columns {l w vsb vds vgs id gm gds gmb vth cgg cgs cgd cdd css cjd cjs qd}

    # qd is the intrinsic drain charge, without the overlap and the junction.
    # Drain and source diffusions of one finger as the kit's xschem symbols
    # draw them, so that cdd and css hold the junctions. cjd and cjs hold the
    # junction parts alone, for devices whose fingers share diffusions.
    variable diffusion 0.29
}

proc karlatch::tables::fail {message} {
    return -code error -errorcode KARLATCH $message
}

# Text of a file that must exist, what naming it in the message
proc karlatch::tables::slurp {file what} {
    if {![file readable $file]} {
        fail "no $what $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# Gate and drain sources of both polarities. PMOS devices keep their source
# at ground too, with gate and drain at mirrored voltages.
proc karlatch::tables::mirrored_sources {gate drain} {
    list "Vg  g  0 $gate" "Vd  d  0 $drain" "Egp gp 0 g 0 -1" "Edp dp 0 d 0 -1"
}

# Gate and drain nodes of a device of one polarity
proc karlatch::tables::terminals {polarity} {
    expr {$polarity eq "n" ? {g d} : {gp dp}}
}

# ==============================================================================
# Corners
# ==============================================================================

# The corners of a limits file as a dict of name to {process temp}.
proc karlatch::tables::corners {limits} {
    set text [slurp $limits "limits file"]

    set corners [dict create]
    foreach block [lrange [split [regsub -all {\[\[corner\]\]} $text \x01] \x01] 1 end] {
        set block [lindex [regexp -inline {^[^\[]*} $block] 0]
        set fields [dict create]
        foreach {line key value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)} $block] {
            dict set fields $key [string trim $value \"]
        }
        foreach key {name process temp} {
            if {![dict exists $fields $key]} {
                fail "$limits: a corner without $key"
            }
        }
        dict set corners [dict get $fields name] \
            [list [dict get $fields process] [dict get $fields temp]]
    }
    if {[dict size $corners] == 0} {
        fail "$limits: no corners"
    }
    return $corners
}

# ==============================================================================
# Deck
# ==============================================================================

# body node suffix of a source-body voltage, in tens of mV
proc karlatch::tables::body_tag {vsb} {
    return [expr {int(round($vsb * 10))}]
}

proc karlatch::tables::instance {polarity index width vsb} {
    return "x${polarity}${index}_w${width}_b[body_tag $vsb]"
}

proc karlatch::tables::model_path {device instance} {
    return "@m.$instance.msky130_fd_pr__$device"
}

# Every device of one process sits in one netlist. NMOS sources are at ground
# and PMOS sources too, with gate, drain and body at mirrored voltages.
proc karlatch::tables::deck {pdk process temps} {
    variable devices
    variable widths
    variable bodies
    variable drains
    variable saved
    variable gate_step
    variable gate_top
    variable diffusion

    set lines [list "* device tables, process $process" \
        ".lib $pdk/libs.tech/combined/sky130.lib.spice $process" \
        {*}[mirrored_sources 0 0.05]]
    foreach vsb $bodies {
        set tag [body_tag $vsb]
        lappend lines "Vbn$tag bn$tag 0 [expr {-$vsb}]" "Vbp$tag bp$tag 0 $vsb"
    }
    set vectors {}
    dict for {device spec} $devices {
        set polarity [dict get $spec polarity]
        lassign [terminals $polarity] gate drain
        set index 0
        foreach length [dict get $spec lengths] {
            foreach width $widths {
                foreach vsb $bodies {
                    set name [instance $polarity $index $width $vsb]
                    set body "b${polarity}[body_tag $vsb]"
                    set area [expr {$diffusion * $width}]
                    set perimeter [expr {2 * ($width + $diffusion)}]
                    lappend lines "$name $drain $gate 0 $body sky130_fd_pr__$device w=$width l=$length ad=$area as=$area pd=$perimeter ps=$perimeter"
                    foreach quantity $saved {
                        lappend vectors "[model_path $device $name]\[$quantity\]"
                    }
                }
            }
            incr index
        }
    }
    lappend lines ".save [join $vectors]"

    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=7"
    foreach temp $temps {
        lappend lines "option temp=$temp"
        foreach vds $drains {
            lappend lines "alter vd dc=$vds" "dc vg 0 $gate_top $gate_step" \
                "wrdata sweep_${temp}_$vds.txt all"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# ==============================================================================
# Sweep output
# ==============================================================================

# One wrdata file as a dict of vector name to list of values.
proc karlatch::tables::read_sweep {file} {
    set text [slurp $file "sweep output"]

    set lines [split [string trim $text] \n]
    set names [lindex $lines 0]
    if {[llength $names] < 2} {
        fail "$file: no vector names"
    }
    set values [dict create]
    foreach name $names {
        dict set values $name {}
    }
    set count 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            fail "$file: row [expr {$count + 1}] has [llength $line] values, not [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                fail "$file: row [expr {$count + 1}]: $name is not a number: $value"
            }
            dict lappend values $name $value
        }
        incr count
    }
    return $values
}

# Rows of one device and temperature from the sweep files of a run folder.
proc karlatch::tables::rows {folder device temp} {
    variable devices
    variable saved
    variable widths
    variable bodies
    variable drains
    variable gate_step
    variable gate_top

    set spec [dict get $devices $device]
    set polarity [dict get $spec polarity]
    set points [expr {int(round($gate_top / $gate_step)) + 1}]

    # a PMOS at mirrored voltages holds charge of the opposite sign
    set sign [expr {$polarity eq "p" ? -1 : 1}]
    set rows {}
    foreach vds $drains {
        set sweep [read_sweep [file join $folder sweep_${temp}_$vds.txt]]
        set index 0
        foreach length [dict get $spec lengths] {
            foreach width $widths {
                foreach vsb $bodies {
                    set path [model_path $device [instance $polarity $index $width $vsb]]
                    set quantity [dict create]
                    foreach name $saved {
                        set key "$path\[$name\]"
                        if {![dict exists $sweep $key]} {
                            fail "sweep_${temp}_$vds.txt: no vector $key"
                        }
                        set list [dict get $sweep $key]
                        if {[llength $list] != $points} {
                            fail "sweep_${temp}_$vds.txt: $key has [llength $list] points, not $points"
                        }
                        dict set quantity $name $list
                    }
                    for {set i 0} {$i < $points} {incr i} {
                        foreach name [dict keys $quantity] {
                            set $name [lindex [dict get $quantity $name] $i]
                        }
                        set vgs [format %.3f [expr {$i * $gate_step}]]
                        # The AC run of a lone device fixes these sums: BSIM4's
                        # op cgs and cgd are not the gate-source and gate-drain
                        # couplings, so they come from csg and cdg instead.
                        lappend rows [list $length $width $vsb $vds $vgs \
                            [expr {$id / $width}] \
                            [expr {$gm / $width}] \
                            [expr {$gds / $width}] \
                            [expr {$gmbs / $width}] \
                            [expr {abs($vth)}] \
                            [expr {($cgg + $cgso + $cgdo + $cgbo) / $width}] \
                            [expr {($cgso - $csg) / $width}] \
                            [expr {($cgdo - $cdg) / $width}] \
                            [expr {($cdd + $cgdo + $capbd) / $width}] \
                            [expr {($css + $cgso + $capbs) / $width}] \
                            [expr {$capbd / $width}] \
                            [expr {$capbs / $width}] \
                            [expr {$sign * $qd / $width}]]
                    }
                }
            }
            incr index
        }
    }
    return $rows
}

# ==============================================================================
# Build
# ==============================================================================

# Starts ngspice on a deck in its own folder and returns the pipe.
proc karlatch::tables::start {pdk folder process temps} {
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder sweep_*.txt] {
        file delete $old
    }
    file copy -force [file join $pdk libs.tech combined spinit] [file join $folder .spiceinit]
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel [deck $pdk $process $temps]
    close $channel
    set here [pwd]
    cd $folder
    set pipe [open |[list ngspice -b run.sp 2>@1] r]
    cd $here
    return $pipe
}

# Checks the log of a session: every temperature asked for was simulated.
proc karlatch::tables::check_log {log temps process} {
    foreach temp $temps {
        set wanted [format %.6f $temp]
        if {![regexp "Doing analysis at TEMP = $wanted" $log]} {
            fail "process $process: ngspice never simulated at $temp C"
        }
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|fatal|aborted} $line]} {
            fail "process $process: ngspice: [string trim $line]"
        }
    }
}

# Writes one table file per device and corner into folder. Returns the files.
proc karlatch::tables::build {pdk limits folder {only {}}} {
    variable devices
    variable columns

    set corners [corners $limits]
    if {$only ne ""} {
        foreach name $only {
            if {![dict exists $corners $name]} {
                fail "no corner $name in $limits"
            }
        }
        set corners [dict filter $corners script {name value} {expr {$name in $only}}]
    }
    if {![file isdirectory [file join $pdk libs.tech combined]]} {
        fail "no kit at $pdk"
    }

    # one session per process, all started at once
    set processes [dict create]
    dict for {name corner} $corners {
        lassign $corner process temp
        dict lappend processes $process $temp
    }
    set pipes [dict create]
    dict for {process temps} $processes {
        dict set pipes $process [start $pdk [file join $folder run_$process] $process $temps]
    }
    dict for {process pipe} $pipes {
        set log [read $pipe]
        if {[catch {close $pipe} message]} {
            fail "process $process: ngspice failed: $message"
        }
        set channel [open [file join $folder run_$process ngspice.log] w]
        puts -nonewline $channel $log
        close $channel
        check_log $log [dict get $processes $process] $process
    }

    set written {}
    dict for {name corner} $corners {
        lassign $corner process temp
        dict for {device spec} $devices {
            set rows [rows [file join $folder run_$process] $device $temp]
            set file [file join $folder ${device}_$name.tbl]
            write $file "karlatch tables from ngspice" $device $name $process $temp \
                "V um A/um S/um F/um" $columns $rows
            lappend written $file
        }
    }
    return $written
}

# One table file: a banner, the header lines, the rows with six digits and
# an end line that counts them.
proc karlatch::tables::write {file source device corner process temp units columns rows} {
    set channel [open $file w]
    puts $channel "# generated by $source, do not edit"
    puts $channel "device   $device"
    puts $channel "corner   $corner"
    puts $channel "process  $process"
    puts $channel "temp     $temp"
    puts $channel "units    $units"
    puts $channel "columns  $columns"
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.6g $value}] " "]
    }
    puts $channel "end      [llength $rows]"
    close $channel
}

# ==============================================================================
# Reading
# ==============================================================================

# Header and rows of a table file. The header lines (device, corner, process,
# temp, units) come back as a dict, every row must hold a number in each of
# the columns, and the end line must count the rows.
proc karlatch::tables::parse {file text columns} {
    set header [dict create]
    set lines {}
    set ended 0
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set key [lindex $line 0]
        if {$key in {device corner process temp units}} {
            dict set header $key [lrange $line 1 end]
            continue
        }
        if {$key eq "columns"} {
            if {[lrange $line 1 end] ne $columns} {
                fail "$file: columns [lrange $line 1 end], not $columns"
            }
            continue
        }
        if {$key eq "end"} {
            if {[lindex $line 1] != [llength $lines]} {
                fail "$file: truncated, [lindex $line 1] rows announced and [llength $lines] read"
            }
            set ended 1
            continue
        }
        if {[llength $line] != [llength $columns]} {
            fail "$file: unreadable row: $line"
        }
        foreach value $line {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                fail "$file: unreadable row: $line"
            }
        }
        lappend lines $line
    }
    if {!$ended} {
        fail "$file: truncated, no end line"
    }
    return [list $header $lines]
}

# A table file as a dict: device, corner, temp, columns and rows keyed by
# "l w vsb vds" with a list of rows in rising vgs.
proc karlatch::tables::load {folder device corner} {
    variable columns
    set file [file join $folder ${device}_$corner.tbl]
    if {![file readable $file]} {
        fail "no table of $device at corner $corner: $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    lassign [parse $file $text $columns] header lines
    set table [dict merge [dict create file $file curves [dict create]] $header]
    dict update table curves curves {
        foreach line $lines {
            dict lappend curves [lrange $line 0 3] [lrange $line 4 end]
        }
    }
    if {[dict get $table device] ne $device || [dict get $table corner] ne $corner} {
        fail "$file: holds [dict get $table device] at [dict get $table corner]"
    }
    return $table
}

# ==============================================================================
# Lookup
# ==============================================================================

proc karlatch::tables::axis {table position} {
    set values {}
    foreach key [dict keys [dict get $table curves]] {
        lappend values [lindex $key $position]
    }
    return [lsort -real -unique $values]
}

# The tabulated value nearest to a query, which must lie within the axis.
proc karlatch::tables::nearest {table quantity name position value} {
    set values [axis $table $position]
    set low  [lindex $values 0]
    set high [lindex $values end]
    if {![string is double -strict $value]} {
        fail "$quantity: $name is not a number: $value"
    }
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        fail "$quantity: $name $value outside the table's $low to $high"
    }
    set best $low
    foreach candidate $values {
        if {abs($candidate - $value) < abs($best - $value)} {
            set best $candidate
        }
    }
    return $best
}

proc karlatch::tables::curve {table quantity l w vsb vds} {
    set key [list [nearest $table $quantity l 0 $l] [nearest $table $quantity w 1 $w] \
        [nearest $table $quantity vsb 2 $vsb] [nearest $table $quantity vds 3 $vds]]
    return [dict get $table curves $key]
}

proc karlatch::tables::column {quantity} {
    variable columns
    set index [lsearch -exact [lrange $columns 4 end] $quantity]
    if {$index < 0} {
        fail "no column $quantity; columns are [lrange $columns 4 end]"
    }
    return $index
}

# A quantity at the nearest tabulated l, w, vsb and vds, linear in vgs.
proc karlatch::tables::lookup {table quantity l w vsb vds vgs} {
    set index [column $quantity]
    set rows [curve $table $quantity $l $w $vsb $vds]
    set low  [lindex $rows 0 0]
    set high [lindex $rows end 0]
    if {![string is double -strict $vgs]} {
        fail "$quantity: vgs is not a number: $vgs"
    }
    if {$vgs < $low - 1e-9 || $vgs > $high + 1e-9} {
        fail "$quantity: vgs $vgs outside the table's $low to $high"
    }
    for {set i 1} {$i < [llength $rows]} {incr i} {
        if {[lindex $rows $i 0] >= $vgs - 1e-12} {
            break
        }
    }
    set i [expr {min($i, [llength $rows] - 1)}]
    set x0 [lindex $rows $i-1 0]
    set x1 [lindex $rows $i 0]
    set y0 [lindex $rows $i-1 $index]
    set y1 [lindex $rows $i $index]
    return [expr {$y0 + ($y1 - $y0) * ($vgs - $x0) / ($x1 - $x0)}]
}

# The gate voltage at which gm/id equals gmid, on the falling side of the
# gm/id curve, from its peak up to the top of the sweep.
proc karlatch::tables::vgs_at_gmid {table l w vsb vds gmid} {
    set rows [curve $table gm/id $l $w $vsb $vds]
    set ratios {}
    foreach row $rows {
        lassign $row vgs id gm
        lappend ratios [expr {$id > 0 ? $gm / $id : 0.0}]
    }
    set peak 0
    for {set i 1} {$i < [llength $ratios]} {incr i} {
        if {[lindex $ratios $i] > [lindex $ratios $peak]} {
            set peak $i
        }
    }
    set top    [lindex $ratios $peak]
    set bottom [lindex $ratios end]
    if {![string is double -strict $gmid]} {
        fail "gm/id: not a number: $gmid"
    }
    if {$gmid > $top || $gmid < $bottom} {
        fail [format "gm/id: %s outside the table's %.3f to %.3f per V" $gmid $bottom $top]
    }
    for {set i [expr {$peak + 1}]} {$i < [llength $ratios]} {incr i} {
        if {[lindex $ratios $i] <= $gmid} {
            break
        }
    }
    if {$i == $peak + 1 && [lindex $ratios $peak] == $gmid} {
        return [lindex $rows $peak 0]
    }
    set x0 [lindex $rows $i-1 0]
    set x1 [lindex $rows $i 0]
    set y0 [lindex $ratios $i-1]
    set y1 [lindex $ratios $i]
    return [expr {$x0 + ($gmid - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
}

# A quantity at a given gm/id, in the manner of the gm/id kits.
proc karlatch::tables::at_gmid {table quantity l w vsb vds gmid} {
    set vgs [vgs_at_gmid $table $l $w $vsb $vds $gmid]
    return [lookup $table $quantity $l $w $vsb $vds $vgs]
}

# Threshold from the table's own id against vgs: the tangent at peak gm
# crosses zero current.
proc karlatch::tables::extrapolated_vth {table l w vsb vds} {
    set rows [curve $table vth $l $w $vsb $vds]
    set best [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 2] > [lindex $best 2]} {
            set best $row
        }
    }
    lassign $best vgs id gm
    return [expr {$vgs - $id / $gm}]
}

package provide karlatch::tables 0.1
