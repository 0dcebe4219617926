# ------------------------------------------------------------------------------
# rules.tcl  sky130 drawing rules of the layout library
# ------------------------------------------------------------------------------

namespace eval ::layout {

# Cell scripts import every procedure of the library
namespace export *

# ==============================================================================
# Kit models
# ==============================================================================

#   model          type   lmin  gate layer
variable models {
    nfet_01v8_lvt  {nfet  0.15  nmoslvt}
    pfet_01v8_lvt  {pfet  0.35  pmoslvt}
}

# Least finger width in um
variable finger_min 0.42

# ==============================================================================
# Geometry
# ==============================================================================

# All lengths are Magic internal units of 5 nm
variable rule

# Metal, vias and contacts. Via spaces lie between the drawn via areas, whose
# cuts Magic insets.
set rule(metal_space)     28
set rule(via_space)       12
set rule(via_size)        52
set rule(via_pad)         36
set rule(contact_half)    17
set rule(pad_size)        66
set rule(li_overlap)      16

# Device wiring
set rule(stripe_half)     23
set rule(bus_gap)         28
set rule(bus_height)      52
set rule(gate_offset)     90
set rule(long_gate)       100
set rule(pin_offset)      54
set rule(track_height)    52

# The row gap keeps the diffusions of neighbouring devices 0.3 um apart
set rule(row_gap)         60
set rule(edge_margin)     60

# Rails and taps
set rule(rail_height)     96
set rule(rail_margin)     60
set rule(tap_half)        41
set rule(tap_inset)       40
set rule(tap_enclosure)   28
set rule(tap_pitch)      1000

# Magic's latch-up rules reach 15 um from the centre of a tap contact, of
# which 14.9 um are counted
set rule(tap_reach)      2980

}
