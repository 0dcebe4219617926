# First-cut sizing of the comparator

## 1 Design

The comparator is the modified double-tail comparator of Design and Simulation of Low-Power, High-Speed Double-Tail Comparators, section 3, figure 3. The first stage (MTAIL1, MSWN, MSWP, MINP, MINN, the reset pair MRSTN and MRSTP, and the control pair MCN and MCP) discharges fn and fp from VDD when CLK rises. The control pair restores the slower node, and the switch under that branch opens, so the first stage regenerates by itself. The latch (MTAIL2, MLP1, MLP2, MLN1, MLN2) is held low by MRP and MRN until fn or fp falls, and one inverter on each latch node drives the active-low outputs.

The sizes below are a hand-calculated first cut, tuned with schematic runs of the project's benches. They are held in design/comparator/sizes.tcl, which sets both the schematic and the layout. W is the total width of a device.

| Device | Type | W (um) | L (um) | nf | Reason |
|---|---|---|---|---|---|
| MTAIL1 | nfet_01v8_lvt | 16.0 | 0.15 | 8 | discharge time at ss_cold with R and C extracted (section 7); nf 8 gave 9 ps less delay there than nf 4 |
| MSWN, MSWP | nfet_01v8_lvt | 8.0 | 0.15 | 2 | gate load on fn and fp against plateau height at 1.1 V |
| MINP, MINN | nfet_01v8_lvt | 30.0 | 0.50 | 4 | offset, and current at the low common mode |
| MRSTN, MRSTP | pfet_01v8_lvt | 4.0 | 0.35 | 1 | full reset of fn and fp within 2 ns at ss_cold |
| MCN, MCP | pfet_01v8_lvt | 8.0 | 0.35 | 2 | plateau of fn and fp at high common mode |
| MCKN | nfet_01v8_lvt | 3.0 | 0.15 | 1 | clkb falls fast enough to start the latch tail without delay (section 7) |
| MCKP | pfet_01v8_lvt | 2.0 | 0.35 | 1 | clock inverter |
| MTAIL2 | pfet_01v8_lvt | 8.0 | 0.50 | 2 | latch current against standby leakage |
| MLP1, MLP2 | pfet_01v8_lvt | 4.0 | 0.35 | 1 | latch |
| MLN1, MLN2 | nfet_01v8_lvt | 1.0 | 0.15 | 1 | latch |
| MRP, MRN | nfet_01v8_lvt | 0.60 | 0.15 | 1 | early latch release at low common mode |
| MOPN, MONN | nfet_01v8_lvt | 3.0 | 0.15 | 1 | output fall into 20 fF |
| MOPP, MONP | pfet_01v8_lvt | 1.0 | 0.35 | 1 | output reset within the clock-low phase |

## 2 Standby current

With CLK low, fn and fp are at VDD, MRP and MRN hold lp and ln at ground and MTAIL2 is off with nearly the whole supply across it. Its off current therefore sets the standby current at ff_hot. A lone pfet_01v8_lvt of 8/0.5 with VSD = 1.2 V and VGS = 0 at ff and 125 C draws 0.51 uA in ngspice with the kit's spinit (tests/handcalc.test, standby-tail), which leaves 0.49 uA of the 1.0 uA limit for the other devices and for margin. The standby bench gives 0.515 uA at ff_hot on the extracted netlist, within 1 % of the lone device, so the off NMOS devices (output inverters, clock inverter, MTAIL1) add little. A longer MTAIL2 (20/1.0 in an earlier trial) leaked less but put about 170 fF of gate on clkb, which cost 0.2 pJ a comparison.

Note that the kit's models give very different results for fingered devices without `set ngbehavior=hsa` (the kit's spinit), so every ngspice run of the project starts from that file, as `signoff` does.

## 3 Offset

The kit's mismatch coefficients are 5.46 mV um for nfet_01v8_lvt and 10.9 mV um for pfet_01v8_lvt, so a pair has sigma of A_VT times the square root of 2/WL. Terms after the input pair are divided by the first-stage gain, taken as gm/ID of the input (about 20 per volt near threshold) times the 0.4 V drop of fn and fp that releases MRP and MRN, which gives 8. The budget is listed in the table below.

| Pair | W/L (um) | Pair sigma | Divided by | Input-referred |
|---|---|---|---|---|
| MINP, MINN | 30/0.5 | 2.0 mV | 1 | 2.0 mV |
| MCN, MCP | 8/0.35 | 9.2 mV | 8 | 1.2 mV |
| MRP, MRN | 0.6/0.15 | 25.7 mV | 8 | 3.2 mV |
| MLN1, MLN2 | 1/0.15 | 19.9 mV | 8 | 2.5 mV |
| MLP1, MLP2 | 4/0.35 | 13.0 mV | 8 | 1.6 mV |
| Sum of squares | | | | 4.9 mV |

The sum meets the 6.5 mV target of the design review (finding 4). As a planning check outside CI, a slow input ramp (1 mV per clock cycle) was run on the schematic with the kit's mismatch models for 30 fixed seeds at tt and at ss_hot. It gave a sigma of 3.55 mV (mean 1.15 mV) at tt and 3.66 mV (mean 1.22 mV) at ss_hot. The ramp carries the decision of the previous cycle into the next one, so these figures are no substitute for the bisection bench, which is not built yet.

## 4 Delay and energy

The delay at dVin = 10 mV and Vcm = 0.6 V is set mostly by the first stage. fn and fp fall from VDD until the control pair and the switches take over, and the latch is released once the leading node has fallen far enough to weaken MRP. Widening the control pair or the switches adds gate capacitance on fn and fp as fast as it adds current, so the first stage has a broad optimum. Wider reset devices add drain capacitance on fn, and narrower ones leave fn short of VDD at the next rising edge, which shows up as wrong decisions in the decide bench.

The energy is dominated by the charge of fn, fp and the latch nodes. The clock source is counted with the charge that it pushes into CLK on the rising edge, as a CMOS driver would draw it from its supply. That share is about 53 fJ at tt, within a band of 0.5 to 1.0 of the full gate charge of the clocked devices (tests/handcalc.test, energy-clock).

## 5 Common-mode window

Two points of the common-mode row are not met by the first cut.

At Vcm = 0.45 V and ss_cold the input devices are in weak inversion, and the first stage needs several nanoseconds to decide against the 2 ns evaluation phase. A narrower MRP and MRN release the latch earlier, and 0.5/0.15 decided wrongly there, so 0.6/0.15 is used.

At Vcm = 1.1 V and ss_cold the decision repeats the previous one. After a decision, the winning side's source node (sn or sp) has been pulled to ground, and in the 2 ns reset phase the input device recharges it only as a source follower, so it starts the next evaluation about 70 to 100 mV below the other side. That imbalance outweighs a 50 mV input at high common mode, where the input devices are strongly on. The switches, which equalise sn and sp through the tail node in reset, are then near threshold. The same mechanism makes some mismatch samples decide wrongly at 1.1 V and tt. A stronger control pair raised the plateau of fn and fp but did not remove the imbalance, and it slowed the low end.

The design review asks for the plateau of fn and fp at Vcm = 1.1 V to stay above the threshold of MRP and MRN at every corner. The first cut does not meet that target at three corners, as the table below shows. The plateau is the lowest value of fn within 600 ps of the clock edge with both inputs at 1.1 V, and the threshold is the model's vth of a lone 0.6/0.15 nfet_01v8_lvt at VGS = VDS = 0.6 V. Both come from one ngspice run a corner on the schematic netlist with the kit's spinit, outside CI.

| Corner | Plateau | MRP threshold | Margin | Wrong at 1.1 V, extracted |
|---|---|---|---|---|
| tt | 0.553 V | 0.606 V | -53 mV | 0 |
| ss_cold | 0.513 V | 0.737 V | -224 mV | 4 |
| ss_hot | 0.587 V | 0.575 V | +12 mV | 3 |
| ff_cold | 0.535 V | 0.613 V | -78 mV | 0 |
| ff_hot | 0.592 V | 0.445 V | +147 mV | 0 |

The margin alone does not predict the decisions. MRP and MRN release the latch gradually in weak inversion, so tt and ff_cold decide right below the threshold, while ss_hot decides wrongly above it because of the imbalance described next.

The mechanism was confirmed on trial netlists at ss_cold and 1.1 V (`signoff sim signoff/comparator.toml decide --schematic --corner ss_cold --at vcm=1.1` on a copy of the project whose netlist had one added device). The results are listed in the table below.

| Added to the schematic netlist | Wrong decisions in eight |
|---|---|
| nothing | 4 |
| nfet_01v8_lvt 1/0.15 from sn to sp, gate on clkb | 0 |
| pfet_01v8_lvt 4/0.35 from each output to VDD, gate on CLK | 2 |
| nfet_01v8_lvt 1/0.15 from lp and from ln to VSS, gate on clkb | 2 |

With the sn-to-sp device, the schematic decides right at every corner and common mode except 0.45 V at ss_cold, with the same worst delay (0.702 ns) and energy (0.454 pJ). That device is not in the architecture that the design review covered, so it is not taken into the cell here. It is proposed for the next change of the circuit, which needs its own design review.

The release devices were varied on the extracted layout of that time (clock still on metal3), with every other size as in section 1, to see how far the low end moves. The number of wrong decisions in eight is listed in the table below (`signoff sim signoff/comparator.toml decide` on a copy of the project with the changed sizes).

| MRP, MRN | ss_cold 0.45 V | ff_cold 0.45 V | ss_cold 1.1 V | ss_hot 1.1 V | Worst delay |
|---|---|---|---|---|---|
| 0.60/0.15 | 8 | 8 | 4 | 3 | 0.877 ns |
| 0.50/0.15 | 8 | 0 | 4 | 4 | 0.875 ns |
| 0.42/0.15 | 1 | 0 | 4 | 4 | 0.891 ns |

The narrowest release devices free the latch before the first stage has decided. At ss_cold and 0.45 V the first decision from the operating point then comes out reversed, and the latch decides on its own mismatch, so 0.6/0.15 is kept.

## 6 Results

The figures below come from two kinds of run on the sizes of section 1. The schematic figures are from `signoff sim signoff/comparator.toml BENCH --schematic`, and the extracted figures from `signoff run signoff/comparator.toml`, which simulates the netlist that Magic extracts from the layout (C only, 93.0 fF of wiring, cell 22.96 by 26.31 um, routed on li, metal1 and metal2).

The delay at dVin = 10 mV and Vcm = 0.6 V is listed in the table below, with the discharge and latch parts of the extracted delay.

| Corner | Schematic | Extracted | Discharge | Latch |
|---|---|---|---|---|
| tt | 0.554 ns | 0.686 ns | 0.457 ns | 0.229 ns |
| ss_cold | 0.702 ns | 0.876 ns | 0.555 ns | 0.321 ns |
| ss_hot | 0.678 ns | 0.841 ns | 0.611 ns | 0.230 ns |
| ff_cold | 0.461 ns | 0.557 ns | 0.369 ns | 0.188 ns |
| ff_hot | 0.480 ns | 0.570 ns | 0.443 ns | 0.127 ns |

The energy per comparison and the standby current are listed in the table below. The energy includes the clock source.

| Corner | Energy, schematic | Energy, extracted | Clock share, extracted | Standby, extracted |
|---|---|---|---|---|
| tt | 0.337 pJ | 0.421 pJ | 0.077 pJ | 0.0007 uA |
| ss_cold | 0.277 pJ | 0.336 pJ | 0.070 pJ | 0.00003 uA |
| ss_hot | 0.367 pJ | 0.454 pJ | 0.080 pJ | 0.020 uA |
| ff_cold | 0.331 pJ | 0.417 pJ | 0.077 pJ | 0.00006 uA |
| ff_hot | 0.455 pJ | 0.552 pJ | 0.086 pJ | 0.515 uA |

The decide bench gives eight decisions at +50 mV and -50 mV in turn. The number of wrong, late or reversed decisions on the extracted netlist is listed in the table below.

| Corner | 0.45 V | 0.6 V | 0.8 V | 1.1 V |
|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 |
| ss_cold | 8 | 0 | 0 | 4 |
| ss_hot | 0 | 0 | 0 | 3 |
| ff_cold | 8 | 0 | 0 | 0 |
| ff_hot | 0 | 0 | 0 | 0 |

On the schematic, ff_cold at 0.45 V and ss_hot at 1.1 V are right in all eight decisions, so the wiring capacitance moves both points over the edge. With 40 mismatch samples at tt, three samples give wrong decisions at 0.45 V (four, one and one of eight) and two at 1.1 V (four and three of eight).
