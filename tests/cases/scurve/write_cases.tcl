# ------------------------------------------------------------------------------
# write_cases.tcl  writes the S-curve run folders of scurve.test
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]

# ==============================================================================
# Outcomes
# ==============================================================================

# Outputs OUTP_B and OUTN_B a tenth of a period before and after the end of
# a cycle, by outcome: P and N are clear wins of INP and INN, p and n are
# clear before the end and late at it, and e leaves both outputs equal.
set ends {
    P  {{0.05 1.2}  {0.15 1.1}}
    N  {{1.2 0.05}  {1.1 0.15}}
    p  {{0.2 1.0}   {0.4 1.0}}
    n  {{1.0 0.2}   {1.0 0.4}}
    e  {{0.6 0.6}   {0.6 0.6}}
}

# Rows of one level file: both outputs high through the reset half of each
# cycle, then the outcome's values about the end of the cycle.
proc rows {period outcomes} {
    global ends
    set rows [list [list 0 1.2 1.2]]
    set cycle 0
    foreach outcome $outcomes {
        lassign [dict get $ends $outcome] before after
        lappend rows [list [expr {($cycle + 0.3) * $period}] 1.2 1.2]
        lappend rows [list [expr {($cycle + 0.6) * $period}] 1.2 1.2]
        lappend rows [list [expr {($cycle + 0.9) * $period}] {*}$before]
        lappend rows [list [expr {($cycle + 1.1) * $period}] {*}$after]
        incr cycle
    }
    return $rows
}

# The layout of ngspice's wrdata with wr_singlescale and wr_vecnames.
proc level_text {rows {header {time v(outp_b) v(outn_b)}}} {
    set lines [list " [join [lmap name $header {format %-15s $name}] { }]"]
    foreach row $rows {
        lappend lines " [join [lmap value $row {format %.8e $value}] {  }] "
    }
    return [join $lines \n]\n
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# scurve.txt and one wrdata file a level.
proc write_folder {name settings files} {
    global here
    set folder [file join $here $name]
    file delete -force $folder
    spit [file join $folder scurve.txt] [join $settings \n]\n
    dict for {file text} $files {
        spit [file join $folder $file] $text
    }
}

proc settings {supply period cycles trip levels} {
    set lines [list "supply $supply" "period $period" "cycles $cycles" "trip $trip"]
    set index 0
    foreach level $levels {
        lappend lines "level $index $level"
        incr index
    }
    return $lines
}

proc files {period levels {header {time v(outp_b) v(outn_b)}}} {
    set files [dict create]
    set index 0
    foreach outcomes $levels {
        dict set files scurve_$index.txt [level_text [rows $period $outcomes] $header]
        incr index
    }
    return $files
}

# ==============================================================================
# Good folder
# ==============================================================================

# 5 levels of 20 comparisons, 2 to 19 wins of INP, and the middle level with
# one late comparison each way. Level 0 repeats one time, as wrdata's nine
# digits do at a breakpoint, and the names are in upper case as ngspice
# writes them.
set period 4E-09
set good_levels [list \
    [concat [lrepeat 2 P] [lrepeat 18 N]] \
    [concat [lrepeat 6 P] [lrepeat 14 N]] \
    [concat [lrepeat 9 P] p [lrepeat 9 N] n] \
    [concat [lrepeat 15 P] [lrepeat 5 N]] \
    [concat [lrepeat 19 P] [lrepeat 1 N]]]
set good_files [files $period $good_levels {time v(OUTP_B) v(OUTN_B)}]
set rows [rows $period [lindex $good_levels 0]]
set rows [linsert $rows 3 [lindex $rows 2]]
dict set good_files scurve_0.txt [level_text $rows {time v(OUTP_B) v(OUTN_B)}]
write_folder good [settings 1.2 $period 20 0.000123 {-7.7e-05 2.3e-05 0.000123 0.000223 0.000323}] $good_files

# ==============================================================================
# Small folder and its faults
# ==============================================================================

# 3 levels of 4 comparisons, each fault a copy with one change.
set small_levels {{N N P N} {P n N p} {P P N P}}
set small_settings [settings 1.2 $period 4 0 {-0.0001 0 0.0001}]
set small_files [files $period $small_levels]
write_folder small $small_settings $small_files

write_folder missing_level $small_settings [dict remove $small_files scurve_2.txt]

set rows [rows $period [lindex $small_levels 1]]
write_folder short $small_settings [dict replace $small_files \
    scurve_1.txt [level_text [lrange $rows 0 end-2]]]

set text [split [dict get $small_files scurve_0.txt] \n]
lset text 5 [regsub {\S+\s*$} [lindex $text 5] x]
write_folder garbled_row $small_settings [dict replace $small_files scurve_0.txt [join $text \n]]

write_folder two_names $small_settings [dict replace $small_files \
    scurve_0.txt [level_text [rows $period [lindex $small_levels 0]] {time v(outp_b)}]]

write_folder missing_key [lreplace $small_settings 3 3] $small_files

write_folder index_gap [lreplace $small_settings end end "level 3 0.0001"] $small_files

write_folder equal_outputs $small_settings [dict replace $small_files \
    scurve_1.txt [level_text [rows $period {P n e p}]]]

set rows [rows $period [lindex $small_levels 2]]
set rows [lreplace $rows 5 6 [lindex $rows 6] [lindex $rows 5]]
write_folder time_back $small_settings [dict replace $small_files scurve_2.txt [level_text $rows]]

write_folder duplicate_key [linsert $small_settings 2 "period 2E-09"] $small_files

write_folder stray_line [linsert $small_settings 4 "seed 7"] $small_files

# every comparison of the outer levels the same way, so only one level is mixed
write_folder step $small_settings [files $period {{N N N N} {P n N p} {P P P P}}]
