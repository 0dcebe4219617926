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
set missed  {}

# ------------------------------------------------------------------------------
# Known misses
# ------------------------------------------------------------------------------

# tests/misses lists failing cases that stay in, one "file test reason" a line.
# They are reported on every run and do not fail it.
set misses [dict create]
set channel [open [file join $tests misses] r]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S+)\s+(.+)$} $line -> miss_file miss_test reason]} {
        puts stderr "all.tcl: unreadable line in tests/misses: $line"
        exit 1
    }
    dict set misses "$miss_file $miss_test" $reason
}
close $channel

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

    # listed misses come off the failures
    set failed_tests {}
    foreach {line test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend failed_tests $test
        if {[dict exists $misses "$name $test"]} {
            lappend missed "$name $test: [dict get $misses "$name $test"]"
            incr failed -1
        }
    }
    dict for {key reason} $misses {
        lassign $key miss_file miss_test
        if {$miss_file eq $name && $miss_test ni $failed_tests} {
            puts "all.tcl: $miss_file $miss_test is listed as a miss but did not fail"
        }
    }
    if {$crashed && $file_failed == 0} {
        puts "$name: exited with an error: $message"
        incr failed
    }
}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

foreach line $missed {
    puts "known miss: $line"
}
set summary "$passed passed, $failed failed"
if {$skipped > 0} {
    append summary ", $skipped skipped"
}
puts $summary

if {$failed > 0 || $passed == 0} {
    exit 1
}
