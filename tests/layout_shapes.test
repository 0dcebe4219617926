# ------------------------------------------------------------------------------
# layout_shapes.test  spacing check and gate pad reach of the layout library
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]

# These procedures call no Magic command, so plain tclsh reads their files.
foreach part {rules shapes devices rows} {
    source [file join $root layout lib $part.tcl]
}

# ==============================================================================
# Helpers
# ==============================================================================

# Whether a shape of net b is clear of a metal1 wire of net a, with planned
# shapes beside the recorded wires
proc clear {shape {planned {}} {wires {{metal1 a 0 0 100 52}}}} {
    set layout::wires $wires
    layout::clear_of [list $shape] b $planned
}

# A three-column device of two fingers with its gate row below
set shape [dict create \
    columns {-100 0 100} \
    metal   {{-123 -200 -77 200} {-23 -200 23 200} {77 -200 123 200}} \
    kit_x1  -130 \
    kit_x2  130 \
    bars    {{-100 -260 100 -220}} \
    half    200 \
    depth   200 \
    row_up  0 \
    row_down 260 \
    gate_y  -240]

# ==============================================================================
# Spacing against recorded wires
# ==============================================================================

test space-right {a shape at the metal1 space to the right is clear} -body {
    clear {metal1 128 0 200 52}
} -result 1

test space-right-inside {a shape one unit inside the space to the right is not} -body {
    clear {metal1 127 0 200 52}
} -result 0

test space-left {a shape at the metal1 space to the left is clear} -body {
    clear {metal1 -100 0 -28 52}
} -result 1

test space-left-inside {a shape one unit inside the space to the left is not} -body {
    clear {metal1 -100 0 -27 52}
} -result 0

test space-above-inside {a shape one unit inside the space above is not} -body {
    clear {metal1 0 79 100 120}
} -result 0

test via-space {via1 keeps its own space of 12 units} -body {
    list [clear {via1 112 0 164 52} {} {{via1 a 0 0 100 52}}] \
        [clear {via1 111 0 164 52} {} {{via1 a 0 0 100 52}}]
} -result {1 0}

test other-layer {metal2 over a metal1 wire is clear} -body {
    clear {metal2 0 0 100 52}
} -result 1

test same-net {a shape of the wire's own net may overlap it} -body {
    set layout::wires {{metal1 b 0 0 100 52}}
    layout::clear_of {{metal1 50 0 150 52}} b
} -result 1

# ==============================================================================
# Spacing against planned shapes
# ==============================================================================

test planned-inside {a planned shape of another net one unit too near fails} -body {
    clear {metal2 79 0 131 100} {{metal2 a 0 0 52 100}} {}
} -result 0

test planned-at-space {a planned shape of another net at the space is clear} -body {
    clear {metal2 80 0 132 100} {{metal2 a 0 0 52 100}} {}
} -result 1

test planned-same-net {a planned shape of the same net may overlap} -body {
    clear {metal2 0 0 52 100} {{metal2 b 0 0 52 100}} {}
} -result 1

test planned-and-wires {a shape clear of the planned ones still meets the wires} -body {
    clear {metal1 127 0 200 52} {{metal2 a 0 0 52 100}}
} -result 0

# ==============================================================================
# Garbled shapes
# ==============================================================================

test layer-unknown {a shape on metal3 stops the check} -body {
    clear {metal3 0 0 52 52}
} -returnCodes error -result {metal3 is no routing layer of the cell}

test shape-short {a shape without its fourth coordinate stops the check} -body {
    clear {metal1 128 0 200}
} -returnCodes error -match glob -result {can't use empty string as operand*}

# ==============================================================================
# Gate pad reach
# ==============================================================================

test reach-default {a left pad lies the gate offset beyond the outer column} -body {
    set form [layout::orient {DEV left bottom up down odd} $shape 0]
    list [dict get $form pad_x] [dict get $form left]
} -result {-190 -226}

test reach-given {an entry's own reach moves the left pad and edge out} -body {
    set form [layout::orient {DEV left bottom up down odd 150} $shape 0]
    list [dict get $form pad_x] [dict get $form left] [dict get $form right]
} -result {-250 -286 130}

test reach-mirrored {a mirrored entry takes its reach to the right} -body {
    set form [layout::orient {DEV left bottom up down odd 150} $shape 1]
    list [dict get $form pad_x] [dict get $form right] [dict get $form left]
} -result {250 286 -130}

cleanupTests
