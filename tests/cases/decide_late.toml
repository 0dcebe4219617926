# ------------------------------------------------------------------------------
# decide_late.toml  late-input decide bench on a stand-in netlist
# ------------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[vars]
case = "right"

[library]
cells     = ["comparator"]
layout    = ""
schematic = "tests/cases/decide_late/$case.spice"

[[cell]]
name  = "comparator"
ports = "CLK INP INN OUTP_B OUTN_B VDD VSS"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.2
temp    = -40

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.2
temp    = 125

[[bench]]
name = "decide_late"
deck = "benches/decide_late.sp"

[[spec]]
name   = "common_mode_late"
figure = "decide_late.wrong"
max    = 0
unit   = "decisions"
at     = {vcm = 0.6}

[spice]
options = "reltol=1e-4 klu"
