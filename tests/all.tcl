#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# all.tcl  runs every test file of karlatch
# ------------------------------------------------------------------------------

package require Tcl 8.6

set tests [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]

set passed  0
set failed  0
set skipped 0

# ------------------------------------------------------------------------------
# Test files
# ------------------------------------------------------------------------------

set files [lsort [glob -nocomplain -directory $tests *.test]]
if {[llength $files] == 0} {
    puts stderr "all.tcl: no test files in $tests"
    exit 1
}

# Each file runs in its own tclsh; a file that crashes before its summary
# counts as one failure.
foreach file $files {
    set name [file tail $file]
    set channel [open |[list $tclsh $file 2>@1] r]
    set output [read $channel]
    set crashed [catch {close $channel} message]
    puts -nonewline $output

    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total file_passed file_skipped file_failed]} {
        puts "$name: ended without a summary: $message"
        incr failed
        continue
    }
    incr passed  $file_passed
    incr skipped $file_skipped
    incr failed  $file_failed
    if {$crashed && $file_failed == 0} {
        puts "$name: exited with an error: $message"
        incr failed
    }
}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set summary "$passed passed, $failed failed"
if {$skipped > 0} {
    append summary ", $skipped skipped"
}
puts $summary

if {$failed > 0 || $passed == 0} {
    exit 1
}
