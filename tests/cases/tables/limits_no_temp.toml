[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.2
