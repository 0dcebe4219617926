# ------------------------------------------------------------------------------
# layout_nf.tcl  tail widths across finger counts, sizes checks
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require karlatch::extracted
package require karlatch::proof
package require karlatch::schematic
source [file join $root tests generate.tcl]

set failures 0

# Listed misses of this script, "layout_nf.tcl CASE reason" in tests/misses
set misses [karlatch::proof::misses tests/misses layout_nf.tcl]
set failed_cases {}

# ==============================================================================
# Helpers
# ==============================================================================

proc report {verdict message {name ""}} {
    if {$verdict eq "FAIL" && [dict exists $::misses $name]} {
        puts "MISS  $message (known miss: [dict get $::misses $name])"
        lappend ::failed_cases $name
        return
    }
    puts "$verdict  $message"
    if {$verdict eq "FAIL"} {
        incr ::failures
    }
}

# ==============================================================================
# Tail widths
# ==============================================================================

#   name        sizes file
foreach {name sizes} {
    nf1         sizes_tail_nf1
    nf3         sizes_tail_nf3
    nf6         sizes_tail_nf6
    design-nf4  sizes_design_tail1_nf4
} {
    set case   tests/cases/$sizes.tcl
    set folder build/layout_nf/$name
    if {![file exists $case]} {
        report FAIL "$name: $case is missing" $name
        continue
    }
    lassign [generate $case $folder] code output
    if {$code != 0 || ![file exists $folder/comparator.mag]} {
        report FAIL "$name: the generator failed: [string trim $output]" $name
        continue
    }

    write_reference $case $folder/reference.spice
    set handle [open $folder/extract.toml w]
    puts $handle "kind = \"analog\""
    puts $handle "kit = \"sky130\""
    puts $handle "\[library\]"
    puts $handle "cells = \[\"comparator\"\]"
    puts $handle "layout = \"$folder/{cell}.mag\""
    puts $handle "schematic = \"$folder/reference.spice\""
    close $handle
    if {[catch {
        exec signoff extract $folder/extract.toml comparator \
            --to $folder/extracted --out $folder/signoff >& $folder/extract.log
    }]} {
        report FAIL "$name: signoff extract failed, see $folder/extract.log" $name
        continue
    }
    set extracted $folder/extracted/comparator.spice
    if {![file exists $extracted]} {
        report FAIL "$name: $extracted is missing" $name
        continue
    }

    set expected [dict get [karlatch::schematic::read_sizes $case] MTAIL1 w]
    if {[catch {
        lassign [karlatch::extracted::tail_width $extracted] width count
        karlatch::extracted::width_check $expected $width $count
    } message]} {
        report FAIL "$name: $message" $name
    } else {
        report PASS "$name: MTAIL1 w $width in $count devices, sizes file $expected" $name
    }
}

# ==============================================================================
# Sizes file checks
# ==============================================================================

#   case                   device
foreach {case device} {
    sizes_without_minn     MINN
    sizes_garbled          MCKP
} {
    set path tests/cases/$case.tcl
    if {![file exists $path]} {
        report FAIL "$case: $path is missing"
        continue
    }
    lassign [generate $path build/layout_checks/$case] code output
    set named [expr {[string first $path $output] >= 0 && [string first $device $output] >= 0}]
    set summary "$case: exit $code, [lindex [split [string trim $output] \n] end]"
    if {$code > 0 && $named} {
        report PASS $summary
    } else {
        report FAIL $summary
    }
}

dict for {name reason} $misses {
    if {$name ni $failed_cases} {
        puts "layout_nf.tcl: $name is listed as a miss but did not fail"
    }
}

if {$failures > 0} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
