# ------------------------------------------------------------------------------
# layout_base.toml  DRC of the layout drawn from sizes_base.tcl
# ------------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[library]
cells     = ["comparator"]
layout    = "build/layout_base/{cell}.mag"
schematic = "build/layout_base/{cell}.spice"
