# Reference topologies

## 1 Design

Three comparators are drawn beside the shipped cell so that the sizing engine and its model agreement can be run on every topology of Design and Simulation of Low-Power, High-Speed Double-Tail Comparators (sections 2 and 3). They are xschem schematics with their own symbols, netlisted in batch mode into build/netlist/NAME.spice with a .subckt NAME, and they are not laid out. Every device is nfet_01v8_lvt or pfet_01v8_lvt, no PMOS has L below 0.35 um, and bulks are VSS for NMOS and VDD for PMOS.

The cells are listed in the table below.

| Cell | Folder | Topology | Devices |
|---|---|---|---|
| conventional | design/conventional | conventional dynamic comparator (section 2) | 17 |
| double_tail | design/double_tail | conventional double-tail comparator (section 2) | 18 |
| modified | design/modified | modified double-tail comparator (section 3), the shipped cell without MEQ | 22 |

Each cell has the pins of the shipped comparator, in the same order, as the table below lists.

| Pin | Direction | Function |
|---|---|---|
| CLK | input | low resets, high evaluates |
| INP, INN | input | differential input |
| OUTP_B | output | high during reset, falls when INP is above INN at the rising edge of CLK |
| OUTN_B | output | high during reset, falls when INN is above INP |
| VDD, VSS | supply | 1.2 V and ground |

The schematics are drawn by design/NAME/draw_schematic.tcl with the drawing procedures of lib/karlatch/draw.tcl, which also draws the shipped cell. `bin/karlatch schematic` and `check-schematic` work on each cell with its own sizes.tcl, and `make netlist` checks every schematic against its sizes before it netlists it.

## 2 Conventional dynamic comparator

The input pair sits under a latch of two cross-coupled inverters, and one tail device clocks the whole stack. While CLK is low, MRSTP and MRSTN hold lp and ln at VDD. When CLK rises, the input pair discharges dp and dn and, through MLN1 and MLN2, the latch nodes. The side with the higher input falls first (lp when INP is above INN), and the latch regenerates once the cross-coupled PMOS devices turn on. Because the leading latch node falls, each side drives its pin through two inverters, so OUTP_B falls when lp falls. The node names lp and ln are kept for the benches, which probe v(xdut.lp) and v(xdut.ln).

The input pair and the tail are those of the shipped cell, and every other device but the first buffer inverter takes the size of its counterpart there. The devices are listed in the table below.

| Device | Type | Drain | Gate | Source | W (um) | L (um) | nf | Size from |
|---|---|---|---|---|---|---|---|---|
| MTAIL | nfet_01v8_lvt | tail | CLK | VSS | 16.0 | 0.15 | 8 | MTAIL1 |
| MINP | nfet_01v8_lvt | dp | INP | tail | 30.0 | 0.50 | 4 | MINP |
| MINN | nfet_01v8_lvt | dn | INN | tail | 30.0 | 0.50 | 4 | MINN |
| MLN1 | nfet_01v8_lvt | lp | ln | dp | 1.0 | 0.15 | 1 | MLN1 |
| MLN2 | nfet_01v8_lvt | ln | lp | dn | 1.0 | 0.15 | 1 | MLN2 |
| MLP1 | pfet_01v8_lvt | lp | ln | VDD | 4.0 | 0.35 | 1 | MLP1 |
| MLP2 | pfet_01v8_lvt | ln | lp | VDD | 4.0 | 0.35 | 1 | MLP2 |
| MRSTP | pfet_01v8_lvt | lp | CLK | VDD | 4.0 | 0.35 | 1 | MRSTP |
| MRSTN | pfet_01v8_lvt | ln | CLK | VDD | 4.0 | 0.35 | 1 | MRSTN |
| MBPN, MBNN | nfet_01v8_lvt | bp, bn | lp, ln | VSS | 1.0 | 0.15 | 1 | new, clears bp and bn during reset only |
| MBPP, MBNP | pfet_01v8_lvt | bp, bn | lp, ln | VDD | 2.0 | 0.35 | 1 | new, drives the output NMOS gate on the timed edge |
| MOPN, MONN | nfet_01v8_lvt | OUTP_B, OUTN_B | bp, bn | VSS | 3.0 | 0.15 | 1 | MOPN, MONN |
| MOPP, MONP | pfet_01v8_lvt | OUTP_B, OUTN_B | bp, bn | VDD | 1.0 | 0.35 | 1 | MOPP, MONP |

Note that MBPP and MBNP are off with the full supply across them during reset, which is the leakage path that the shipped cell avoids with its single output inverter.

## 3 Conventional double-tail comparator

The first stage (MTAIL1, MINP, MINN and the reset pair) discharges fn and fp from VDD when CLK rises, and both nodes fall all the way to ground during evaluation. The latch, with its own tail MTAIL2 on clkb, is held low by MRP and MRN until fn or fp falls, and one inverter on each latch node drives the pin. It is the shipped cell without the control pair MCN and MCP, the switches MSWN and MSWP and the equaliser MEQ, with the input devices on the tail node.

Every device keeps the size of the same device in the shipped cell, as the table below lists.

| Device | Type | Drain | Gate | Source | W (um) | L (um) | nf |
|---|---|---|---|---|---|---|---|
| MTAIL1 | nfet_01v8_lvt | tail | CLK | VSS | 16.0 | 0.15 | 8 |
| MINP | nfet_01v8_lvt | fn | INP | tail | 30.0 | 0.50 | 4 |
| MINN | nfet_01v8_lvt | fp | INN | tail | 30.0 | 0.50 | 4 |
| MRSTN | pfet_01v8_lvt | fn | CLK | VDD | 4.0 | 0.35 | 1 |
| MRSTP | pfet_01v8_lvt | fp | CLK | VDD | 4.0 | 0.35 | 1 |
| MCKN | nfet_01v8_lvt | clkb | CLK | VSS | 3.0 | 0.15 | 1 |
| MCKP | pfet_01v8_lvt | clkb | CLK | VDD | 2.0 | 0.35 | 1 |
| MTAIL2 | pfet_01v8_lvt | top | clkb | VDD | 8.0 | 0.50 | 2 |
| MLP1, MLP2 | pfet_01v8_lvt | lp, ln | ln, lp | top | 4.0 | 0.35 | 1 |
| MLN1, MLN2 | nfet_01v8_lvt | lp, ln | ln, lp | VSS | 1.0 | 0.15 | 1 |
| MRP | nfet_01v8_lvt | lp | fn | VSS | 0.60 | 0.15 | 1 |
| MRN | nfet_01v8_lvt | ln | fp | VSS | 0.60 | 0.15 | 1 |
| MOPN, MONN | nfet_01v8_lvt | OUTP_B, OUTN_B | lp, ln | VSS | 3.0 | 0.15 | 1 |
| MOPP, MONP | pfet_01v8_lvt | OUTP_B, OUTN_B | lp, ln | VDD | 1.0 | 0.35 | 1 |

## 4 Modified double-tail comparator

The cell is the shipped comparator without the source-node equaliser MEQ, which is the form that the reference paper gives apart from the output reset PMOS MOPR and MONR that it shares with the shipped cell. Its circuit and placement are read from design/comparator/circuit.tcl, the file that the shipped cell is drawn from, so the two schematics differ in MEQ alone.

design/modified/sizes.tcl is generated by `make modified-sizes` (`karlatch derive-sizes`) from design/comparator/sizes.tcl without MEQ and is never edited by hand. The netlist rule of the cell runs `karlatch check-derived` first, so a comparator size that changes without the modified sizes following stops the build. `make schematic` writes the derived sizes again before it writes the schematics. At the time of the measurement in section 5 the sizes were those of the shipped cell in doc/first_cut.md, section 1, less MEQ.

## 5 Delay

The schematic delay of each cell was measured at tt, Vcm 0.6 V, dVin 10 mV and 20 fF on each output, from the 50 % point of the rising CLK edge to the 50 % point of the falling output. The OUTP_B edge is the first evaluation after the operating point with INP leading, and the OUTN_B edge is the second with INN leading. The figures are listed in the table below.

| Cell | OUTP_B edge (ns) | OUTN_B edge (ns) | Against the shipped cell, per edge |
|---|---|---|---|
| comparator (shipped) | 0.528 | 0.508 | 1 |
| modified | 0.527 | 0.510 | 1.00, 1.00 |
| double_tail | 0.440 | 0.424 | 0.83, 0.83 |
| conventional | 0.610 | 0.513 | 1.16, 1.01 |

The conventional and double-tail cells must lie within 0.75 to 1.33 times the shipped cell's delay on each edge, so that the topologies are compared in one delay class. Both did at their starting sizes, so no size was changed for delay.

The shipped cell was measured with `make netlist tables` followed by `signoff sim signoff/comparator.toml delay --corner tt --schematic`. The other cells were run from a copy of the deck that this command writes (build/signoff/comparator.sim.delay/spec/delay/tt/run.sp), with the cell's netlist included in place of cells.spice, the instance renamed to the cell and `set num_threads=1` before `run`. Each copy was run with `ngspice -b run.sp` and a .spiceinit beside it holding the kit's spinit settings (`set ngbehavior=hsa`, `set ng_nomodcheck`). The same copy run on the shipped netlist gives the figures of the signoff command to the last printed digit.

The bench takes the latch to regenerate when lp leads ln by 10 % of the supply on the OUTP_B edge. In the conventional cell lp falls first, so its copy measured the spread with the opposite sign. This moves only the split between discharge and latch time, not the pin delay.

The two edges of the conventional cell differ because dp and dn are recharged only through MLN1 and MLN2 during reset. They start the first evaluation at 0.95 V from the operating point and the second at 0.53 V, so the first evaluation has more charge to remove (discharge time 0.226 ns against 0.153 ns). In the double-tail cells the two edges differ by less than 20 ps.
