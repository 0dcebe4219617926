# ------------------------------------------------------------------------------
# layout_range.tcl  layout at the ends of the sizer's range
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require karlatch::extracted
package require karlatch::proof
package require karlatch::schematic
source [file join $root tests generate.tcl]

# Sets written by tests/cases/range/generate_sets.tcl
set cases {
    release_w0.42
    release_w2
    tail2_w4_l0.5
    tail2_w4_l1
    tail2_w16_l0.5
    tail2_w16_l1
    control_w2
    control_w16
    input_w15_nf2
    input_w15_nf8
    input_w60_nf2
    input_w60_nf8
    input_half_width
}
set design design/comparator/sizes.tcl

# Listed misses of this script, "layout_range.tcl CASE reason" in tests/misses
set misses [karlatch::proof::misses tests/misses layout_range.tcl]

set passed 0
set failed 0
set missed {}
set failed_cases {}

# Tools
if {![info exists env(PDK_ROOT)]
        || ![file exists $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]} {
    puts "FAIL  layout_range.tcl: no sky130A Magic setup under PDK_ROOT"
    exit 1
}
foreach tool {magic signoff} {
    if {[auto_execok $tool] eq ""} {
        puts "FAIL  layout_range.tcl: $tool is not on the path"
        exit 1
    }
}

# ==============================================================================
# Helpers
# ==============================================================================

# HARD is a failure that no listed miss covers, such as a missing file,
# tool or verdict
proc report {verdict name message} {
    if {$verdict eq "FAIL" && [dict exists $::misses $name]} {
        puts "MISS  $name: $message (known miss: [dict get $::misses $name])"
        lappend ::missed $name
        return
    }
    if {$verdict eq "PASS"} {
        puts "PASS  $name: $message"
        incr ::passed
    } else {
        puts "FAIL  $name: $message"
        lappend ::failed_cases $name
        incr ::failed
    }
}

proc same_size {entry other} {
    expr {[dict get $entry model] eq [dict get $other model]
        && [dict get $entry nf] == [dict get $other nf]
        && abs([dict get $entry w] - [dict get $other w]) < 1e-6
        && abs([dict get $entry l] - [dict get $other l]) < 1e-6}
}

proc last_line {text} {
    lindex [split [string trim $text] \n] end
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Configuration of one case for signoff run and signoff extract
proc write_config {folder} {
    set handle [open $folder/check.toml w]
    puts $handle "kind = \"analog\""
    puts $handle "kit  = \"sky130\""
    puts $handle ""
    puts $handle "\[library\]"
    puts $handle "cells     = \[\"comparator\"\]"
    puts $handle "layout    = \"$folder/{cell}.mag\""
    puts $handle "schematic = \"$folder/reference.spice\""
    close $handle
}

# PASS, or the failed checks; a missing verdict is an error
proc checks {folder} {
    catch {
        exec signoff run $folder/check.toml --only drc,lvs --out $folder/signoff -j 2 \
            >& $folder/check.log
    } message
    set output $message
    if {[file exists $folder/check.log]} {
        set output [read_file $folder/check.log]
    }
    set lines [split $output \n]
    set problems {}
    foreach check {drc lvs} {
        set index [lsearch -regexp $lines "^\\S+\\s+$check\\s"]
        if {$index < 0} {
            error "no $check verdict from signoff run: [last_line $output]"
        }
        set verdict [lindex $lines $index 0]
        if {$verdict ne "PASS"} {

            # first fail item printed under the check
            set detail ""
            foreach line [lrange $lines $index+1 end] {
                if {![string is space [string index $line 0]]} {
                    break
                }
                if {[string match fail* [string trim $line]]} {
                    set detail [string trim $line]
                    break
                }
            }
            lappend problems "$check $verdict $detail"
        }
    }
    if {$problems eq {}} {
        return PASS
    }
    return $problems
}

# Extracted devices grouped by the circuit device whose nets they share.
# Returns a dict of device to widths and lengths; a device on nets of no
# circuit device, or without w and l, is an error.
proc extracted_devices {path sizes} {
    set text [string map {"\n+" " "} [read_file $path]]
    set keys [dict create]
    foreach {device type drain gate source} $reference::circuit {
        set bulk [reference_net [expr {$type eq "nfet" ? "vss" : "vdd"}]]
        set key [list sky130_fd_pr__[dict get $sizes $device model] [reference_net $gate] $bulk \
            [lsort [list [reference_net $drain] [reference_net $source]]]]
        dict set keys $key $device
    }

    set found [dict create]
    foreach line [split $text \n] {
        if {![string match -nocase x* $line]} {
            continue
        }
        lassign $line name drain gate source bulk model
        set key [list $model $gate $bulk [lsort [list $drain $source]]]
        if {![dict exists $keys $key]} {
            error "$path: $name ($model, gate $gate, $drain to $source) is no device of the set"
        }
        set device [dict get $keys $key]
        set values [dict create]
        foreach parameter [lrange $line 6 end] {
            if {[regexp -nocase {^([wl])=(.*)$} $parameter -> letter value]} {
                if {![string is double -strict $value] || $value <= 0} {
                    error "$path: $name: $letter is not a positive number: $value"
                }
                dict set values [string tolower $letter] $value
            }
        }
        foreach letter {w l} {
            if {![dict exists $values $letter]} {
                error "$path: $name: no $letter"
            }
            dict lappend found $device [dict get $values $letter]
        }
    }
    return $found
}

# Every device of the set is extracted at its length and, summed over its
# fingers, within 1 % of its width
proc device_check {path sizes} {
    set found [extracted_devices $path $sizes]
    set summary [dict create]
    dict for {device entry} $sizes {
        if {![dict exists $found $device]} {
            error "$device is not in the extracted netlist"
        }
        set width 0.0
        set count 0
        foreach {w l} [dict get $found $device] {
            if {abs($l - [dict get $entry l]) > 1e-6} {
                error "$device: l $l against [dict get $entry l]"
            }
            set width [expr {$width + $w}]
            incr count
        }
        if {[catch {karlatch::extracted::width_check [dict get $entry w] $width $count} message]} {
            error "$device: $message"
        }
        dict set summary $device [list $width $count]
    }
    return $summary
}

# ==============================================================================
# Cases
# ==============================================================================

set design_sizes [karlatch::schematic::read_sizes $design]
foreach name $cases {
    set case   tests/cases/range/$name.tcl
    set folder build/layout_range/$name

    # A missing sizes file fails even where the case is a listed miss
    if {![file exists $case]} {
        report HARD $name "$case is missing"
        continue
    }
    if {[catch {karlatch::schematic::read_sizes $case} sizes]} {
        report HARD $name $sizes
        continue
    }

    lassign [generate $case $folder] code output
    if {$code != 0 || ![file exists $folder/comparator.mag]} {
        report FAIL $name "the generator exited $code: [last_line $output]"
        continue
    }

    write_reference $case $folder/reference.spice
    write_config $folder
    if {[catch {checks $folder} verdict]} {
        report HARD $name $verdict
        continue
    }
    if {$verdict ne "PASS"} {
        report FAIL $name "[join $verdict {; }], see $folder/check.log"
        continue
    }

    if {[catch {
        exec signoff extract $folder/check.toml comparator \
            --to $folder/extracted --out $folder/extract >& $folder/extract.log
    }]} {
        report HARD $name "signoff extract failed, see $folder/extract.log"
        continue
    }
    set extracted $folder/extracted/comparator.spice
    if {![file exists $extracted]} {
        report HARD $name "$extracted is missing"
        continue
    }
    if {[catch {device_check $extracted $sizes} summary]} {
        report FAIL $name $summary
        continue
    }

    set changed {}
    dict for {device entry} $sizes {
        if {![same_size $entry [dict get $design_sizes $device]]} {
            lassign [dict get $summary $device] width count
            lappend changed [format "%s w %.4g um in %d extracted device%s" \
                $device $width $count [expr {$count == 1 ? "" : "s"}]]
        }
    }
    report PASS $name "drc and lvs pass, [join $changed {, }]"
}

# ==============================================================================
# Summary
# ==============================================================================

dict for {name reason} $misses {
    if {$name ni $cases} {
        puts "layout_range.tcl: $name is listed as a miss but is no case"
    } elseif {$name ni $missed && $name ni $failed_cases} {
        puts "layout_range.tcl: $name is listed as a miss but did not fail"
    }
}
puts "layout_range.tcl: $passed passed, $failed failed, [llength $missed] known misses"
if {$failed > 0 || $passed + [llength $missed] == 0} {
    exit 1
}
