# ------------------------------------------------------------------------------
# pool.tcl  ngspice runs in their own folders, a few at a time
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval karlatch::pool {
    namespace export run simulator kit place gather

    variable output
    variable ended {}
}

proc karlatch::pool::fail {message} {
    return -code error -errorcode {KARLATCH POOL} $message
}

# The ngspice command, from NGSPICE or the PATH.
proc karlatch::pool::simulator {} {
    set name [expr {[info exists ::env(NGSPICE)] ? $::env(NGSPICE) : "ngspice"}]
    if {[auto_execok $name] eq ""} {
        fail "$name is not on PATH"
    }
    return $name
}

# The kit folder, from PDK_ROOT or /opt/pdk.
proc karlatch::pool::kit {} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [file join $root sky130A]
    if {![file isfile [file join $pdk libs.tech combined spinit]]} {
        fail "no kit at $pdk"
    }
    return $pdk
}

# A fresh run folder holding the kit's spinit and a deck, by absolute path.
proc karlatch::pool::place {folder deck pdk} {
    file mkdir $folder
    file delete [file join $folder run.log]
    file copy -force [file join $pdk libs.tech combined spinit] [file join $folder .spiceinit]
    set channel [open [file join $folder run.sp] w]
    puts $channel $deck
    close $channel
    return [file normalize $folder]
}

# Runs every folder, keeps each log as run.log beside its deck and reads it
# with the command prefix parse. Returns the figures of the runs that gave
# them and a list of name, state and message of the others: failed or
# unstarted with ngspice's message, or unread with the parser's.
proc karlatch::pool::gather {folders parallel ngspice parse} {
    set results [dict create]
    set errors {}
    dict for {name result} [run $folders $parallel $ngspice] {
        lassign $result state log message
        set channel [open [file join [dict get $folders $name] run.log] w]
        puts $channel $log
        close $channel
        if {$state ne "ok"} {
            lappend errors [list $name $state $message $log]
        } elseif {[catch {{*}$parse $log} value]} {
            lappend errors [list $name unread $value $log]
        } else {
            dict set results $name $value
        }
    }
    return [list $results $errors]
}

proc karlatch::pool::collect {pipe} {
    variable output
    variable ended
    append output($pipe) [read $pipe]
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        lappend ended $pipe
    }
}

proc karlatch::pool::start {folder ngspice} {
    set here [pwd]
    cd $folder
    try {
        set pipe [open |[list $ngspice -b run.sp 2>@1] r]
    } finally {
        cd $here
    }
    return $pipe
}

# Runs ngspice on run.sp in each folder of a dict of name to folder, at most
# parallel at a time, and returns a dict of name to {state log message}:
# ok, failed with ngspice's exit message, or unstarted with the reason and
# no log. Every run is waited for.
proc karlatch::pool::run {folders parallel ngspice} {
    variable output
    variable ended

    if {![string is integer -strict $parallel] || $parallel < 1} {
        fail "parallel must be a positive whole number, got $parallel"
    }
    set waiting $folders
    set running [dict create]
    set results [dict create]
    set ended {}
    while {[dict size $waiting] > 0 || [dict size $running] > 0} {
        while {[dict size $running] < $parallel && [dict size $waiting] > 0} {
            set name [lindex [dict keys $waiting] 0]
            set folder [dict get $waiting $name]
            dict unset waiting $name
            if {[catch {start $folder $ngspice} pipe]} {
                dict set results $name [list unstarted {} "ngspice did not start: $pipe"]
                continue
            }
            fconfigure $pipe -blocking 0
            set output($pipe) ""
            fileevent $pipe readable [list karlatch::pool::collect $pipe]
            dict set running $pipe $name
        }
        if {[dict size $running] == 0} {
            break
        }
        if {[llength $ended] == 0} {
            vwait karlatch::pool::ended
        }
        foreach pipe $ended {
            set name [dict get $running $pipe]
            dict unset running $pipe
            set log $output($pipe)
            unset output($pipe)
            fconfigure $pipe -blocking 1
            if {[catch {close $pipe} message]} {
                dict set results $name [list failed $log $message]
            } else {
                dict set results $name [list ok $log {}]
            }
        }
        set ended {}
    }
    return [dict map {name folder} $folders {dict get $results $name}]
}

package provide karlatch::pool 0.1
