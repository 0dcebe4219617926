# ------------------------------------------------------------------------------
# schematic.tcl  size writer for xschem schematics
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval karlatch::schematic {
    namespace export read_sizes instances write compare snap format_length \
        derive compare_derived

    # kit models and their polarity
    variable models {
        nfet_01v8      n
        nfet_01v8_lvt  n
        pfet_01v8      p
        pfet_01v8_lvt  p
        pfet_01v8_hvt  p
    }

    # compare grid in um
    variable grid 0.005

    # sizes key to schematic attribute
    variable attributes {
        model  model
        w      W
        l      L
        nf     nf
    }
}

# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

# Lengths are compared as whole grid steps, so two values are equal exactly
# when they snap to the same 5 nm point.
proc karlatch::schematic::snap {value} {
    variable grid
    return [expr {round($value / $grid)}]
}

proc karlatch::schematic::format_length {value} {
    set text [format %.4f $value]
    return [string trimright [string trimright $text 0] .]
}

proc karlatch::schematic::is_length {value} {
    if {![string is double -strict $value]} {
        return 0
    }

    # reject inf and nan
    return [expr {$value > 0 && $value < 1e6}]
}

proc karlatch::schematic::is_count {value} {
    return [regexp {^[1-9][0-9]{0,3}$} $value]
}

proc karlatch::schematic::symbol_of {model} {
    return sky130_fd_pr/$model.sym
}

# ------------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------------

proc karlatch::schematic::read_sizes {path} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error -errorcode {KARLATCH SIZES MISSING} \
            "$path: sizes file not found or not readable"
    }
    set channel [open $path r]
    set script [read $channel]
    close $channel

    # isolated evaluation
    set slave [interp create -safe]
    interp limit $slave command -value 100000
    try {
        $slave eval $script
        if {![$slave eval {info exists sizes}]} {
            error "does not set the variable sizes"
        }
        set sizes [$slave eval {set sizes}]
    } on error {message} {
        return -code error -errorcode {KARLATCH SIZES SCRIPT} "$path: $message"
    } finally {
        interp delete $slave
    }

    return [check_sizes $path $sizes]
}

proc karlatch::schematic::check_sizes {path sizes} {
    variable models

    if {[catch {llength $sizes} count] || $count % 2 != 0} {
        return -code error -errorcode {KARLATCH SIZES FORMAT} \
            "$path: sizes is not a dict of device -> {model M w W l L nf NF}"
    }

    # duplicate devices
    set seen {}
    foreach {device entry} $sizes {
        if {[dict exists $seen $device]} {
            return -code error -errorcode {KARLATCH SIZES FORMAT} \
                "$path: device $device: listed twice"
        }
        dict set seen $device 1
    }

    foreach {device entry} $sizes {
        set where "$path: device $device"
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $device]} {
            return -code error -errorcode {KARLATCH SIZES FORMAT} \
                "$where: not a valid instance name"
        }
        if {[catch {llength $entry} length] || $length % 2 != 0} {
            return -code error -errorcode {KARLATCH SIZES FORMAT} \
                "$where: entry is not a dict {model M w W l L nf NF}"
        }
        foreach key {model w l nf} {
            if {![dict exists $entry $key]} {
                return -code error -errorcode {KARLATCH SIZES KEY} \
                    "$where: missing key $key"
            }
        }

        set model [dict get $entry model]
        if {![dict exists $models $model]} {
            return -code error -errorcode {KARLATCH SIZES MODEL} \
                "$where: unknown model \"$model\" (known: [dict keys $models])"
        }
        foreach key {w l} {
            set value [dict get $entry $key]
            if {![is_length $value]} {
                return -code error -errorcode {KARLATCH SIZES VALUE} \
                    "$where: $key \"$value\" is not a positive length in um"
            }
        }
        set nf [dict get $entry nf]
        if {![is_count $nf]} {
            return -code error -errorcode {KARLATCH SIZES VALUE} \
                "$where: nf \"$nf\" is not a positive finger count"
        }
    }
    return $sizes
}

# ------------------------------------------------------------------------------
# Schematic text
# ------------------------------------------------------------------------------

proc karlatch::schematic::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error -errorcode {KARLATCH SCHEMATIC MISSING} \
            "$path: schematic not found or not readable"
    }
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

# Property strings end at the first unescaped closing brace; xschem escapes
# braces and backslashes inside them, so braces never nest.
proc karlatch::schematic::brace_end {path text start} {
    set index [expr {$start + 1}]
    while {[regexp -start $index -indices {[\\\}]} $text match]} {
        set index [lindex $match 0]
        if {[string index $text $index] eq "\}"} {
            return $index
        }
        incr index 2
    }
    return -code error -errorcode {KARLATCH SCHEMATIC FORMAT} \
        "$path: unterminated brace field at character $start"
}

# records with their field positions
proc karlatch::schematic::scan_records {path text} {
    set records {}
    set length [string length $text]
    set index 0

    while {$index < $length} {
        if {[string is space [string index $text $index]]} {
            incr index
            continue
        }
        set type [string index $text $index]
        set start $index
        incr index
        set fields {}

        while {$index < $length} {
            set char [string index $text $index]
            if {$char eq "\n"} {
                break
            }
            if {[string is space $char]} {
                incr index
                continue
            }
            if {$char eq "\{"} {
                set close [brace_end $path $text $index]
                lappend fields [list $index $close]
                set index [expr {$close + 1}]
                continue
            }
            regexp -start $index -indices {[^\s\{]+} $text match
            lappend fields $match
            set index [expr {[lindex $match 1] + 1}]
        }
        lappend records [list $type $start $index $fields]
    }
    return $records
}

# Drops the file level escapes and keeps, for every kept character, its
# index in the raw text so that edits can be made on the raw bytes.
proc karlatch::schematic::unescape {raw} {
    set plain ""
    set positions {}
    set length [string length $raw]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $raw $index]
        if {$char eq "\\" && $index + 1 < $length} {
            lappend positions $index
            incr index
            append plain [string index $raw $index]
            continue
        }
        lappend positions $index
        append plain $char
    }
    lappend positions $length
    return [list $plain $positions]
}

# attribute values with their positions
proc karlatch::schematic::tokens {plain} {
    set tokens {}
    set length [string length $plain]
    set index 0

    while {$index < $length} {
        if {[string is space [string index $plain $index]]} {
            incr index
            continue
        }

        # key
        if {![regexp -start $index -indices {[^\s=]+} $plain match]} {
            break
        }
        set key [string range $plain {*}$match]
        set index [expr {[lindex $match 1] + 1}]
        if {[string index $plain $index] ne "="} {
            continue
        }
        incr index

        # value
        set first $index
        set value ""
        if {[string index $plain $index] eq "\""} {
            incr index
            while {$index < $length && [string index $plain $index] ne "\""} {
                if {[string index $plain $index] eq "\\"} {
                    incr index
                }
                append value [string index $plain $index]
                incr index
            }
            set last $index
            incr index
        } else {
            while {$index < $length && ![string is space [string index $plain $index]]} {
                append value [string index $plain $index]
                incr index
            }
            set last [expr {$index - 1}]
        }
        if {![dict exists $tokens $key]} {
            dict set tokens $key [list $value $first $last]
        }
    }
    return $tokens
}

# ------------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------------

# kit devices by name with their text positions
proc karlatch::schematic::kit_instances {path text} {
    set instances {}
    foreach record [scan_records $path $text] {
        lassign $record type start end fields
        if {$type ne "C"} {
            continue
        }
        if {[llength $fields] < 6} {
            return -code error -errorcode {KARLATCH SCHEMATIC FORMAT} \
                "$path: instance record at character $start is incomplete"
        }
        lassign [lindex $fields 0] symbol_first symbol_last
        set symbol [string range $text [expr {$symbol_first + 1}] [expr {$symbol_last - 1}]]
        if {![string match sky130_fd_pr/* $symbol]} {
            continue
        }

        lassign [lindex $fields 5] properties_first properties_last
        set raw [string range $text [expr {$properties_first + 1}] [expr {$properties_last - 1}]]
        lassign [unescape $raw] plain positions
        set tokens [tokens $plain]
        if {![dict exists $tokens name]} {
            return -code error -errorcode {KARLATCH SCHEMATIC FORMAT} \
                "$path: instance of $symbol at character $start has no name"
        }
        set name [lindex [dict get $tokens name] 0]
        if {[dict exists $instances $name]} {
            return -code error -errorcode {KARLATCH SCHEMATIC FORMAT} \
                "$path: device $name: instance name used twice"
        }
        dict set instances $name [dict create \
            symbol            $symbol \
            symbol_field      [lindex $fields 0] \
            properties_start  [expr {$properties_first + 1}] \
            tokens            $tokens \
            positions         $positions]
    }
    return $instances
}

# kit device attributes as written
proc karlatch::schematic::instances {path} {
    set result {}
    dict for {name instance} [kit_instances $path [read_text $path]] {
        set entry [dict create symbol [dict get $instance symbol]]
        dict for {key token} [dict get $instance tokens] {
            dict set entry $key [lindex $token 0]
        }
        dict set result $name $entry
    }
    return $result
}

proc karlatch::schematic::match_devices {sizes_path sizes schematic_path instances} {
    foreach device [dict keys $sizes] {
        if {![dict exists $instances $device]} {
            return -code error -errorcode {KARLATCH SCHEMATIC DEVICE} \
                "$schematic_path: device $device: no such instance (listed in $sizes_path)"
        }
    }
    foreach device [dict keys $instances] {
        if {![dict exists $sizes $device]} {
            return -code error -errorcode {KARLATCH SIZES DEVICE} \
                "$sizes_path: device $device: missing (instance in $schematic_path)"
        }
    }
}

proc karlatch::schematic::check_polarity {sizes_path schematic_path device model old_model} {
    variable models
    if {[dict exists $models $old_model]
            && [dict get $models $old_model] ne [dict get $models $model]} {
        return -code error -errorcode {KARLATCH SIZES MODEL} \
            "$sizes_path: device $device: model $model would change the\
             polarity of $old_model in $schematic_path"
    }
}

# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

# The file is left untouched, mtime included, when no value changes, so
# make sees no new schematic.
proc karlatch::schematic::write {sizes_path schematic_path} {
    variable attributes

    set sizes [read_sizes $sizes_path]
    set text [read_text $schematic_path]
    set instances [kit_instances $schematic_path $text]
    match_devices $sizes_path $sizes $schematic_path $instances

    # edits as {first last replacement}
    set edits {}
    set changed {}
    dict for {device entry} $sizes {
        set instance [dict get $instances $device]
        set tokens [dict get $instance tokens]
        set positions [dict get $instance positions]
        set offset [dict get $instance properties_start]
        set before [llength $edits]

        set model [dict get $entry model]
        set old_model ""
        if {[dict exists $tokens model]} {
            set old_model [lindex [dict get $tokens model] 0]
        }
        check_polarity $sizes_path $schematic_path $device $model $old_model

        # symbol follows model
        if {[dict get $instance symbol] ne [symbol_of $model]} {
            lassign [dict get $instance symbol_field] first last
            lappend edits [list $first $last "\{[symbol_of $model]\}"]
        }

        set appended {}
        dict for {key attribute} $attributes {
            set value [dict get $entry $key]
            if {$key in {w l}} {
                set value [format_length $value]
            }
            if {![dict exists $tokens $attribute]} {
                lappend appended $attribute=$value
                continue
            }
            lassign [dict get $tokens $attribute] old first last
            if {$old eq $value} {
                continue
            }
            set raw_first [expr {$offset + [lindex $positions $first]}]
            set raw_last [expr {$offset + [lindex $positions [expr {$last + 1}]] - 1}]
            lappend edits [list $raw_first $raw_last $value]
        }

        # missing attributes, one a line
        if {[llength $appended] > 0} {
            set end [expr {$offset + [lindex $positions end]}]
            if {[string index $text [expr {$end - 1}]] eq "\n"} {
                set insert "[join $appended \n]\n"
            } else {
                set insert "\n[join $appended \n]"
            }
            lappend edits [list $end [expr {$end - 1}] $insert]
        }

        if {[llength $edits] > $before} {
            lappend changed $device
        }
    }

    # apply from the end
    foreach edit [lsort -integer -decreasing -index 0 $edits] {
        lassign $edit first last replacement
        set text [string range $text 0 [expr {$first - 1}]]$replacement[string range $text [expr {$last + 1}] end]
    }
    if {[llength $edits] > 0} {
        write_atomic $schematic_path $text
    }
    return $changed
}

proc karlatch::schematic::write_atomic {path text} {
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# ------------------------------------------------------------------------------
# Comparing
# ------------------------------------------------------------------------------

# mismatches as {device key sizes_value schematic_value}
proc karlatch::schematic::compare {sizes_path schematic_path} {
    variable attributes

    set sizes [read_sizes $sizes_path]
    set instances [kit_instances $schematic_path [read_text $schematic_path]]
    match_devices $sizes_path $sizes $schematic_path $instances

    set mismatches {}
    dict for {device entry} $sizes {
        set instance [dict get $instances $device]
        set tokens [dict get $instance tokens]
        set where "$schematic_path: device $device"

        dict for {key attribute} $attributes {
            if {![dict exists $tokens $attribute]} {
                return -code error -errorcode {KARLATCH SCHEMATIC KEY} \
                    "$where: no $attribute attribute"
            }
            set wanted [dict get $entry $key]
            set found [lindex [dict get $tokens $attribute] 0]

            switch -- $key {
                model {
                    set same [expr {$wanted eq $found}]
                }
                nf {
                    if {![is_count $found]} {
                        return -code error -errorcode {KARLATCH SCHEMATIC VALUE} \
                            "$where: nf \"$found\" is not a positive finger count"
                    }
                    set same [expr {$wanted == $found}]
                }
                default {
                    if {![is_length $found]} {
                        return -code error -errorcode {KARLATCH SCHEMATIC VALUE} \
                            "$where: $attribute \"$found\" is not a positive length in um"
                    }
                    set same [expr {[snap $wanted] == [snap $found]}]
                }
            }
            if {!$same} {
                lappend mismatches [list $device $key $wanted $found]
            }
        }

        # symbol of the model
        set model [dict get $entry model]
        if {$model eq [lindex [dict get $tokens model] 0]
                && [dict get $instance symbol] ne [symbol_of $model]} {
            lappend mismatches [list $device symbol [symbol_of $model] [dict get $instance symbol]]
        }
    }
    return $mismatches
}

# ------------------------------------------------------------------------------
# Derived sizes
# ------------------------------------------------------------------------------

# The derived file holds every device of the source except those in without,
# each entry copied as written there.
proc karlatch::schematic::derived_text {sizes_path sizes without} {
    set rule "# [string repeat - 78]"
    set text "$rule\n# sizes.tcl  device sizes copied from another cell\n$rule\n\n"
    append text "# Generated by karlatch derive-sizes from $sizes_path\n"
    append text "# without [join $without {, }]; do not edit by hand.\n\nset sizes \{\n"
    dict for {device entry} $sizes {
        if {$device ni $without} {
            append text [format "    %-7s \{%s\}\n" $device $entry]
        }
    }
    append text "\}\n"
    return $text
}

proc karlatch::schematic::check_without {sizes_path sizes without} {
    if {[llength $without] == 0} {
        return -code error -errorcode {KARLATCH SIZES DEVICE} \
            "no device to leave out of $sizes_path"
    }
    foreach device $without {
        if {![dict exists $sizes $device]} {
            return -code error -errorcode {KARLATCH SIZES DEVICE} \
                "$sizes_path: device $device: not in the sizes, so it cannot be left out"
        }
    }
}

# The file is rewritten only when its text changes, as with the schematic.
proc karlatch::schematic::derive {sizes_path derived_path without} {
    set sizes [read_sizes $sizes_path]
    check_without $sizes_path $sizes $without
    set text [derived_text $sizes_path $sizes $without]

    set old ""
    if {[file isfile $derived_path]} {
        set old [read_text $derived_path]
    }
    if {$old ne $text} {
        write_atomic $derived_path $text
        return 1
    }
    return 0
}

# differences as {device key source_value derived_value}
proc karlatch::schematic::compare_derived {sizes_path derived_path without} {
    set sizes [read_sizes $sizes_path]
    check_without $sizes_path $sizes $without
    set derived [read_sizes $derived_path]

    set differences {}
    dict for {device entry} $sizes {
        if {$device in $without} {
            continue
        }
        if {![dict exists $derived $device]} {
            lappend differences [list $device device present missing]
            continue
        }
        set copy [dict get $derived $device]
        foreach key [lsort -unique [concat [dict keys $entry] [dict keys $copy]]] {
            set wanted none
            set found none
            if {[dict exists $entry $key]} {
                set wanted [dict get $entry $key]
            }
            if {[dict exists $copy $key]} {
                set found [dict get $copy $key]
            }
            if {[string is double -strict $wanted] && [string is double -strict $found]} {
                set same [expr {$wanted == $found}]
            } else {
                set same [expr {$wanted eq $found}]
            }
            if {!$same} {
                lappend differences [list $device $key $wanted $found]
            }
        }
    }
    foreach device [dict keys $derived] {
        if {![dict exists $sizes $device] || $device in $without} {
            lappend differences [list $device device absent present]
        }
    }
    return $differences
}

package provide karlatch::schematic 0.1
