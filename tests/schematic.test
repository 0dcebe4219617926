# ------------------------------------------------------------------------------
# schematic.test  tests of the schematic size writer
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases]
lappend auto_path [file join $root lib]
package require karlatch::schematic

set design_sizes     [file join $root design comparator sizes.tcl]
set design_schematic [file join $root design comparator comparator.sch]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# scratch copy of a schematic
proc scratch {source} {
    set path [makeFile {} [file tail $source]]
    file copy -force $source $path
    return $path
}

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

proc case {name} {
    global cases
    return [file join $cases $name]
}

# error message of a script, or a note that it passed
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# ------------------------------------------------------------------------------
# Round trip
# ------------------------------------------------------------------------------

test roundtrip-1 {design sizes match the committed schematic} -body {
    karlatch::schematic::compare $design_sizes $design_schematic
} -result {}

test roundtrip-2 {other sizes written into a copy compare clean} -body {
    set copy [scratch $design_schematic]
    set before [karlatch::schematic::compare [case sizes_base.tcl] $copy]
    set changed [karlatch::schematic::write [case sizes_base.tcl] $copy]
    list [expr {[llength $before] > 20}] [llength $changed] \
        [karlatch::schematic::compare [case sizes_base.tcl] $copy]
} -result {1 25 {}}

test roundtrip-3 {written values are total widths in the instance} -body {
    set copy [scratch $design_schematic]
    karlatch::schematic::write [case sizes_base.tcl] $copy
    set mtail [dict get [karlatch::schematic::instances $copy] MTAIL1]
    dict with mtail {list $symbol $model $W $L $nf}
} -result {sky130_fd_pr/nfet_01v8_lvt.sym nfet_01v8_lvt 10 0.18 2}

test roundtrip-4 {writing back restores the exact bytes} -body {
    set copy [scratch $design_schematic]
    karlatch::schematic::write [case sizes_base.tcl] $copy
    karlatch::schematic::write $design_sizes $copy
    expr {[slurp $copy] eq [slurp $design_schematic]}
} -result 1

test roundtrip-5 {unchanged sizes leave the file untouched} -body {
    set copy [scratch $design_schematic]
    file mtime $copy 1000000000
    set changed [karlatch::schematic::write $design_sizes $copy]
    list $changed [file mtime $copy]
} -result {{} 1000000000}

test roundtrip-6 {a changed model also changes the symbol} -body {
    set copy [scratch $design_schematic]
    karlatch::schematic::write [case sizes_model_change.tcl] $copy
    set mckn [dict get [karlatch::schematic::instances $copy] MCKN]
    list [dict get $mckn symbol] [dict get $mckn model] \
        [karlatch::schematic::compare [case sizes_model_change.tcl] $copy]
} -result {sky130_fd_pr/nfet_01v8.sym nfet_01v8 {}}

test roundtrip-7 {quoted and escaped attributes stay untouched} -body {
    set copy [scratch [case escapes.sch]]
    karlatch::schematic::write [case escapes.tcl] $copy
    set text [slurp $copy]
    string range $text [string first "C \{sky130" $text] end
} -result {C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
note="W=9 L=9 \{nf=9\} \\"model=x W=9\\""
ad="'int((nf+1)/2) * W/nf * 0.29'"
W=4.2
L=0.5
model=nfet_01v8_lvt
spiceprefix=X
nf=3
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=W=1}
}

# ------------------------------------------------------------------------------
# Tolerance
# ------------------------------------------------------------------------------

test tolerance-1 {a 5 nm wider device is a mismatch} -body {
    set copy [scratch $design_schematic]
    karlatch::schematic::write [case sizes_base.tcl] $copy
    karlatch::schematic::compare [case sizes_wider_5nm.tcl] $copy
} -result {{MINP w 20.005 20}}

test tolerance-2 {a 2 nm wider device snaps to the same width} -body {
    set copy [scratch $design_schematic]
    karlatch::schematic::write [case sizes_base.tcl] $copy
    karlatch::schematic::compare [case sizes_wider_2nm.tcl] $copy
} -result {}

test tolerance-3 {grid snapping} -body {
    lmap value {20 20.002 20.0024 20.003 20.005 0.15} {
        karlatch::schematic::snap $value
    }
} -result {4000 4000 4000 4001 4001 30}

test tolerance-4 {length formatting} -body {
    lmap value {12.00 0.15 24 20.005 1e1} {
        karlatch::schematic::format_length $value
    }
} -result {12 0.15 24 20.005 10}

# ------------------------------------------------------------------------------
# Sizes errors
# ------------------------------------------------------------------------------

test sizes-1 {a device missing from the sizes names file and device} -body {
    set copy [scratch $design_schematic]
    failure {karlatch::schematic::compare [case sizes_missing_device.tcl] $copy}
} -match glob -result "*sizes_missing_device.tcl: device MRN: missing*"

test sizes-2 {a garbled width names file and device} -body {
    set copy [scratch $design_schematic]
    failure {karlatch::schematic::write [case sizes_garbled_width.tcl] $copy}
} -match glob -result "*sizes_garbled_width.tcl: device MCP: w \"abc\" is not*"

test sizes-3 {a missing sizes file names the file} -body {
    set copy [scratch $design_schematic]
    set absent [case sizes_absent.tcl]
    list [file exists $absent] \
        [failure {karlatch::schematic::compare $absent $copy}]
} -match glob -result "0 {*sizes_absent.tcl: sizes file not found*}"

test sizes-4 {a missing key names file and device} -body {
    failure {karlatch::schematic::read_sizes [case sizes_missing_key.tcl]}
} -match glob -result "*sizes_missing_key.tcl: device MLP1: missing key l"

test sizes-5 {an unknown model names file and device} -body {
    failure {karlatch::schematic::read_sizes [case sizes_unknown_model.tcl]}
} -match glob -result "*sizes_unknown_model.tcl: device MTAIL2: unknown model \"pfet_01v8_xlvt\"*"

test sizes-6 {a fractional finger count names file and device} -body {
    failure {karlatch::schematic::read_sizes [case sizes_fractional_fingers.tcl]}
} -match glob -result "*sizes_fractional_fingers.tcl: device MSWN: nf \"2.5\"*"

test sizes-7 {a polarity change is refused} -body {
    set copy [scratch $design_schematic]
    set message [failure {karlatch::schematic::write [case sizes_polarity_change.tcl] $copy}]
    list [string match "*sizes_polarity_change.tcl: device MCKN: model pfet_01v8_lvt*" $message] \
        [expr {[slurp $copy] eq [slurp $design_schematic]}]
} -result {1 1}

test sizes-8 {a file without the sizes variable names the file} -body {
    failure {karlatch::schematic::read_sizes [case sizes_not_set.tcl]}
} -match glob -result "*sizes_not_set.tcl: does not set the variable sizes"

test sizes-9 {sizes files run in a safe interpreter} -setup {
    set here [pwd]
    cd [temporaryDirectory]
} -body {
    set message [failure {karlatch::schematic::read_sizes [case sizes_unsafe.tcl]}]
    list [string match "*sizes_unsafe.tcl: invalid command name \"exec\"" $message] \
        [file exists unsafe_sizes_ran]
} -cleanup {
    cd $here
} -result {1 0}

test sizes-10 {the design sizes read as a dict of 25 devices} -body {
    set sizes [karlatch::schematic::read_sizes $design_sizes]
    list [dict size $sizes] [dict get $sizes MTAIL1]
} -result {25 {model nfet_01v8_lvt  w 16.00  l 0.15  nf 8}}

# ------------------------------------------------------------------------------
# Schematic errors
# ------------------------------------------------------------------------------

test schematic-1 {a device missing from the schematic names file and device} -body {
    set copy [scratch $design_schematic]
    set text [slurp $copy]
    set count [regsub {\nC \{sky130_fd_pr/[^\}]*\} [^\{]*\{name=MRN\n[^\}]*\}} $text {} text]
    spill $copy $text
    list $count [failure {karlatch::schematic::write $design_sizes $copy}]
} -match glob -result "1 {*comparator.sch: device MRN: no such instance*}"

test schematic-2 {a garbled schematic width names file and device} -body {
    set copy [scratch $design_schematic]
    set text [slurp $copy]
    set count [regsub {(\{name=MCP\nW=)[0-9.]+} $text {\1abc} text]
    spill $copy $text
    list $count [failure {karlatch::schematic::compare $design_sizes $copy}]
} -match glob -result "1 {*comparator.sch: device MCP: W \"abc\" is not*}"

test schematic-3 {a missing schematic names the file} -body {
    failure {karlatch::schematic::compare $design_sizes [case absent.sch]}
} -match glob -result "*absent.sch: schematic not found*"

test schematic-4 {a missing attribute is added by the writer} -body {
    set copy [scratch $design_schematic]
    set text [slurp $copy]
    set count [regsub {(\{name=MCKN\n(?:[^\n]*\n)*?)nf=1\n} $text {\1} text]
    spill $copy $text
    set before [failure {karlatch::schematic::compare $design_sizes $copy}]
    karlatch::schematic::write $design_sizes $copy
    list $count $before [karlatch::schematic::compare $design_sizes $copy]
} -match glob -result "1 {*comparator.sch: device MCKN: no nf attribute} {}"

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

set karlatch [list [info nameofexecutable] [file join $root bin karlatch]]

# exit status and output of a command
proc run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

test command-1 {check-schematic exits 1 listing mismatches} -body {
    set copy [scratch $design_schematic]
    karlatch::schematic::write [case sizes_base.tcl] $copy
    lassign [run {*}$karlatch check-schematic [case sizes_wider_5nm.tcl] $copy] status output
    list $status [regexp {MINP\s+w\s+sizes 20.005\s+schematic 20\n} $output]
} -result {1 1}

test command-2 {schematic writes and check-schematic passes} -body {
    set copy [scratch $design_schematic]
    set first [run {*}$karlatch schematic [case sizes_base.tcl] $copy]
    set second [run {*}$karlatch check-schematic [case sizes_base.tcl] $copy]
    list [lindex $first 0] [lindex $second 0]
} -result {0 0}

test command-3 {errors exit 1 naming file and device} -body {
    set copy [scratch $design_schematic]
    run {*}$karlatch check-schematic [case sizes_garbled_width.tcl] $copy
} -match glob -result "1 {karlatch: *sizes_garbled_width.tcl: device MCP: *}"

test command-4 {wrong arguments exit 2} -body {
    lindex [run {*}$karlatch schematic only-one] 0
} -result 2

cleanupTests
