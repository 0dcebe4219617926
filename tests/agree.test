# ------------------------------------------------------------------------------
# agree.test  timing bench, its reader and the agreement judge
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases agree]
set build [file join $root build tests agree]
lappend auto_path [file join $root lib]
package require karlatch::agree
package require karlatch::tables
package require karlatch::benches
package require karlatch::handcalc

set netlist  [file join $root build netlist comparator.spice]
set stand_in [file join $cases conventional_stand_in.spice]
set deck     [file join $root benches timing.sp]

# start level of both forms in these tests, not taken from the model
set vstart 0.4

# ==============================================================================
# Helpers
# ==============================================================================

set causes {
    discharge {long "C_outp above the table sum"        short "C_outp below the table sum"}
    latch     {long "gm at the metastable point below the table value"
               short "gm at the metastable point above the table value"}
    total     {long "both terms long together"          short "both terms short together"}
}
set predicted {discharge 0.30 latch 0.20 total 0.50}

# The prediction with some terms scaled, as a simulated dict.
proc scaled {factors} {
    global predicted
    set simulated $predicted
    dict for {term factor} $factors {
        dict set simulated $term [expr {[dict get $predicted $term] * $factor}]
    }
    return $simulated
}

proc judged {factors} {
    global predicted causes
    return [karlatch::agree::judge $predicted [scaled $factors] $causes]
}

proc fixture {name} {
    global cases
    set channel [open [file join $cases $name.txt] r]
    set text [read $channel]
    close $channel
    return $text
}

# Waveforms of a run folder as a dict of lower-case vector name to values.
proc waves {folder} {
    set waves [dict create]
    dict for {name values} [karlatch::tables::read_sweep [file join $folder wave.txt]] {
        dict set waves [string tolower $name] $values
    }
    return $waves
}

# First time at or after from at which values pass level in one direction,
# interpolated between samples. Empty if they never do.
proc crossing {times values level direction {from 0.0}} {
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 < $from} {
            continue
        }
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level)
                || ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $times $i-1]
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return {}
}

# The four bench times found again from the waveforms of a run, in ns, with
# the edges and senses of the bench definition written out apart.
proc refound {folder form vdd vstart} {
    set waves [waves $folder]
    set time [dict get $waves time]
    set lp [dict get $waves v(xdut.lp)]
    set ln [dict get $waves v(xdut.ln)]
    set half [expr {$vdd / 2.0}]

    set clk [crossing $time [dict get $waves v(clk)] $half rise]
    if {$form eq "rising"} {
        set starts [list [crossing $time $lp $vstart rise] [crossing $time $ln $vstart rise]]
    } else {
        set level [expr {$vdd - $vstart}]
        set starts [list [crossing $time $lp $level fall] [crossing $time $ln $level fall]]
    }
    set starts [lsearch -all -inline -not -exact $starts {}]
    if {[llength $starts] == 0} {
        error "neither latch output passes the start level"
    }
    set start [tcl::mathfunc::min {*}$starts]
    set spread [lmap p $lp n $ln {expr {abs($p - $n)}}]
    set end [crossing $time $spread $half rise $start]
    set out [crossing $time [dict get $waves v(outp_b)] $half fall $clk]
    foreach {name value} [list clk $clk end $end out $out] {
        if {$value eq ""} {
            error "no $name edge in the waveforms"
        }
    }
    return [dict create \
        discharge [expr {($start - $clk) * 1e9}] \
        latch     [expr {($end - $start) * 1e9}] \
        total     [expr {($end - $clk) * 1e9}] \
        delay     [expr {($out - $clk) * 1e9}]]
}

# Holds the figures of a run to the ones found again, within 2 ps each.
proc held {name figures again} {
    set far {}
    foreach term {discharge latch total delay} {
        set bench [dict get $figures $term]
        set tcl [dict get $again $term]
        puts [format "%s %s: bench %.4f ns, waveform %.4f ns" $name $term $bench $tcl]
        if {abs($bench - $tcl) > 0.002} {
            lappend far $term
        }
    }
    return $far
}

# The rising and falling runs, both at once and only once per file.
proc pair {} {
    global build netlist stand_in vstart pair
    if {![info exists pair]} {
        set began [clock milliseconds]
        set pair [karlatch::agree::run $build [dict create \
            rising  [list netlist $netlist dvin 0.01 vstart $vstart process tt temp 27] \
            falling [list netlist $stand_in form falling dvin 0.01 vstart $vstart \
                         process tt temp 27]]]
        puts [format "two bench runs side by side: %.1f s" \
            [expr {([clock milliseconds] - $began) / 1000.0}]]
    }
    return $pair
}

# The shipped cell with MINP and MINN on each other's input, written into the
# build folder, so every decision is wrong.
proc swapped {} {
    global netlist build
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set count 0
    foreach {from to} {
        {^\.subckt comparator }  {.subckt comparator_swapped }
        {^(XMINP fn )INP }       {\1INN }
        {^(XMINN fp )INN }       {\1INP }
    } {
        incr count [regsub -line $from $text $to text]
    }
    if {$count != 3} {
        error "$netlist: $count of 3 edits made for the swapped inputs"
    }
    file mkdir $build
    set file [file join $build comparator_swapped.spice]
    set channel [open $file w]
    puts "$file: generated by agree.test from $netlist, inputs swapped"
    puts -nonewline $channel "* generated by agree.test, inputs of MINP and MINN swapped\n$text"
    close $channel
    return $file
}

# ==============================================================================
# Judge
# ==============================================================================

foreach term {discharge latch total} {
    set title [dict get {discharge "discharge time" latch "latch time" total "total delay"} $term]
    set long  [dict get $causes $term long]
    set short [dict get $causes $term short]
    foreach {name factor result} [list \
        long-in   1.49          [list 1 1 $term "$title 1.49x long, within 1.5x"] \
        long-out  1.51          [list 0 0 $term "$title 1.51x long: $long"] \
        short-in  [expr {1 / 1.49}] [list 1 1 $term "$title 0.671x short, within 1.5x"] \
        short-out [expr {1 / 1.51}] [list 0 0 $term "$title 0.662x short: $short"]] {
        test judge-$term-$name "$term at [format %.4f $factor] of the prediction" -body {
            set judged [judged [list $term $factor]]
            list [dict get $judged pass] [dict get $judged passed $term] \
                [dict get $judged worst] [dict get $judged line $term]
        } -result $result
    }
}

foreach {name factors worst} {
    long-short  {discharge 1.6 latch 0.5}  latch
    short-long  {discharge 0.5 latch 1.6}  discharge
    long-long   {discharge 1.8 total 1.6}  discharge
    long-longer {discharge 1.6 total 1.8}  total
} {
    test judge-worst-$name "two terms out, $factors" -body {
        set judged [judged $factors]
        list [dict get $judged pass] [dict get $judged worst] \
            [lsort [dict keys [dict filter [dict get $judged passed] value 0]]]
    } -result [list 0 $worst [lsort [dict keys $factors]]]
}

test judge-clean {every term at the prediction passes} -body {
    set judged [judged {}]
    list [dict get $judged pass] [dict get $judged line discharge]
} -result {1 {discharge time 1x, within 1.5x}}

test judge-missing {a missing simulated term fails} -body {
    karlatch::agree::judge $predicted [dict remove $predicted latch] $causes
} -returnCodes error -result {simulated latch is missing}

test judge-garbled {a garbled simulated term fails} -body {
    karlatch::agree::judge $predicted [dict replace $predicted latch 0.2x] $causes
} -returnCodes error -result {simulated latch is not a number: 0.2x}

test judge-nan {a predicted term of nan fails} -body {
    karlatch::agree::judge [dict replace $predicted total nan] $predicted $causes
} -returnCodes error -result {predicted total is not a number: nan}

test judge-bench-zero {a bench latch time of zero fails its term and is the worst} -body {
    set result [karlatch::agree::judge $predicted [dict replace $predicted latch 0.0 total 0.9] $causes]
    list [dict get $result pass] [dict get $result worst] [dict get $result passed latch] \
        [dict get $result line latch]
} -result {0 latch 0 {latch time 0x short: gm at the metastable point above the table value}}

test judge-zero {a predicted term of zero fails} -body {
    karlatch::agree::judge [dict replace $predicted discharge 0] $predicted $causes
} -returnCodes error -result {predicted discharge is not positive: 0}

test judge-cause {a term without its short cause fails} -body {
    set partial $causes
    dict unset partial total short
    karlatch::agree::judge $predicted $predicted $partial
} -returnCodes error -result {no short cause for the total term}

# ==============================================================================
# Reader
# ==============================================================================

test read-good {the figures of a good run} -body {
    karlatch::agree::figures good [fixture good]
} -result {discharge 3.2454500e-01 latch 1.8554700e-01 total 5.1009200e-01 delay 5.2772900e-01}

# Outputs already VDD/2 apart at the start of regeneration: no latch time
test read-started {a latch time of zero is read} -body {
    karlatch::agree::figures started [fixture started]
} -result {discharge 3.2454500e-01 latch 0.0000000e+00 total 3.2454500e-01 delay 5.2772900e-01}

test read-no-discharge {a discharge time of zero fails} -body {
    karlatch::agree::figures no_discharge [fixture no_discharge]
} -returnCodes error -result {no_discharge: discharge_ns is not positive: 0.0000000e+00}

test read-missing {a missing figure fails} -body {
    karlatch::agree::figures missing [fixture missing]
} -returnCodes error -result {missing: no figure latch_ns in the output}

test read-garbled {a garbled figure fails} -body {
    karlatch::agree::figures garbled [fixture garbled]
} -returnCodes error -result {garbled: figure latch_ns is not a number: 1.85547OOe-01}

test read-wrong {a wrong decision fails} -body {
    karlatch::agree::figures wrong [fixture wrong]
} -returnCodes error -match glob -result {wrong: wrong or late decision, OUTN_B fell or lp had not won*}

test read-negative {a negative time fails} -body {
    karlatch::agree::figures negative [fixture negative]
} -returnCodes error -result {negative: discharge_ns is not positive: -3.2454500e-01}

test read-empty {an empty output fails} -body {
    karlatch::agree::figures empty ""
} -returnCodes error -result {empty: no figure wrong in the output}

# ==============================================================================
# Cases
# ==============================================================================

set spec [list netlist $netlist dvin 0.01 vstart $vstart process tt temp 27]

foreach {name change message} [list \
    dvin-zero      {dvin 0}                   {bad: dvin must be positive, got 0} \
    dvin-garbled   {dvin 10m}                 {bad: dvin is not a number: 10m} \
    vstart-high    {vstart 1.2}               {bad: vstart 1.2 outside 0 to 1.2} \
    no-netlist     [list netlist [file join $cases none.spice]] \
                   "bad: no netlist [file join $cases none.spice]" \
    no-subckt      [list netlist [file join $cases good.txt]] \
                   "bad: [file join $cases good.txt] holds no subckt good" \
    unknown-form   {form sideways}            {bad: form sideways is neither rising nor falling} \
] {
    test case-$name "a case with $change fails before any run" -body {
        karlatch::agree::run $build [dict create bad [dict merge $spec $change]]
    } -returnCodes error -result $message
}

test case-no-vstart {a case without vstart fails} -body {
    karlatch::agree::run $build [dict create bad [dict remove $spec vstart]]
} -returnCodes error -result {bad: no vstart}

test case-named-cell {a cell named apart from its netlist file must be in it} -body {
    karlatch::agree::run $build [dict create bad [dict replace $spec cell double_tail]]
} -returnCodes error -result "bad: $netlist holds no subckt double_tail"

test case-stand-in-form {a cell outside the four needs its form} -body {
    karlatch::agree::run $build [dict create bad [dict replace $spec netlist $stand_in]]
} -returnCodes error -result {bad: no form given for cell conventional_stand_in}

# A second .param of one name silently replaces the first, so the deck must
# leave the values of the run folder alone.
foreach name {vdd dvin vstart sense} {
    test deck-$name "the deck does not set $name itself" -body {
        karlatch::benches::deck_parameter $deck $name
    } -returnCodes error -result "$deck: no .param $name"
}

# ==============================================================================
# Runs
# ==============================================================================

test run-failed {a run ngspice cannot load fails} -body {
    karlatch::agree::run $build [dict create unloaded [dict replace $spec process xx]]
} -returnCodes error -match glob -result {unloaded: ngspice failed, see *unloaded/run.log: *}

# One good and one wrong case side by side: each keeps its own outcome.
test outcomes-mixed {a failed case leaves the other case's figures} -body {
    global vstart
    set outcomes [karlatch::agree::outcomes $build [dict create \
        good    [list netlist $netlist dvin 0.01 vstart $vstart process tt temp 27] \
        swapped [list netlist [swapped] form rising dvin 0.01 vstart $vstart process tt temp 27]]]
    list [lindex [dict get $outcomes good] 0] [dict keys [lindex [dict get $outcomes good] 1]] \
        [lindex [dict get $outcomes swapped] 0] \
        [string match "swapped: wrong or late decision*" [lindex [dict get $outcomes swapped] 1]]
} -result {ok {discharge latch total delay} failed 1}

test run-wrong {the shipped cell with swapped inputs decides wrong} -body {
    set file [swapped]
    set began [clock milliseconds]
    catch {karlatch::agree::bench $build swapped [dict create netlist $file form rising \
        dvin 0.01 vstart $vstart process tt temp 27]} message
    puts [format "one bench run: %.1f s" [expr {([clock milliseconds] - $began) / 1000.0}]]
    set message
} -match glob -result {swapped: wrong or late decision, OUTN_B fell or lp had not won*}

# The waveforms of the same run give the four times again, found in Tcl
# from the bench definition, so a swapped edge or sense in the deck shows.
test second-rising {times of the shipped cell found again from its waveforms} -body {
    set figures [dict get [pair] rising]
    held rising $figures [refound [file join $build rising] rising 1.2 $vstart]
} -result {}

test second-falling {times of the falling stand-in found again from its waveforms} -body {
    set figures [dict get [pair] falling]
    held falling $figures [refound [file join $build falling] falling 1.2 $vstart]
} -result {}

test run-order {results come back in the order of the cases} -body {
    dict keys [pair]
} -result {rising falling}

cleanupTests
