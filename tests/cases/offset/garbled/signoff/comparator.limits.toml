# a limits file of one corner, beside a garbled table

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[spec]]
name   = "offset_sigma"
figure = "offset.offset_mv"
max    = 8.0
unit   = "mV"
