# ------------------------------------------------------------------------------
# handcalc.tcl  hand estimates that bench figures are held to
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval karlatch::handcalc {
    namespace export clock_capacitance_ff clock_energy_fj figure within

    # Gate oxide and overlap of nfet_01v8_lvt and pfet_01v8_lvt, from
    # models_fet.spice of the kit (toxe 4.148 nm, epsrox 3.9, cgso 0.239 fF/um,
    # cgsl 0.023 fF/um and cf 0.01 fF/um on each side).
    variable cox_ff_per_um2      8.325
    variable overlap_ff_per_um   0.272

    # devices whose gate is CLK
    variable clocked {MTAIL1 MRSTN MRSTP MCKN MCKP MOPR MONR}
}

# ==============================================================================
# Figures
# ==============================================================================

# The value printed as "name=number" or "name = number" in a bench's output.
proc karlatch::handcalc::figure {text name} {
    set pattern [format {(?:^|[\s,:])%s\s*=\s*([^,\s]+)} $name]
    set found [regexp -all -inline $pattern $text]
    if {[llength $found] == 0} {
        error "no figure $name in the output"
    }
    if {[llength $found] > 2} {
        error "figure $name printed more than once"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "figure $name is not a number: $value"
    }
    return $value
}

# Holds measured/estimate to [low, high]. Returns the ratio.
proc karlatch::handcalc::within {what measured estimate low high} {
    foreach {label value} [list measured $measured estimate $estimate] {
        if {![string is double -strict $value]} {
            error "$what: $label value is not a number: $value"
        }
    }
    if {$estimate <= 0} {
        error "$what: estimate must be positive, got $estimate"
    }
    set ratio [expr {double($measured) / $estimate}]
    if {$ratio < $low || $ratio > $high} {
        error [format "%s: measured %g against estimate %g, ratio %.3f outside %g to %g" \
            $what $measured $estimate $ratio $low $high]
    }
    return $ratio
}

# ==============================================================================
# Clock load
# ==============================================================================

# Upper bound of the gate charge on CLK per volt: full channel plus both
# overlaps of every clocked device.
proc karlatch::handcalc::clock_capacitance_ff {sizes} {
    variable cox_ff_per_um2
    variable overlap_ff_per_um
    variable clocked

    set total 0.0
    foreach device $clocked {
        if {![dict exists $sizes $device]} {
            error "sizes: device $device: missing"
        }
        set size [dict get $sizes $device]
        foreach key {w l} {
            if {![dict exists $size $key] || ![string is double -strict [dict get $size $key]]} {
                error "sizes: device $device: no numeric $key"
            }
        }
        set width  [dict get $size w]
        set length [dict get $size l]
        set total [expr {$total + $cox_ff_per_um2 * $width * $length
                         + 2.0 * $overlap_ff_per_um * $width}]
    }
    return $total
}

# A CMOS driver draws C times VDD from its supply on every rising edge.
proc karlatch::handcalc::clock_energy_fj {sizes vdd} {
    return [expr {[clock_capacitance_ff $sizes] * $vdd * $vdd}]
}

package provide karlatch::handcalc 0.1
