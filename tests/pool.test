# ------------------------------------------------------------------------------
# pool.test  ngspice runs a few at a time
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root lib]
package require karlatch::pool

set build [file join $root build pool]

proc folder {name deck} {
    global build
    set place [file join $build $name]
    file delete -force $place
    file mkdir $place
    if {$deck ne ""} {
        set channel [open [file join $place run.sp] w]
        puts $channel $deck
        close $channel
    }
    return $place
}

set good "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end"

test pool-ok {three runs two at a time each give their own log, in the order asked} -body {
    set folders [dict create]
    foreach name {c a b} {
        dict set folders $name [folder $name [string map {"V1 a 0 1" "V1 a 0 2"} $good]]
    }
    set results [karlatch::pool::run $folders 2 [karlatch::pool::simulator]]
    set states {}
    dict for {name result} $results {
        lassign $result state log message
        lappend states $name $state [regexp -line {^v\(b\) = 1\.0} $log]
    }
    set states
} -result {c ok 1 a ok 1 b ok 1}

test pool-failed {a folder without a deck is a failed run, the others still finish} -body {
    set folders [dict create bad [folder bad ""] good [folder good $good]]
    set results [karlatch::pool::run $folders 1 [karlatch::pool::simulator]]
    list [lindex [dict get $results bad] 0] [lindex [dict get $results good] 0]
} -result {failed ok}

test pool-unstarted {a folder that is not there is unstarted} -body {
    set results [karlatch::pool::run [dict create gone [file join $build nowhere]] 1 \
        [karlatch::pool::simulator]]
    lassign [dict get $results gone] state log message
    list $state $log [string match "ngspice did not start: *" $message]
} -result {unstarted {} 1}

test pool-parallel {a count of parallel runs that is not a positive whole number fails} -body {
    karlatch::pool::run [dict create a [folder a $good]] 0 [karlatch::pool::simulator]
} -returnCodes error -result {parallel must be a positive whole number, got 0}

test pool-parallel-garbled {a garbled count of parallel runs fails} -body {
    karlatch::pool::run [dict create a [folder a $good]] two [karlatch::pool::simulator]
} -returnCodes error -result {parallel must be a positive whole number, got two}

test pool-simulator {a simulator that is not on the PATH fails} -setup {
    set saved [expr {[info exists ::env(NGSPICE)] ? $::env(NGSPICE) : {}}]
    set ::env(NGSPICE) nosim
} -body {
    karlatch::pool::simulator
} -cleanup {
    if {$saved eq {}} {unset ::env(NGSPICE)} else {set ::env(NGSPICE) $saved}
} -returnCodes error -result {nosim is not on PATH}

test pool-gather {logs are kept, a good log is read, a failed run and an unread log are named} -body {
    set pdk [karlatch::pool::kit]
    set folders [dict create \
        good [karlatch::pool::place [file join $build gather good] $good $pdk] \
        odd  [karlatch::pool::place [file join $build gather odd] [string map {"print v(b)" "print v(a)"} $good] $pdk] \
        bad  [folder gather_bad ""]]
    lassign [karlatch::pool::gather $folders 2 [karlatch::pool::simulator] [list apply {{log} {
        if {![regexp -line {^v\(b\) = (\S+)} $log -> value]} {
            error "no v(b)"
        }
        return $value
    }}]] results errors
    list $results [lmap error $errors {lrange $error 0 1}] [lindex [lsearch -inline -index 0 $errors odd] 2] \
        [file exists [file join $build gather good run.log]] [file exists [file join $build gather good .spiceinit]]
} -result {{good 5.000000e-01} {{odd unread} {bad failed}} {no v(b)} 1 1}

test pool-kit {a kit that is not there fails} -setup {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : {}}]
    set ::env(PDK_ROOT) [file join $build nokit]
} -body {
    karlatch::pool::kit
} -cleanup {
    if {$saved eq {}} {unset ::env(PDK_ROOT)} else {set ::env(PDK_ROOT) $saved}
} -returnCodes error -result "no kit at [file join $build nokit sky130A]"

cleanupTests
