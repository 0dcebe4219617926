# ------------------------------------------------------------------------------
# lowend.tcl  low-end study of the common-mode window
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require karlatch::tables
package require karlatch::schematic

namespace eval karlatch::lowend {
    namespace export study lowest

    # input device at Vcm 0.45 V with its source at ground
    variable input_vgs      0.45
    variable input_vds      0.6
    variable plan_vds       1.2

    # release device fully on while fn is still high
    variable release_vgs    1.2
    variable release_vds    0.05

    # latch tail at the regeneration point
    variable tail_vsg       1.2
    variable tail_vsd       0.6
}

proc karlatch::lowend::fail {message} {
    return -code error -errorcode KARLATCH $message
}

# ==============================================================================
# Devices
# ==============================================================================

# Model, total width, finger width and length of one device of the sizes.
proc karlatch::lowend::device {sizes name model} {
    if {![dict exists $sizes $name]} {
        fail "the sizes have no $name"
    }
    set spec [dict get $sizes $name]
    if {[dict get $spec model] ne $model} {
        fail "$name is [dict get $spec model], not $model"
    }
    set width [dict get $spec w]
    set fingers [dict get $spec nf]
    return [dict create name $name model $model w $width \
        finger [expr {double($width) / $fingers}] l [dict get $spec l]]
}

# The tabulated length and width a device is read at. The length is the
# nearest tabulated one, and a finger outside the tabulated widths is read
# at the nearer edge, because both width columns lie in the same width class.
proc karlatch::lowend::columns {table device} {
    set lengths [karlatch::tables::axis $table 0]
    set widths  [karlatch::tables::axis $table 1]
    set length [karlatch::tables::nearest $table "[dict get $device name] l" l 0 \
        [dict get $device l]]
    set finger [dict get $device finger]
    set width [lindex $widths 0]
    foreach candidate $widths {
        if {abs($candidate - $finger) < abs($width - $finger)} {
            set width $candidate
        }
    }
    return [list $length $width]
}

# ==============================================================================
# Study
# ==============================================================================

# Figures of each corner as a dict of corner to dict of figure to value.
# Currents are in A, capacitances in F and conductances in S.
proc karlatch::lowend::study {folder sizes_path corners} {
    variable input_vgs
    variable input_vds
    variable plan_vds
    variable release_vgs
    variable release_vds
    variable tail_vsg
    variable tail_vsd

    set sizes   [karlatch::schematic::read_sizes $sizes_path]
    set input   [device $sizes MINP nfet_01v8_lvt]
    set release [device $sizes MRP nfet_01v8_lvt]
    set tail    [device $sizes MTAIL2 pfet_01v8_lvt]
    if {[llength $corners] == 0} {
        fail "no corners to study"
    }

    set figures [dict create]
    foreach corner $corners {
        set nfet [karlatch::tables::load $folder nfet_01v8_lvt $corner]
        set pfet [karlatch::tables::load $folder pfet_01v8_lvt $corner]

        # input device
        lassign [columns $nfet $input] l w
        set id     [karlatch::tables::lookup $nfet id  $l $w 0 $input_vds $input_vgs]
        set id_top [karlatch::tables::lookup $nfet id  $l $w 0 $plan_vds  $input_vgs]
        set cdd    [karlatch::tables::lookup $nfet cdd $l $w 0 $input_vds $input_vgs]
        set total [dict get $input w]
        dict set figures $corner input_l $l
        dict set figures $corner input_w $w
        dict set figures $corner input_id $id
        dict set figures $corner input_id_total [expr {$id * $total}]
        dict set figures $corner input_id_plan $id_top
        dict set figures $corner input_cdd $cdd
        dict set figures $corner input_cdd_total [expr {$cdd * $total}]

        # release device
        lassign [columns $nfet $release] l w
        set gds [karlatch::tables::lookup $nfet gds $l $w 0 $release_vds $release_vgs]
        dict set figures $corner release_l $l
        dict set figures $corner release_w $w
        dict set figures $corner release_g [expr {$gds * [dict get $release w]}]

        # latch tail
        lassign [columns $pfet $tail] l w
        set id [karlatch::tables::lookup $pfet id $l $w 0 $tail_vsd $tail_vsg]
        if {$id <= 0} {
            fail "$corner: tail current $id A is not positive"
        }
        dict set figures $corner tail_l $l
        dict set figures $corner tail_w $w
        dict set figures $corner tail_id [expr {$id * [dict get $tail w]}]
        dict set figures $corner tail_over_g \
            [expr {[dict get $figures $corner tail_id] / [dict get $figures $corner release_g]}]
    }
    return $figures
}

# ==============================================================================
# Worst corners
# ==============================================================================

# The corner whose figure is lowest. Ties go to the corner listed first.
proc karlatch::lowend::lowest {figures name} {
    set best {}
    dict for {corner values} $figures {
        set value [dict get $values $name]
        if {$best eq "" || $value < $low} {
            set best $corner
            set low $value
        }
    }
    return $best
}

package provide karlatch::lowend 0.1
