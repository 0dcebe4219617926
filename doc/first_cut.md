# First-cut sizing of the comparator

## 1 Design

The comparator is the modified double-tail comparator of Design and Simulation of Low-Power, High-Speed Double-Tail Comparators, section 3, figure 3. The first stage (MTAIL1, MSWN, MSWP, MINP, MINN, the reset pair MRSTN and MRSTP, and the control pair MCN and MCP) discharges fn and fp from VDD when CLK rises. The control pair restores the slower node, and the switch under that branch opens, so the first stage regenerates by itself. The latch (MTAIL2, MLP1, MLP2, MLN1, MLN2) is held low by MRP and MRN until fn or fp falls, and one inverter on each latch node drives the active-low outputs. A PMOS with its gate on CLK (MOPR, MONR) pulls each output up from the falling clock edge (section 8.7).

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
| MOPP, MONP | pfet_01v8_lvt | 1.0 | 0.35 | 1 | hold the losing output at VDD while its latch node is low |
| MOPR, MONR | pfet_01v8_lvt | 0.50 | 0.35 | 1 | output reset from the falling clock edge, gate on CLK (section 8.7) |
| MEQ | nfet_01v8_lvt | 6.0 | 0.15 | 1 | equalises sn and sp during reset, gate on clkb (section 8.1) |

## 2 Standby current

With CLK low, fn and fp are at VDD, MRP and MRN hold lp and ln at ground, MOPR and MONR are on and MTAIL2 is off with nearly the whole supply across it. Its off current therefore sets the standby current at ff_hot. A lone pfet_01v8_lvt of 8/0.5 with VSD = 1.2 V and VGS = 0 at ff and 125 C draws 0.51 uA in ngspice with the kit's spinit (tests/handcalc.test, standby-tail), which leaves 0.49 uA of the 1.0 uA limit for the other devices and for margin. The standby bench gives 0.515 uA at ff_hot on the extracted netlist, within 1 % of the lone device, so the off NMOS devices (output inverters, clock inverter, MTAIL1) add little. A longer MTAIL2 (20/1.0 in an earlier trial) leaked less but put about 170 fF of gate on clkb, which cost 0.2 pJ a comparison.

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

The sum meets the 6.5 mV target of the design review (finding 4). As a planning check outside CI, a slow input ramp (1 mV per clock cycle) was run on the schematic with the kit's mismatch models for 30 fixed seeds at tt and at ss_hot. It gave a sigma of 3.55 mV (mean 1.15 mV) at tt and 3.66 mV (mean 1.22 mV) at ss_hot. The ramp carries the decision of the previous cycle into the next one, so these figures are no substitute for the bisection bench. That bench (doc/offset.md) later gave 6.50 mV on the schematic at tt and 7.21 mV on the extracted cell, and the release pair and the latch PMOS turned out to weigh more than the division by 8 above allows.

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

## 6 Results of the first cut

The figures below describe the first cut as it was signed off with capacitance-only extraction, with MTAIL1 at 12 um and nf 4 and MCKN at 1 um. Section 7 gives the present layout with wire resistance. They come from two kinds of run. The schematic figures are from `signoff sim signoff/comparator.toml BENCH --schematic`, and the extracted figures from `signoff run signoff/comparator.toml`, which simulates the netlist that Magic extracts from the layout (C only, 93.0 fF of wiring, cell 22.96 by 26.31 um, routed on li, metal1 and metal2).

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

## 7 Wire resistance

The locked specification holds every row on a netlist with wire resistance (`parasitics = "rc"`). With R and C extracted, the first cut missed the delay row (1.003 ns at ss_cold against 0.876 ns with C only), so the layout was reworked before the sizes were touched.

### 7.1 Where the resistance sat

Each net's resistors in the first cut's R and C netlist were set to 1 mohm in turn, and the delay deck that `signoff` leaves was rerun at ss_cold and tt (ngspice directly, outside CI, first-cut bench timing OUTP_B only). The change of delay is listed in the table below.

| Resistors shorted | ss_cold | tt |
|---|---|---|
| none (1.006 and 0.790 ns) | 0 | 0 |
| all | -126 ps | -105 ps |
| INP, INN | -27 ps | -23 ps |
| VSS | -24 ps | -24 ps |
| lp, ln | -20 ps | -13 ps |
| sn, sp | -15 ps | -13 ps |
| top | -14 ps | -9 ps |
| tail | -12 ps | -10 ps |
| CLK, clkb | -9 ps | -8 ps |
| VDD | -4 ps | -3 ps |
| fn, fp, OUTP_B, OUTN_B | 0 to -1 ps | 0 to -1 ps |

Almost all of it sat in the last piece to each device terminal. Shorting only those pieces on the signal nets gave -90 ps at ss_cold, against -2 ps for every other signal piece, and on VSS -24 ps against -3 ps for the rail network. Magic places a gate terminal at the middle of the channel, so a gate piece holds the poly contact (152 ohm in the kit's extraction rules), the poly up to the middle of the finger and any local interconnect on the way. The input fingers (7.5 um, contacted at one end) came to 540 to 600 ohm each, and the li bar added 59 ohm a finger. Fingers of 0.15 um gates are contacted alternately at both ends by the kit, and the generator joined the two contact rows with an li loop around the device. More fingers alone made the delay worse (input nf 8: +50 ps at ss_cold), because the li bar grew longer and the cell wider.

### 7.2 Layout changes

Every gate is now joined on metal1 over the kit's contact metal (viagate 100), top and bottom contact rows meet on a metal1 vertical at the gate pad, and a terminal stripe that meets a gate row crosses it on metal2. No poly or li is used as a wire. Gates of 0.5 um and longer (MINP, MINN, MTAIL2) are contacted at both ends. A second contact row on the shorter gates added 45 ps at tt through its wiring capacitance. The tap strips keep their diffusion and rails and are contacted in short pieces at most 5 um apart, since Magic makes a node at every contact of a continuous strip.

The effective resistance from each net's port to each gate, computed from the resistor network of the extracted netlist, is listed in the table below.

| Device | First cut | Present |
|---|---|---|
| MINP, MINN | 615 to 793 ohm | 277 ohm |
| MTAIL1 | 761 to 1124 ohm | 470 to 514 ohm |
| MSWN, MSWP | 967 to 1261 ohm | 880 ohm |
| MRP, MRN | 382 ohm | 332 ohm |
| MLN1, MLN2 | 456 ohm | 406 ohm |
| MLP1, MLP2 | 561 ohm | 504 ohm |
| MOPN, MONN | 763 ohm | 713 ohm |
| MCKN | 453 ohm | 403 ohm |

MTAIL1 and the switches stay high because the kit contacts only alternate fingers of 0.15 um gates at either end.

### 7.3 Sizes after the layout

With the reworked layout the worst delay was 0.993 ns at ss_cold. MTAIL1 at nf 4, 6, 8, 10 and 12 gave 1.002, 0.995, 0.993, 1.002 and 1.006 ns there, so nf 8 is kept. MTAIL1 at 16 um and MCKN at 3 um then brought the worst delay to 0.966 ns (`signoff sim signoff/comparator.toml delay` on copies of the project). The wider MCKN pulls clkb down sooner at the rising clock edge, which turns MTAIL2 on earlier. In the same kind of run, two fingers on each output NMOS were 17 ps slower and 1.5 um latch NMOS 22 ps slower.

### 7.4 Results

The delay of each edge with C only and with R and C extracted is listed in the table below. The R and C figures come from `signoff run signoff/comparator.toml` on commit fa3f7a8, and the C-only figures from `signoff sim` of the delay bench on a copy of the same tree with a scratch configuration that repeats the corners and sets `parasitics = "c"`.

| Corner | C only, OUTP_B | C only, OUTN_B | R and C, OUTP_B | R and C, OUTN_B | R and C, discharge and latch of the slower edge |
|---|---|---|---|---|---|
| tt | 0.662 ns | 0.645 ns | 0.747 ns | 0.734 ns | 0.490 and 0.256 ns |
| ss_cold | 0.862 ns | 0.857 ns | 0.966 ns | 0.962 ns | 0.606 and 0.360 ns |
| ss_hot | 0.797 ns | 0.796 ns | 0.870 ns | 0.885 ns | 0.656 and 0.229 ns |
| ff_cold | 0.545 ns | 0.538 ns | 0.639 ns | 0.634 ns | 0.423 and 0.216 ns |
| ff_hot | 0.540 ns | 0.530 ns | 0.615 ns | 0.604 ns | 0.473 and 0.142 ns |

The other rows of the same run are listed in the table below.

| Corner | Energy | Clock share | Standby | Plateau margin at 1.1 V |
|---|---|---|---|---|
| tt | 0.458 pJ | 0.090 pJ | 0.0007 uA | -40 mV |
| ss_cold | 0.363 pJ | 0.082 pJ | 0.00003 uA | -201 mV |
| ss_hot | 0.490 pJ | 0.092 pJ | 0.021 uA | +22 mV |
| ff_cold | 0.454 pJ | 0.090 pJ | 0.00006 uA | -64 mV |
| ff_hot | 0.598 pJ | 0.100 pJ | 0.524 uA | +150 mV |

The decide bench is right at 0.6 and 0.8 V at every corner. It makes 8 wrong decisions of 8 at 0.45 V at ss_cold and ff_cold, and 4 at 1.1 V at ss_cold and ss_hot. With mismatch at tt, 4 of 40 samples decide wrongly at 0.45 V and 7 of 40 at 1.1 V. The cell measures 23.10 by 27.77 um (643.45 um2).

### 7.5 Netlist size and simulation time

The resistor count of each net of the extracted netlist is listed in the table below.

| Net | VSS | VDD | fn | fp | CLK | tail | INP | INN | sn | sp | lp | ln | clkb | OUTP_B | OUTN_B | top | Total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| First cut | 790 | 290 | 22 | 22 | 16 | 13 | 7 | 7 | 11 | 13 | 12 | 12 | 5 | 8 | 8 | 5 | 1241 |
| Present | 218 | 81 | 23 | 22 | 22 | 23 | 15 | 14 | 12 | 14 | 12 | 12 | 11 | 8 | 8 | 5 | 500 |

The simulation time of one run of each bench at tt is listed in the table below. Each is the transient analysis time that ngspice reports with `rusage all`, model loading apart, the best of two or three runs pinned to one core of a machine that had other simulations running, so the figures carry about 20 % of noise. ngspice uses KLU (`option klu`) in both.

| Run | First cut netlist | Present netlist |
|---|---|---|
| one 4 ns delay cycle, 2 ps step | 1.86 s | 1.57 s |
| one 4 ns delay cycle, 5 ps step | 0.74 s | 0.64 s |
| delay bench as committed, two cycles, 5 ps step | | 1.41 s |
| decide bench, eight cycles, at 0.6 V | 16.3 s (2 ps step) | 3.3 s (10 ps step) |
| energy bench, nine cycles, 2 ps step | 19 s | 16 s |
| plateau bench | | 0.70 s |
| standby bench | | 0.02 s |

The leaner netlist saves about 15 % of a delay run. Most of the gain below 1 s comes from the coarser time step of the benches: a 5 ps step moved the extracted delay by 0.2 ps against 2 ps, and a 10 ps step gave the same decide counts as 2 ps at every corner and common mode of the first cut, in about a third of the time.

## 8 Common-mode window

### 8.1 Source-node equaliser

At Vcm = 1.1 V the comparator repeated its previous decision at ss_cold and ss_hot. The probe below measures sn minus sp just before each rising clock edge of the decide bench at 1.1 V and +/-50 mV, with and without an nfet_01v8_lvt of width W and L 0.15 um from sn to sp with its gate on clkb (MEQ). It ran ngspice on the decide decks that `signoff run` left for commit 760bab3, with the device line added to the extracted R and C netlist, outside CI. The first cycle starts from the operating point, and the input changes sign every cycle.

| Corner | MEQ W | Wrong of 8 | sn - sp at the rising edges, cycles 1 to 4 |
|---|---|---|---|
| ss_cold | none | 4 | +14, -89, -34, -90 mV |
| ss_cold | 1 um | 4 | +14, -57, +54, -57 mV |
| ss_cold | 2 um | 4 | +12, -40, +38, -40 mV |
| ss_cold | 4 um | 0 | +9, -27, +27, -27 mV |
| ss_cold | 6 um | 0 | +6, -20, +20, -20 mV |
| ss_hot | none | 4 | +10, -88, -44, -89 mV |
| ss_hot | 1 um | 0 | +9, -61, +60, -59 mV |
| ss_hot | 4 um | 0 | +6, -22, +22, -22 mV |
| tt | none | 0 | +5, -60, +61, -60 mV |
| tt | 4 um | 0 | +3, -14, +15, -14 mV |

Without MEQ the winning side's source node starts the next evaluation far below the other, and at ss_cold and ss_hot that imbalance outweighs the input, so the sign of sn minus sp follows the previous decision. From 1 um on, the sign follows the input, but ss_cold still decides wrongly with 1 and 2 um, so the remaining imbalance of 40 to 57 mV is still too large there. With the present sizes (MTAIL1 16 um, MCKN 3 um) in the same kind of probe, 4 um failed again at ss_cold (4 wrong) and 5, 6, 8 and 10 um were right, so MEQ is sized at 6 um (section 8.5 for the layout). In the same probe with 4 um, no mismatch sample at tt decided wrongly at 1.1 V (0 of 40, against 2 of 40 without MEQ), and the delay rose by 8 ps at ss_cold and 17 ps at ss_hot, which the wider MCKN recovers.

### 8.2 High end and the plateau

The plateau bench (benches/plateau.sp, the stretch row plateau_margin) gives the lowest fn within 600 ps of the rising clock edge with both inputs at 1.1 V, against the threshold of a lone release device at VGS = VDS = 0.6 V. Its margins on commit fa3f7a8 are -40 mV at tt, -201 mV at ss_cold, +22 mV at ss_hot, -64 mV at ff_cold and +150 mV at ff_hot. The wider MTAIL1 lowered the plateau by 12 to 14 mV at the cold corners. The margin does not predict the decisions, because MRP and MRN release the latch gradually in weak inversion, and the source-node imbalance of section 8.1 decides ss_cold and ss_hot.

### 8.3 Low end

At Vcm = 0.45 V and ss_cold the input devices carry 14.8 nA per um (section 4.3 of the plan), about 0.44 uA each, so fn falls at about 5 mV/ns and fn minus fp grows by about 5 mV/ns at 50 mV of input. The latch does not wait for fn: MTAIL2 and the latch PMOS fight MRP and MRN, and the latch regenerates on the difference of the two release currents plus its own offset. Nothing falls within the 2 ns evaluation phase at ss_cold, and at ff_cold the same holds with the extracted wiring. Weaker release devices let the latch regenerate earlier, which fixes ff_cold but makes the latch decide at 1.1 V before the first stage has built a difference, so the high end fails again. A wider input adds current and transconductance faster than it adds capacitance on fn, which helps the low end, but it raises the source-node imbalance at 1.1 V and the energy.

The attempts are listed in the table below. Except for the first cut's trial (its own layout, C only, section 5), each was a netlist probe like that of section 8.1: the device lines of an extracted R and C netlist were scaled to the new width or length, MEQ was added where named, and the named benches were rerun with ngspice outside CI. The base netlist is that of commit 760bab3 with MTAIL1 scaled to 16 um and MCKN to 3 um, or that of the first cut's landed layout where the table says so. The wiring is that of the unchanged layout, so each row is an estimate until a layout confirms it. Empty cells were not run.

| Attempt | Base netlist | ss_cold 0.45 V | ff_cold 0.45 V | tt 0.45 V | ss_cold 1.1 V | ss_hot 1.1 V | Delay, ss_cold | Energy, ff_hot |
|---|---|---|---|---|---|---|---|---|
| MEQ 8 um, no other change | 760bab3 | 8 | 8 | 0 | 0 | 0 | 0.971 ns | |
| MRP and MRN at 0.42 um, no MEQ | first cut, C only | 1 | 0 | | 4 | 4 | 0.891 ns | |
| MRP and MRN at 0.42 um, MEQ 8 um | 760bab3 | 7 | 0 | 0 | 4 | 4 | 1.002 ns (ss_hot 1.549 ns) | 0.602 pJ |
| input L 1.0 um, MEQ 4 um | first cut | 8 | 8 | 1 | 4 | 7 | 1.226 ns | |
| input 60 um, MRP and MRN at 0.42 um, MEQ 8 um | 760bab3 | 1 | 0 | 0 | 4 | 4 | 1.009 ns | 0.685 pJ |
| input 45 um, MRP and MRN at 0.42 um, MEQ 8 um | 760bab3 | 1 | 0 | 0 | 4 | 4 | 0.996 ns | 0.642 pJ |
| input 60 um, MEQ 8 um | 760bab3 | 8 | 0 | 0 | 4 | 4 | 0.986 ns | 0.687 pJ |
| switches at 4 um, MEQ 4 um | first cut | 8 | 8 | 0 | 3 | 0 | 1.052 ns | |
| MRP and MRN at L 0.5 um, 0.6 um wide, MEQ 8 um | 760bab3 | 7 | 0 | 0 | 4 | 4 | 1.249 ns | |
| MRP and MRN at L 0.5 um, 1.2 um wide, MEQ 8 um | 760bab3 | 8 | 8 | 0 | 0 | 0 | 1.153 ns | |

The best figure at ss_cold and 0.45 V is 1 wrong decision of 8, with a wider input and weaker release devices, at the cost of the high end at ss_cold and ss_hot, the delay row and, at 60 um, the energy row. No attempt holds both ends. The low end at ss_cold and ff_cold therefore stays pending with these attempts, and the native-input variant of the plan remains the remedy.

### 8.4 Offset budget

The hand budget of section 3 still holds for the adopted sizes, because MTAIL1, MCKN and MEQ do not enter it (MEQ is off during evaluation), and it stays at 4.9 mV. For the attempts, the release pair at 0.42/0.15 has a pair sigma of 30.8 mV, which the same division by 8 brings to 3.9 mV and the total to 5.4 mV. The earlier release lowers the first-stage gain before regeneration, though. With a gain of 6 instead of 8, the total grows to 6.9 mV, beyond the 6.5 mV target, so the weaker release devices are limited by offset as well. A 60/0.5 input pair would lower its own term from 2.0 to 1.4 mV.

### 8.5 Layout with the equaliser

MEQ sits in the latch row on the cell's axis beside MCKN, where clkb is local, and sn and sp rise to it from their tracks on two mirrored metal2 verticals just outside the switches. Nothing below the latch row moved. Two earlier placements below MTAIL1 made the cell asymmetric (CLK and clkb coupled up to twice as much to one source node as to the other) and left the two delay edges 35 to 43 ps apart at ss_cold with 4 wrong decisions at 1.1 V, so they were dropped. In the extracted netlist of the run below, clkb still couples 0.30 fF to sn against 0.10 fF to sp, and CLK 0.51 fF against 0.30 fF, while the totals of sn and sp differ by 1.1 % and those of lp and ln by 4.5 %. The two delay edges at ss_cold lie 1.9 ps apart.

The figures of `signoff run signoff/comparator.toml` on commit 6552c41 are listed in the table below.

| Corner | Delay, OUTP_B | Delay, OUTN_B | Energy | Standby | Plateau margin |
|---|---|---|---|---|---|
| tt | 0.760 ns | 0.749 ns | 0.469 pJ | 0.0007 uA | -45 mV |
| ss_cold | 0.978 ns | 0.980 ns | 0.373 pJ | 0.00003 uA | -209 mV |
| ss_hot | 0.890 ns | 0.904 ns | 0.501 pJ | 0.021 uA | +17 mV |
| ff_cold | 0.646 ns | 0.644 ns | 0.465 pJ | 0.00006 uA | -70 mV |
| ff_hot | 0.623 ns | 0.613 ns | 0.611 pJ | 0.525 uA | +145 mV |

The decide bench is right at every corner at 0.6, 0.8 and 1.1 V, and makes 8 wrong decisions of 8 at 0.45 V at ss_cold and ff_cold. With mismatch at tt, no sample of 40 decides wrongly at 1.1 V and 7 of 40 do at 0.45 V (six with 4 wrong of 8, one with 1). The cell measures 23.10 by 30.38 um (703.74 um2), and the extracted netlist holds 507 resistors. MEQ adds 14 ps of delay at ss_cold against the layout of section 7.4.

The generator places the sn and sp verticals in the first free column inside the track spans, where neither leg comes too near other metal or the other leg.

### 8.6 Layout at other sizes

MEQ stays on the axis at every size. MCKN's gate pad lies on the clock spine, which is MTAIL1's gate pad, so a narrower MTAIL1 brings MCKN towards the axis. Where MCKN would then come nearer to MEQ than the row gap, the generator moves MTAIL1's gate pad out along its gate row, and the spine, MCKN, MCKP and MTAIL2 move left with it. Before this change MEQ moved right instead. The sn rise was still placed at the mirror image of the sp rise, which then put it on the far side of its own pin, across the clock spine and the VSS metal1. No column could be found in that case, and with MTAIL1 at four fingers the search found one in which the sn jog to its pin passed 0.13 um from the sp via, below the 0.14 um metal1 space, because the legs were checked against drawn metal only. In the shipped cell MEQ already fits on the axis, and its comparator.mag is the same as before apart from its timestamp lines.

The clkb track runs at the height of MTAIL2's gate pad, or at the height of MCKP's drain via where the pad lies higher, and the pad then drops to the track on metal1. MCKP's own gate row (CLK) lies just above that via. MTAIL2 at four fingers of 2 um, as long as MCKP's, puts its pad above the via, and the drop from the via to the pad then met MCKP's gate row.

The first row sits between two rails whose taps alone cannot reach the middle of a tall row. Where a first-row device reaches more than 14.9 um from both rails, a p-tap column is drawn beyond each input device from the VSS rail to the middle rail. Its diffusion joins both tap strips, and its contacts end on li without mcon, so that metal1 of any net can cross it. With probe 22's 34.43 um input fingers the cell failed Magic's LU.2 check without the columns. With the columns turned off by a temporary edit of the generator, 23.50 um fingers passed DRC and 24.00 um fingers failed LU.2. The generator adds the columns at 23.50 um and not at 23.30 um.

The size sets in the table below were drawn and checked with `tclsh tests/layout.test`, which runs `signoff run tests/cases/layout_drc.toml --only drc,lvs` on each layout against a reference netlist written from its sizes file.

| Sizes file | Before | DRC and LVS |
|---|---|---|
| sizes_base.tcl | no free column for sn and sp | clean |
| sizes_probe_22.tcl | no free column, LU.2 | clean, with tap columns |
| sizes_tail_nf1.tcl, sizes_tail_nf3.tcl | no free column | clean |
| sizes_tail_nf6.tcl | drawn, not checked | clean |
| sizes_design_tail1_nf4.tcl | metal1 of sn and sp too close | clean |
| sizes_design_tail2_nf4.tcl | metal1 of clk and clkb too close | clean |
| sizes_tap_reach_under.tcl, sizes_tap_reach_past.tcl | not drawn before | clean, the second with tap columns |

Only the first row gets tap columns. The latch row has p-taps on the middle rail below it only, and the PMOS row has n-taps on the VDD rail above it only, so a tall device in either row can still fail LU.2 or LU.3, and the generator does not check this.

### 8.7 Input changed late in reset

benches/decide_late.sp drives dVin of +50 and -50 mV in the sign pattern + + - - + - + -, and applies each new input 1 ns before the rising clock edge, in the middle of the reset phase, where the decide bench changes it at the falling edge. A converter's input, or a track-and-hold that tracks while the comparators reset, moves in the same way until shortly before the sampling edge. The decisions are judged by the rule of the decide bench. The project row common_mode_late of signoff/comparator.toml holds the bench at 0 wrong at Vcm 0.6, 0.8 and 1.1 V at every corner, and tests/decide_late.test checks its counting on stand-in netlists (a stand-in that decides on the previous input is wrong 6 times, at the first decision and at the five changes).

Through MOPP alone the outputs do not finish their reset in the clock-low phase at ss_cold and Vcm 1.1 V. After the clock falls there, the fn that fell to ground recovers through MRSTN only about 1 ns later, because at 1.1 V it also charges its source node through the input device, MRP then pulls lp down within about 0.5 ns, and only then does MOPP pull its output up into 20 fF. The output that fell in the previous comparison would still be rising at the next rising edge, and through the gate-drain capacitance of MOPN and MOPP it would lift lp on that side while the latch starts. At 1.1 V fn and fp both fall to a plateau near the threshold of MRP and MRN, so the latch is released with little difference from the first stage, and that lift would repeat the previous decision. MOPR and MONR pull the outputs up from the falling clock edge instead, whatever lp does, so both outputs are at VDD when the next evaluation starts. While lp is still high early in reset, MOPR draws current through MOPN, and the energy at ff_hot rises from 0.611 pJ (section 8.5) to 0.648 pJ.

MOPR and MONR sit in the PMOS row above MOPP and MONP, in the same column, and take CLK on one metal2 drop each from the clock track above the VDD rail. The extracted wiring of lp and ln grows by 0.045 fF and that of CLK by 1.4 fF against the cell without them (`karlatch netcompare` of `signoff extract` runs of the layouts of commits c71172f and f3efac4, MOPR at 0.42 um).

The figures of `signoff run signoff/comparator.toml` on commit 52d16e7 are listed in the table below. Every late-input case is right at every corner and common mode.

| Corner | Delay, OUTP_B | Delay, OUTN_B | Energy | Standby | Noise | Offset sigma |
|---|---|---|---|---|---|---|
| tt | 0.768 ns | 0.745 ns | 0.497 pJ | 0.0007 uA | 0.293 mV | 7.37 mV |
| ss_cold | 0.987 ns | 0.975 ns | 0.390 pJ | 0.00003 uA | 0.220 mV | 16.12 mV |
| ss_hot | 0.900 ns | 0.876 ns | 0.531 pJ | 0.021 uA | 0.297 mV | 7.72 mV |
| ff_cold | 0.652 ns | 0.643 ns | 0.493 pJ | 0.00006 uA | 0.214 mV | 6.98 mV |
| ff_hot | 0.629 ns | 0.614 ns | 0.648 pJ | 0.525 uA | 0.346 mV | 2.94 mV |

The decide bench gives the same counts as in section 8.5 at every corner. With mismatch at tt, 12 of 40 samples decide wrongly at 0.45 V (three with 1 wrong of 8, nine with 4) and none at 1.1 V. At ss_hot the offset spread reaches +23.99 mV against the +/-24 mV limit, and the two delay edges at ss_cold lie 12 ps apart.

tt at -40 C and 125 C was run on the same extracted netlist (`signoff sim ... --corner tt --at temp=-40,125`). Every late-input case and every decision at 0.6, 0.8 and 1.1 V is right at both temperatures, the delay is 0.794 and 0.742 ns, the energy 0.450 and 0.579 pJ and the standby current 0.00003 and 0.109 uA. At -40 C the decide bench makes 8 wrong of 8 at 0.45 V.

At ss_cold and 1.1 V the count still depends on how long the new input acts before the edge, as the table below lists (`--at lead_ns=...` on commit 52d16e7).

| Input before the rising edge | 0.2 ns | 0.5 ns | 0.8 ns | 1.0 ns | 1.2 ns | 1.5 ns | 2.0 ns |
|---|---|---|---|---|---|---|---|
| Wrong of 8 | 3 | 0 | 0 | 0 | 0 | 0 | 0 |

With each new input ramped over 100 ps instead of 20 ps and applied 0.2 ns before the edge at Vcm 1.1 V, 4 of 8 decisions are wrong at ss_cold, each a repeat of the previous one, and 1 of 8 at ss_hot, where the losing output of the fifth comparison dips to 0.54 V before the right output wins. With the bench's 20 ps ramps ss_hot makes none wrong at 0.2 ns. These runs used the extracted netlist of commit 1c51f56: `signoff sim signoff/comparator.toml decide_late --corner ss_hot --at lead_ns=0.2,1.0`, and the decks of such runs at ss_cold and ss_hot with their input ramps edited to 100 ps. No bench holds an input that changes 0.2 ns before the edge.

## 9 Device tables

`make tables` runs `karlatch tables signoff/comparator.limits.toml build/tables`, which writes one table per device and corner. It starts one ngspice session per process (tt, ss and ff) from the kit's spinit, loads libs.tech/combined/sky130.lib.spice once, and sets each temperature of the process with `option temp` before its sweeps. All devices of a process sit in one netlist, so a DC sweep of VGS from 0 to 1.2 V in 25 mV steps gives every length, width and body voltage at one VDS. The axes are those of the architecture, section 5.1, except that the source-body voltage runs to 0.6 V in 0.2 V steps, because the delay model reads the input devices with their sources at 0.52 V in reset and the latch PMOS with their top node below VDD. Each row holds id, gm, gds, gmb, vth, cgg, cgs, cgd, cdd, css, cjd, cjs and qd per um of width. qd is the intrinsic drain charge as ngspice reports it for BSIM4, without the overlap and the junction, with the sign turned for the PMOS at mirrored voltages. The delay model takes the charge that an input device draws from its drain as its source falls from the change of qd (doc/model.md, section 3.3), and tests/tables.test holds the column to an op run of a lone device at VGS 0.8 V, VDS 0.6 V and VSB 0.2 V (-0.996 fC for the nfet and 0.334 fC for the pfet at 5/0.5, equal to four digits, run on commit f69f569). Every device is drawn with the drain and source diffusions of one finger as the kit's xschem symbols give them (ad = as = 0.29 W, pd = ps = 2 (W + 0.29 um)), so cdd and css hold the junctions, and cjd and cjs hold the junction parts alone for devices whose fingers share diffusions. Before this the decks gave no diffusion, and the kit's model then adds only a small default junction (0.11 fF/um of drain junction at 5/0.5 against 0.42 fF/um with the diffusion). The ten tables took 24 s of wall time on this machine with the three sessions in parallel (`make tables`, two source-body voltages more than the 19 s run before).

The AC runs decided what the capacitance columns hold. cgg is the op cgg plus the three overlaps, cgd is cgdo minus the op cdg, cgs is cgso minus the op csg, cdd is the op cdd plus cgdo and the drain junction, and css is the op css plus cgso and the source junction. The op cgs and cgd of BSIM4 in ngspice are not the gate couplings and are not used.

### 9.1 Second simulations

tests/tables.test compares each kind of figure at one point with a second ngspice run, at tt unless noted. The comparisons are listed in the table below. The capacitance rows come from the run on commit 692fbff, whose tables first held the junctions, and the other rows from the runs of the earlier table commits, whose columns they share.

| Figure | Point | Second run | Table | Ratio |
|---|---|---|---|---|
| id, 30/0.5 nf 4 | VGS 0.6 V, VDS 0.6 V | 96.43 uA | 88.24 uA | 1.093 |
| id at ss_hot, 5/0.5 | VGS 0.6 V, VDS 0.6 V, fresh session at 125 C | 17.896 uA | 17.896 uA | 1.000 |
| nfet vth, 5/0.5 | VDS 0.05 V, extrapolated at peak gm | 0.530 V | 0.518 V | 0.977 |
| pfet vth, 5/0.5 | VSD 0.05 V, extrapolated at peak gm | 0.596 V | 0.409 V | 0.686 |
| nfet cgg, cgs, cgd, cdd, css, 5/0.5 with the diffusions of one finger | VGS 0.9 V, VDS 0.6 V, AC at 1 MHz | 16.35, 7.93, 6.01, 3.50, 11.97 fF | 16.49, 8.16, 5.93, 3.50, 12.30 fF | 0.99, 0.97, 1.01, 1.00, 0.97 |
| pfet cgg, cgs, cgd, cdd, css, 5/0.5 with the diffusions of one finger | VSG 0.9 V, VSD 0.6 V, AC at 1 MHz | 15.33, 7.33, 5.16, 2.34, 12.05 fF | 15.49, 7.57, 5.11, 2.34, 12.39 fF | 0.99, 0.97, 1.01, 1.00, 0.97 |
| pfet off current, 8/0.5 nf 2 at ff_hot | VSG 0, VSD 1.2 V, the lone MTAIL2 deck of tests/handcalc.test | 0.511 uA | 0.466 uA | 1.096 |
| nfet gm and gds, 5/0.5 | VGS 0.6 V, VDS 0.6 V, currents 5 mV either side | 45.75, 0.5712 uS/um | 45.91, 0.5732 uS/um | 0.997, 0.996 |
| pfet gm and gds, 5/0.5 | VSG 0.6 V, VSD 0.6 V, currents 5 mV either side | 19.22, 0.9021 uS/um | 19.32, 0.9071 uS/um | 0.995, 0.995 |
| nfet gds, 1/0.15 | VGS 1.2 V, VDS 0.05 V, the bias of MRP while fn is high | 703.9 uS/um | 790.9 uS/um | 0.890 |
| nfet gds, 1/0.15 with nrd = nrs = 0 | as above | 782.7 uS/um | 790.9 uS/um | 0.990 |

The gm and gds rows were run on commit af5b9bd (cases check-gm-gds and check-gds of tests/tables.test). The 30/0.5 device runs 9 % above the 5 um column because its fingers are 7.5 um wide. The gm and gds columns are the op values of the channel. The kit's subcircuit gives every device drain and source diffusion resistances (nrd = nrs = 0.14/w squares by default) that lie outside them, so a narrow device that is fully on has 11 % less terminal conductance than the column. With nrd and nrs set to 0 the terminal conductance still lies 1.0 % below the column (ratio 0.990), because the column is taken at the internal node voltages that the diffusion drops move. That case fails its 0.99 to 1.01 band and is listed in tests/misses as check-gds-channel. In saturation the two resistances cost less than 1 %. The vth column of pfet_01v8_lvt does not agree with the threshold extrapolated from the table's own current, so the case check-vth-pfet_01v8_lvt is listed in tests/misses.

The case check-vth-meaning of tests/tables.test shows what the pfet column holds. ngspice reports the op vth of the kit's pfet as a positive 0.4084 V at tt, 5/0.5, VSG 0.6 V and VSD 0.05 V, and the table holds the same figure. An instance delvto of 0.1 V lowers it to 0.3085 V and raises the current 1.55 times, and a source-body voltage of 0.2 V raises the column to 0.4587 V. The column is therefore the model's threshold, with the right sign and body voltage, and the table build does not alter it. The same comparison at every tabulated length of the 5 um column at tt is listed in the table below. It was printed from build/tables by a scratch Tcl script that calls the lookup of lib/karlatch/tables.tcl, which is not committed.

| L (um) | nfet column (V) | nfet extrapolated (V) | pfet column (V) | pfet extrapolated (V) |
|---|---|---|---|---|
| 0.35 | 0.536 | 0.548 | 0.336 | 0.526 |
| 0.50 | 0.518 | 0.530 | 0.408 | 0.596 |
| 1.00 | 0.483 | 0.494 | 0.444 | 0.640 |
| 2.00 | 0.457 | 0.469 | 0.436 | 0.660 |

The nfet lies 11 to 12 mV below its extrapolation at every length, and the pfet 0.19 to 0.22 V. The pfet gap does not shrink with length, so series resistance does not explain it. Nor does the top of the sweep. With the gate swept to 1.8 V (`tclsh tests/bench_vth_gap.tcl 1.8`, which writes tests/bench_vth_gap_1.8.txt) the pfet gm peaks inside the sweep, at VSG 1.16 V for L 0.35 um, 1.23 V for 0.5 um, 1.26 V for 1.0 um and 1.32 V for 2.0 um, and the tangent there leaves gaps of 0.190, 0.189, 0.200 and 0.239 V.

The pfet gap comes from the mobility term ua of the kit's pfet cards. The combined library takes both devices from libs.tech/combined/continuous/models_fet.spice and not from the .pm3 files of libs.ref, and a 5/0.5 device uses bin 13 of plowvt_model or nlowvt_model. `taskset -c 2 tclsh tests/bench_vth_gap.tcl` runs outside CI in about 13 s and writes tests/bench_vth_gap.txt. It copies the bin from PDK_ROOT into a deck under build/bench/vth_gap, sets one or two parameters of the copy to a neutral value together with their length, width and area terms, and sweeps every copy beside the kit's device in one ngspice session per polarity from the kit's spinit. The sweep is at tt, 27 C, W 5 um, VDS 0.05 V and VGS 0 to 1.2 V in 5 mV steps. The unchanged copy gives the kit's current exactly at every length. The gap is the zero of the tangent at peak gm, less VDS/2, minus the op vth at the same point. The gaps at L 0.5 um are listed in the table below.

| Set in the copy | pfet gap (mV) | pfet peak gm at VGS (V) | nfet gap (mV) | nfet peak gm at VGS (V) |
|---|---|---|---|---|
| Nothing (kit) | 187.0 | 1.200 | 12.3 | 0.775 |
| ua = 0 | 9.6 | 0.695 | 0.2 | 0.720 |
| ub = 0 | 195.8 | 0.795 | 261.0 | 1.200 |
| voff = 0 | 170.1 | 0.765 | 130.7 | 0.800 |
| nfactor = 1 | 187.0 | 1.200 | 6.4 | 0.790 |
| rdsw = 0, or rdsmod = 1 | 213.5 | 1.200 | 15.7 | 0.795 |
| a0 = 0 | 173.2 | 1.200 | 7.4 | 0.765 |
| b0 = 0 | 189.8 | 1.200 | 12.3 | 0.775 |
| k1 = 0 | 183.3 | 1.200 | 10.9 | 0.705 |
| k2 = 0 | 188.8 | 1.200 | 13.1 | 0.775 |
| k3 = 0 | 188.5 | 1.200 | 12.3 | 0.775 |
| dvt0 = 0 | 162.0 | 1.200 | 12.1 | 0.775 |
| dwg = 0 | 186.1 | 1.200 | 11.9 | 0.770 |
| prwg = 0 | 185.1 | 1.200 | 12.3 | 0.775 |
| vsat = 1e7 | 188.4 | 1.200 | 12.5 | 0.775 |
| cdsc, cdscd, cdscb, cit, minv, voffl, uc, rsh, ngate, ags, keta, dvt2, dvt0w or eta0 = 0, or mobmod = 1 | 186.9 to 187.0 | 1.200 | 12.2 to 12.3 | 0.775 to 0.785 |
| voff = 0, nfactor = 1 | 187.3 | 1.200 | 102.7 | 0.755 |
| ua = 0, ub = 0 | 49.2 | 1.110 | 13.7 | 0.810 |
| ua = 0, uc = 0 | 9.6 | 0.695 | 0.2 | 0.720 |
| ua = 0, voff = 0 | 143.2 | 0.705 | 123.6 | 0.790 |
| ua = 0, nfactor = 1 | 11.3 | 0.685 | -7.0 | 0.720 |
| ua = 0, rdsw = 0 | 10.8 | 0.700 | 1.3 | 0.725 |
| ua = 0, a0 = 0 | -4.7 | 0.670 | -4.6 | 0.715 |

Only ua closes the pfet gap, and it takes the nfet's 12 mV with it. minv and voffl are already 0 in both cards, and uc and mobmod act only through the body voltage, which is 0 here. The op vth moves by less than 0.5 mV in every row except k1, k3 and dvt0, which shift the threshold itself. The same two cases at every tabulated length are listed in the table below.

| L (um) | pfet gap, kit (mV) | pfet gap, ua = 0 (mV) | nfet gap, kit (mV) | nfet gap, ua = 0 (mV) |
|---|---|---|---|---|
| 0.35 | 190.4 | 8.7 | 11.5 | 0.5 |
| 0.50 | 187.0 | 9.6 | 12.3 | 0.2 |
| 1.00 | 196.3 | 6.1 | 11.0 | -1.5 |
| 2.00 | 224.1 | 4.0 | 12.0 | 2.1 |

Mobility model 0 of BSIM4 divides u0 by 1 + (ua + uc Vbs) E + ub E², with E = (Vgsteff + 2 Vth)/toxe. The pfet cards hold a negative ua, so the divisor falls as the gate voltage rises, and the mobility grows until Vgsteff reaches -ua toxe/(2 ub) - 2 Vth. The values of bin 13 at 5/0.5 are listed in the table below. They were worked out by hand from the card, with Leff and Weff less twice lint and wint, the op vth for Vth and VGS less Vth for Vgsteff at 1.2 V.

| Device | ua (m/V) | ub (m²/V²) | toxe (nm) | Divisor at threshold | Divisor at VGS 1.2 V | Smallest divisor at Vgsteff (V) |
|---|---|---|---|---|---|---|
| pfet_01v8_lvt | -2.81e-9 | 2.93e-18 | 4.23 | 0.566 | 0.354 | 1.21 |
| nfet_01v8_lvt | -1.62e-9 | 2.58e-18 | 4.148 | 0.757 | 0.772 | 0.26 |

The pfet mobility rises 1.6 times from threshold to VSG 1.2 V. At 5/0.5 gm therefore grows over the whole sweep to 40.5 uS, and the tangent is taken at the last point, where it meets zero current 0.19 V above the threshold. The nfet divisor stays within 4 % over the sweep, and its gm peaks at 0.775 V. ub is the term that bounds the rise, which is why ub = 0 widens both gaps. ua also sets the pfet's current, which falls from 23.5 uA to 6.3 uA at VSG 1.2 V and VSD 0.05 V with ua = 0, so the neutralised copy is a diagnosis and not a model for sizing.

The op vth that ngspice reports for BSIM4 4.5 is von, the Vth of the threshold equation, which b4v5ld.c of the ngspice sources (src/spicelib/devices/bsim4v5) stores before poly depletion and before Vgsteff is formed. voff, voffl and minv enter only Vgsteff, so the op vth holds neither the subthreshold offset nor the moderate-inversion offset, and the mobility terms do not reach it. A sizing step should take the pfet threshold from the extrapolation, because the current is what the circuit sees. At 5/0.5 the tangent of the table's own sweep lies at its top, 30 mV short of the true peak at 1.23 V, and the two extrapolations differ by 2 mV (0.596 and 0.598 V).

### 9.2 Mismatch

`karlatch mismatch-fit build/mismatch` runs one op at tt and 27 C with `.param MC_MM_SWITCH=1` and `.option seed=7`, on 150 pairs of each size in one netlist, and fits the sigma of the pair's threshold difference against 1/sqrt(WL) through the origin. No pair had two equal thresholds. The sigma at each size is listed in the table below.

| Device | W (um) | L (um) | 1/sqrt(WL) | sigma of dVth (mV) |
|---|---|---|---|---|
| nfet_01v8_lvt | 1 | 0.15 | 2.582 | 20.72 |
| nfet_01v8_lvt | 1 | 0.50 | 1.414 | 10.00 |
| nfet_01v8_lvt | 2 | 1.00 | 0.707 | 5.12 |
| nfet_01v8_lvt | 4 | 2.00 | 0.354 | 2.63 |
| pfet_01v8_lvt | 1 | 0.35 | 1.690 | 24.37 |
| pfet_01v8_lvt | 1 | 1.00 | 1.000 | 15.46 |
| pfet_01v8_lvt | 2 | 1.00 | 0.707 | 11.51 |
| pfet_01v8_lvt | 4 | 2.00 | 0.354 | 5.25 |

The fitted coefficients are compared with the kit's in the table below.

| Device | Pair (mV um) | Per device (mV um) | Kit (mV um) |
|---|---|---|---|
| nfet_01v8_lvt | 7.77 | 5.49 | 5.46 |
| pfet_01v8_lvt | 14.87 | 10.51 | 10.90 |

tests/mismatch.test repeats the fit in CI and holds each coefficient within 0.8 to 1.25 of the kit's.

### 9.3 Low end from the tables

`karlatch lowend signoff/comparator.limits.toml build/tables design/comparator/sizes.tcl` reads the tables of every corner of the limits together with the sizes and prints the figures of this section. The figures below are from its run on the tables of commit 692fbff (junctions of one finger in cdd), and its run on the tables of commit af5b9bd printed the same figures. Each device is read at the nearest tabulated length and in the nearer width column. MINP (7.5 um fingers) and MTAIL2 (4 um fingers) are read in the 5 um column, and MRP (0.6 um) in the 1 um column. The input device sits at VGS 0.45 V with its source and body at ground, with the drain at 0.6 V and, for the architecture's table, at 1.2 V. MRP is fully on at VGS 1.2 V and VDS 0.05 V, the smallest tabulated drain voltage, as a release device is while fn is still high. MTAIL2 sits at VSG 1.2 V and VSD 0.6 V.

The input device at each corner is listed in the table below, against the table of the architecture, section 4.3.

| Corner | ID at VDS 1.2 V (nA/um) | Architecture (nA/um) | Ratio | ID at VDS 0.6 V (nA/um) | MINP at VDS 0.6 V (uA) | cdd (aF/um) | cdd of MINP on fn (fF) |
|---|---|---|---|---|---|---|---|
| tt | 168.6 | 161 | 1.047 | 141.5 | 4.245 | 677.9 | 20.34 |
| ss_cold | 15.52 | 14.8 | 1.049 | 12.38 | 0.372 | 719.9 | 21.60 |
| ss_hot | 408.4 | 377 | 1.083 | 358.5 | 10.756 | 745.5 | 22.36 |
| ff_cold | 73.61 | 72 | 1.022 | 59.20 | 1.776 | 609.9 | 18.30 |
| ff_hot | 965.2 | 915 | 1.055 | 861.4 | 25.843 | 629.4 | 18.88 |

The tables give 2 to 8 % more current than the architecture at every corner, and the same ratios against tt (0.44, 0.092, 2.4 and 5.7). The drain capacitance of MINP on fn, read with the junction of one finger per um as the tables now hold it, is 18.3 to 22.4 fF, against the 13 fF that the architecture, section 4.3, gives for the first cut. Its four fingers share two drains, so the delay model keeps half of the drain junction (section 3.2 of doc/model.md). The study printed 10.8 to 11.3 fF before the tables held junctions. The command picks ss_cold as the corner of the lowest input current, where MINP carries 0.37 uA, a twelfth of its current at tt.

The release device against the latch tail is listed in the table below. The last column is the tail current over the conductance of MRP, the drain voltage at which MRP alone would sink the whole tail current in its linear region.

| Corner | MRP conductance (mS) | MTAIL2 current (uA) | Tail current over conductance (mV) |
|---|---|---|---|
| tt | 0.4745 | 266.0 | 560.5 |
| ss_cold | 0.4784 | 195.7 | 409.1 |
| ss_hot | 0.2966 | 230.0 | 775.5 |
| ff_cold | 0.7375 | 326.6 | 442.9 |
| ff_hot | 0.4531 | 308.8 | 681.5 |

The ratio is lowest at ss_cold and next at ff_cold, so the release devices hold the latch hardest against its tail at the two corners that fail at 0.45 V in section 8.5. The command picks ss_cold here as well. This agrees with the failures but does not by itself show their cause.

tests/lowend.test holds the study to second ngspice runs of the lone devices at tt, at the study's bias. The comparisons are listed in the table below.

| Figure | Second run | Study | Ratio |
|---|---|---|---|
| MINP current, 30/0.5 nf 4 | 4.740 uA | 4.245 uA | 1.117 |
| MTAIL2 current, 8/0.5 nf 2 | 265.80 uA | 265.96 uA | 0.999 |
| MRP conductance, 0.6/0.15, from currents at VDS 0.045 and 0.055 V | 0.3998 mS | 0.4745 mS | 0.843 |

MINP runs 12 % above the 5 um column, as the same device runs 9 % above it at VGS 0.6 V in section 9.1. The study overstates the conductance of MRP by 19 % at tt, for two reasons. The gds column leaves out the kit's diffusion resistances, which costs 11 % at this bias (section 9.1), and MRP is narrower than the 1 um column, which costs 5 % more (666 uS/um of terminal conductance at 0.6 um from check-release above, against 704 uS/um at 1 um from check-gds-release of tests/tables.test, both in the CI runs of commit 64b7a37). The tests also hold the input current at VDS 1.2 V within 0.8 to 1.25 of the architecture's at every corner, pick the lowest of two unequal figures in both orders, and require the command to fail on a garbled, a truncated and a missing table, on a corner of the limits that the tables do not hold, and on sizes without MRP.

### 9.4 Build time against one start per point

`tclsh tests/bench_tables.tcl` runs outside CI on cores 2 and 3. It builds the ten tables with `karlatch tables` into build/bench/tables, the work of `make -B tables`, and then runs 20 fixed points of tt, each as a fresh ngspice process with the kit's spinit, the tt library and one op of one device, two processes at a time. The one-start time of whole tables is extrapolated from those 20 points by the point count, and was not run. The figures of its run on commit 5cfaed0, whose tables hold four source-body voltages, are listed in the table below.

| Figure | Value |
|---|---|
| Table build, five corners, cores 2 and 3 | 28.9 s |
| Points in the ten tables | 137200 |
| Points in the two tt tables | 27440 |
| One start, 20 points of tt | 55.7 s |
| One start, per point | 2.78 s |
| One start, tt tables, extrapolated | 76383 s |
| One start, all tables, extrapolated | 381917 s |
| Ratio of the two sides, all tables | 13194 |

One session per process is about 13200 times faster than one ngspice start per sweep point on two cores. An earlier run with two source-body voltages gave 24.7 s against an extrapolated 328206 s.

### 9.5 Not done

check-vth-pfet_01v8_lvt stays a listed miss. Its gap is the negative ua of the kit's pfet cards (section 9.1), and neither the band nor the method of the test has been changed. The vth column holds the model's threshold, as check-vth-meaning shows, so the tables keep it, and the karlatch:sizing:device_tables row is off the pending list with this case listed. check-gds-channel is listed as well. The gm and gds columns are channel values without the diffusion resistances, and the tables hold no terminal conductance. The bench of section 9.1 covers tt at 27 C in the 5 um column only. The other corners, the 1 um column and a body voltage were not run. The low-end study reads MRP in the 1 um column, which overstates its conductance by 19 % at tt, and no narrower width is tabulated.
