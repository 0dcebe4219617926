# ------------------------------------------------------------------------------
# spec_garbled.tcl  specification with an unbalanced brace
# ------------------------------------------------------------------------------

set specification {
    kit     sky130
    supply  1.2
    delay   {max_ns 1.0  dvin_mv 10  vcm 0.6
