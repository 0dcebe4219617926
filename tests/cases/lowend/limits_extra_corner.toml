# ------------------------------------------------------------------------------
# limits_extra_corner.toml  corners with one the tables do not hold
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "tt_hot"
process = "tt"
vdd     = 1.2
temp    = 125
