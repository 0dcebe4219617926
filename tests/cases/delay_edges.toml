# ------------------------------------------------------------------------------
# delay_edges.toml  delay bench on a test case netlist
# ------------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[vars]
case = "slow_p"

[library]
cells     = ["comparator"]
layout    = ""
schematic = "tests/cases/delay/$case.spice"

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
name = "delay"
deck = "benches/delay.sp"

[[spec]]
name   = "delay"
figure = "delay.delay_ns"
max    = 1.0
unit   = "ns"

[spice]
options = "reltol=1e-4 klu"
