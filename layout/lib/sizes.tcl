# ------------------------------------------------------------------------------
# sizes.tcl  layout checks of a read sizes dict
# ------------------------------------------------------------------------------

namespace eval ::layout {

# ==============================================================================
# Messages
# ==============================================================================

# Name that prefixes warnings, set by the cell script
variable program layout

proc warn {message} {
    variable program
    puts stderr "$program: $message"
}

# ==============================================================================
# Sizes
# ==============================================================================

# Checks the dict of karlatch::schematic::read_sizes against the cell's
# circuit list (device type drain gate source) and the kit rules. Returns a
# dict of device to model, type, finger, l, nf and the three nets.
proc check_sizes {path sizes circuit} {
    variable models
    variable finger_min

    set checked [dict create]
    foreach {device type drain gate source} $circuit {
        if {![dict exists $sizes $device]} {
            error "$path: device $device is missing"
        }
        set entry [dict get $sizes $device]
        foreach key [dict keys $entry] {
            if {$key ni {model w l nf}} {
                error "$path: device $device: unknown key $key"
            }
        }
        foreach key {model w l nf} {
            if {![dict exists $entry $key]} {
                error "$path: device $device: key $key is missing"
            }
        }
        set model   [dict get $entry model]
        set width   [dict get $entry w]
        set length  [dict get $entry l]
        set fingers [dict get $entry nf]
        if {![dict exists $models $model]} {
            error "$path: device $device: model $model has no layout rules"
        }
        lassign [dict get $models $model] model_type length_min
        if {$model_type ne $type} {
            error "$path: device $device: model $model is no $type"
        }
        if {$length < $length_min - 1e-9} {
            error "$path: device $device: l $length is below the $length_min of $model"
        }
        if {abs($length * 100.0 - round($length * 100.0)) > 1e-6} {
            error "$path: device $device: l $length is not a multiple of 0.01"
        }

        # Fingers snap to 10 nm so that both edges stay on the 5 nm grid
        set finger [expr {round($width * 100.0 / $fingers) / 100.0}]
        if {$finger < $finger_min - 1e-9} {
            error "$path: device $device: w/nf [expr {double($width) / $fingers}]\
                is below $finger_min"
        }
        set change [expr {abs($finger * $fingers - $width) / $width * 100.0}]
        if {$change > 1.0} {
            error "$path: device $device: w/nf on the 10 nm grid changes w by\
                [format %.2f $change] %"
        }
        if {$change > 0.5} {
            warn "$path: device $device: w/nf on the 10 nm grid changes w by\
                [format %.2f $change] %"
        }
        dict set checked $device [dict create \
            model   $model \
            type    $type \
            finger  $finger \
            l       $length \
            nf      $fingers \
            drain   $drain \
            gate    $gate \
            source  $source]
    }
    foreach device [dict keys $sizes] {
        if {![dict exists $checked $device]} {
            error "$path: device $device is not in the circuit"
        }
    }
    return $checked
}

}
