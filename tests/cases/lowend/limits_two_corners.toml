# ------------------------------------------------------------------------------
# limits_two_corners.toml  two corners of the specification
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.2
temp    = -40
