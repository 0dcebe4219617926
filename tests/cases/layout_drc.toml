# ------------------------------------------------------------------------------
# layout_drc.toml  DRC and LVS of a layout drawn from a test sizes file
# ------------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[vars]
folder = "layout_base"

[library]
cells     = ["comparator"]
layout    = "build/$folder/{cell}.mag"
schematic = "build/$folder/{cell}.spice"
