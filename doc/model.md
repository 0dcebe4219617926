# karlatch delay, offset, common-mode window and noise model

## 1 Model

karlatch predicts the delay of three comparator topologies from their sizes and the device tables of one corner (lib/karlatch/model.tcl). The delay is split as in the reference paper (Design and Simulation of Low-Power, High-Speed Double-Tail Comparators, sections 2 and 3) into a discharge time, from the rising clock edge to the start of latch regeneration, and a latch time, from there until the latch outputs are VDD/2 apart. `karlatch agree` holds each term to a transient bench of the same cell (section 5).

The topologies and their cells are listed in the table below. All three are drawn in xschem with the shipped cell's pins, supply and 20 fF loads (doc/topologies.md).

| Topology | Cell | Latch outputs in reset | Regeneration starts when |
|---|---|---|---|
| Conventional dynamic | conventional | VDD | the first output has fallen to VDD - \|V_thp\| (latch PMOS) |
| Conventional double-tail | double_tail | 0 V | the first output has risen to V_thn (latch NMOS) |
| Modified double-tail | modified, and comparator with MEQ | 0 V | the first output has risen to V_thn (latch NMOS) |

MEQ is off during evaluation, so the shipped cell and the cell without it share one model. The symbols below are used throughout. Every figure is taken from the tables of the corner at the bias named with it.

| Symbol | Meaning | Taken from |
|---|---|---|
| C_out | capacitance of one latch output (lp), C_outp = C_outn | device capacitances on lp (section 3.2) |
| C_x | coupling between lp and ln inside C_out | cgd of the four latch devices |
| C_Lf | capacitance of one first-stage node (fn), C_Lfn = C_Lfp | device capacitances on fn (section 3.2) |
| I_1 | first-stage branch current at the start of evaluation, I_tail1/2 | stack of MINP, MSWN and MTAIL1 solved with fn at VDD |
| I_N1 - I_N2 | branch current difference for the input | MINP id at V_cm + ΔV_in/2 and V_cm - ΔV_in/2 |
| I_B | latch branch current, I_tail2/2 | stack of MTAIL2 and MLP1 solved with both outputs at V_thn/2 |
| V_thn | threshold of the latch NMOS | vth of MLN1 at VDS 0.6 V |
| \|V_thp\| | threshold of the control PMOS (modified) or latch PMOS (conventional) | vth of MCP or MLP1 |
| g_m,in | input device transconductance | MINP at the start of evaluation |
| g_mR | release device transconductance | MRP |
| g_m,eff | latch transconductance at the start of regeneration | section 3.4 |
| G_m,eff | first-stage regeneration of the control pair | gm of MCP at the source-gate voltage that fn and fp have fallen to |

## 2 The paper's equations

The equations of the reference paper are given below in the project's notation, each with its number. The extracted text of eq. 9 to 15 stands Greek letters where indices and the factor 2 were printed. Each was rederived from the charge balance it describes, and the units were checked.

### 2.1 Conventional dynamic comparator

The outputs discharge through the latch NMOS and the input devices until the first has fallen by \|V_thp\| and its latch PMOS turns on (eq. 1 with the latch PMOS threshold, eq. 2 to 4).

    t_d = C_out |V_thp| / I_1 = 2 C_out |V_thp| / I_tail                        (eq. 1 form)
    ΔV_0 = |V_thp| (1 - I_N2 / I_N1) ≈ 2 |V_thp| g_m,in ΔV_in / I_tail          (eq. 2 to 4)
    t_latch = (C_out / g_m,eff) ln((VDD/2) / ΔV_0)                              (eq. 7 form)

### 2.2 Conventional double-tail comparator

fn and fp fall from VDD at I_1/C_Lf each, apart by the input current difference. The latch outputs charge from 0 V at I_B each until the first reaches V_thn.

    t_d = V_thn C_out / I_B = 2 V_thn C_out / I_tail2                           (eq. 1)
    ΔV_f(t) = t (I_N1 - I_N2) / C_Lf ≈ t g_m,in ΔV_in / C_Lf                     (eq. 5)
    ΔV_0 = V_thn ΔI_latch / I_B = V_thn g_mR ΔV_f(t_d) / I_B                    (eq. 6)
    t_latch = (C_out / g_m,eff) ln((VDD/2) / ΔV_0)                              (eq. 7)

In eq. 6, ΔV_f in volts times g_mR in siemens is a current, over I_B a ratio, times V_thn a voltage. The extracted eq. 7 shows VDD in the numerator of the logarithm. The benches end the latch time at an output difference of VDD/2, so VDD/2 is used here. The two forms differ by (C_out/g_m,eff) ln 2.

### 2.3 Modified double-tail comparator

The discharge time keeps its form (eq. 8). The faster first-stage node turns its control PMOS on once it has fallen by \|V_thp\|, and from then on the control pair regenerates the first-stage difference (eq. 10, 11 and 13).

    t_d = V_thn C_out / I_B                                                     (eq. 8)
    t_c = C_Lf |V_thp| / I_1                                                    (control PMOS on)
    ΔV_f0 = t_c g_m,in ΔV_in / C_Lf = |V_thp| g_m,in ΔV_in / I_1 = 2 |V_thp| g_m,in ΔV_in / I_tail1   (eq. 11)
    ΔV_f(t) = ΔV_f0 exp(G_m,eff (t - t_c) / C_Lf)                               (eq. 10, 13)
    ΔV_0 = V_thn g_mR ΔV_f(t_d) / I_B                                            (eq. 9)
         = (V_thn g_mR / I_B) (|V_thp| g_m,in ΔV_in / I_1) exp(G_m,eff (t_d - t_c) / C_Lf)   (eq. 12)
    t_latch = (C_out / (g_m,eff + g_mR)) ln((VDD/2) / ΔV_0)                     (eq. 14)
    t_delay = t_d + t_latch                                                     (eq. 15)

In eq. 10 the exponent is siemens times seconds over farads, which is a pure number. In eq. 11 the garbled factor in front of \|V_thp\| is 2 with I_tail1 in the denominator, which is the same as 1 with I_1. In eq. 12 the two fractions are each dimensionless, so ΔV_0 carries the unit of ΔV_in. Eq. 14 adds g_mR because in the paper's circuit one of fn and fp has returned to VDD by the time the latch regenerates, so its release device is fully on and strengthens the positive feedback.

## 3 The project's form

### 3.1 Why it departs

The paper's closed forms assume that the release devices MRP and MRN let go of the latch outputs at the clock edge, that the latch tail delivers I_tail2 from the first picosecond and that the first stage starts to discharge at once. None of this holds in the cells here. A 0.6/0.15 MRP sinks about 50 uA at the clock edge, as much as the latch branch delivers, so lp stays below 0.3 V until fn has fallen by some 0.3 V. The top node of the latch starts at the latch PMOS threshold and needs about 100 ps to come up. The sources of the input devices start at 0.52 V and must be pulled down before fn moves. The reset PMOS lifts fn above VDD as it turns off, and the input devices, as their channels form, draw charge from fn and lift it further. On the shipped cell at tt and 10 mV, eq. 8 gives 0.220 ns against 0.413 ns on the bench (section 4).

The model therefore integrates the charge balance that eq. 1 and eq. 8 state, with the currents that the paper leaves out, and takes t_d and ΔV_0 from the integration instead of from eq. 6, 9 and 12. It keeps the paper's currents, capacitances and thresholds, its first-stage discharge (eq. 5), its control-pair regeneration (eq. 10 and 11) and its latch time (eq. 7 and 14).

### 3.2 Node capacitances

Each node capacitance is the sum of the table capacitances of the devices on the node, at the bias of the phase that matters. A drain counts its cdd, a source its css and a gate its cgg. The tables hold the drain and source junctions of one finger, and a device with nf fingers keeps int((nf+1)/2)/nf of the drain junction and int((nf+2)/2)/nf of the source junction, as in the kit's xschem symbols. The sums are listed in the table below.

| Node | Devices | Bias |
|---|---|---|
| C_out (lp, double-tail forms) | MLP1, MLN1 and MRP drains, MLP2, MLN2, MOPN and MOPP gates | lp and ln at V_thn/2, fn at VDD - 0.3 V |
| C_Lf (fn) | MINP and MRSTN drains, MRP gate, and in the modified form MCN drain, MCP and MSWP gates | fn at VDD - 0.3 V |
| C_out (lp, conventional) | MLN1, MLP1 and MRSTP drains, MLN2, MLP2, MBPN and MBPP gates | lp every 0.1 V from 0 V to VDD (section 3.5) |
| C_d (dp, conventional) | MINP drain, MLN1 source | dp halfway between its reset level and the tail |
| C_x | cgd of MLP1, MLP2, MLN1 and MLN2, and in the conventional cell those of MLP2 and MLN2 on each output | as C_out |

C_x counts once in C_out. In the difference mode of lp and ln it counts twice, so the difference charges C_out + C_x and the common mode C_out - C_x. For the extracted cell, every wiring capacitor with one end on lp is added to C_out, every one on fn to C_Lf, and those on top, sn and tail to the top node and the source nodes of section 3.3. The wiring between lp and ln is added to C_x, and that between fn and fp to the difference mode of the first stage.

### 3.3 Discharge time of the double-tail forms

The model steps time in 2 ps from the 50 % point of the clock edge.

1. The input device sources sit in reset where MINP carries what MTAIL1 leaks (0.52 V at tt). The tail pulls them and the tail node (capacitance C_s) down to the evaluation level V_s in t_s = C_s (V_s,reset - V_s) / I_MTAIL1, and fn does not fall before.
2. The reset PMOS lifts fn above VDD as its gate ramps from 0 to VDD in the 20 ps clock edge. The model steps the ramp in 200 parts. At each, the change of channel charge (cgg less its off value) is shared half and half between source and drain, the overlap cgd couples the whole gate step, and the channel conductance (gds at VSD 0.05 V) returns part of the lift to VDD while the device is on. On the shipped cell this gives 0.075 V, against 0.077 V for an edge too fast for the channel to conduct. As the tail pulls the sources down, MINP forms its channel and draws part of the charge from its drain, which the tables give as the change of the intrinsic drain charge qd between the two biases (6.1 fC on the shipped cell). In the modified form the gate of MSWP, on fn, takes charge as its source and drain fall, the integral of its cgg over the change of its gate-source voltage (5.7 fC). Both act on C_Lf, so fn starts 0.084 V above VDD on the shipped cell and 0.55 V above it on the conventional double-tail, which has no switch.
3. After t_s, fn and fp fall at I_1/C_Lf. Their difference grows as (C_Lf + C_fx) dΔV_f/dt = (I_N1 - I_N2) + G_m ΔV_f, with I_N1 - I_N2 from the tables at both gate voltages (eq. 5) and C_fx the fn to fp coupling. In the modified form G_m is the gm of the control PMOS at the source-gate voltage that the common fall of fn and fp has reached, which is eq. 10 with its input current kept. Eq. 10 drops that current after t_c, and at ff and 125 C, where the control PMOS threshold is near 0.03 V, t_c is 12 ps and the first-stage difference of eq. 10 then hardly grows at all. In the conventional double-tail G_m is zero.
4. lp and ln are charged by MLP1 and MLP2 from the top node and discharged by MRP (gate fn), MRN (gate fp) and the opposite latch NMOS. The top node starts at the latch PMOS threshold and is charged by MTAIL2.
5. t_d is the time at which the first output reaches V_thn, and ΔV_0 is |lp - ln| then.

ΔI_N is taken at both gate voltages instead of as g_m,in ΔV_in because 50 mV is not small against the overdrive of the input devices. The tables reach a source-body voltage of 0.6 V. While the top node is below VDD - 0.6 V, the latch PMOS are read at 0.6 V, which slightly overstates their current in the first tens of picoseconds.

### 3.4 Latch time

The latch time follows eq. 7 and eq. 14 with the capacitance of the difference mode, C_out + C_x. g_m,eff is the gm of the latch PMOS at its share I_B of the latch tail current plus the gm of the latch NMOS at V_thn. The g_mR term of eq. 14 is left out, because at the start of regeneration neither fn nor fp has returned to VDD in these cells (the model puts fp at 0.75 V on the shipped cell at tt and 10 mV, and the bench shows 0.78 V). When ΔV_0 already exceeds VDD/2, the latch time is one time step.

### 3.5 Conventional dynamic comparator

lp, ln, dp and dn are stepped together from the clock edge until the outputs are VDD/2 apart. The outputs start at VDD plus the lift of their reset PMOS (section 3.3). dp and dn start where the latch NMOS carry what the tail leaks (0.98 V at tt), plus the same lift and the charge that the input device draws from them over C_d, and the input devices conduct after the same start interval as above. The latch NMOS is not taken to conduct back from dp to the output while dp sits above it. t_d ends when the first output falls to VDD - \|V_thp\|, and the latch time runs from there until \|lp - ln\| reaches VDD/2. Both instants are placed within their 2 ps step by linear interpolation. Where dp rises above VDD, the input device is read at VDS 1.2 V, the top of the tables, which is deep in saturation, and the latch NMOS body is read at no more than 0.6 V.

Eq. 7 is not used for this cell, because its regeneration is not a growth from one bias point. At 50 mV the outputs are already 0.49 V apart when it starts (0.50 V on the bench), and lp goes on falling through MLN1, which ln holds fully on, while ln stays above VDD. Three effects set the rate of parting, and the model takes each from the tables. The bench figures below come from runs of benches/timing.sp on the schematic at tt with the device currents and operating-point capacitances saved, made during this work.

1. The latch PMOS gated by the falling output turns on while its drain, the other output, sits above VDD. It then conducts from that output to VDD and pulls it down. The model swaps its source and drain there and reads it at zero body voltage, because the tables hold no forward body bias. This understates the current at the start of regeneration at 50 mV (5 uA against 9 uA on the bench), while at 10 mV both give about 3 uA.
2. The gates of that latch PMOS and of MBPP take on their channel as the output falls, so the capacitance of the output grows from 12.0 fF at 1.1 V to 18.9 fF at 0.6 V. On the bench at 10 mV the current of MLN1 over the slope of lp gives 12.1 fF at 1.18 V, 13.0 fF at 0.90 V, 17.3 fF at 0.66 V and 18.5 fF at 0.57 V.
3. The same latch PMOS couples the two outputs through its gate-drain capacitance, so ln follows lp down part of the way. The coupling of one output, cgd of MLP2 and MLN2 gated by it, grows from 0.46 fF at 1.1 V to 4.0 fF at 0.6 V. The bench gives 1.3 fF for MLP2 alone at 0.92 V and 4.2 fF at 0.63 V.

The capacitance C_l(v) of an output and its coupling X(v) are tabulated every 0.1 V from 0 V to VDD and read linearly between. Every device is read with both outputs at the level v, except the latch PMOS gated by the output, whose drain (the other output) is read at VSD 0.05 V, near VDD where it sits until the latch has decided. Each output is stepped at its own capacitance, with C_x = X(lp) + X(ln),

    C_l(lp) dlp/dt - C_x dln/dt = I_lp
    C_l(ln) dln/dt - C_x dlp/dt = I_ln

where I_lp is the current of the latch PMOS into lp less that of MLN1. A coupling at or above the capacitance of the outputs fails the prediction. The part of each effect is given by the variants in the table below, run during this work at tt, Vcm 0.6 V on the model of commit 357f100 with parts switched off. The bench figures are those of section 5.

| Variant | Latch at 10 mV (ns) | Bench / model | Latch at 50 mV (ns) | Bench / model |
|---|---|---|---|---|
| eq. 7 with g_m,eff at the start (before commit 357f100) | 0.0863 | 0.91 | 0.0518 | 0.60 |
| stepped, C_l and C_x fixed at the start, latch PMOS off above VDD | 0.0348 | 2.25 | 0.0177 | 1.75 |
| as above, latch PMOS reversed above VDD | 0.0412 | 1.90 | 0.0214 | 1.45 |
| as above, C_l over the swing | 0.0527 | 1.48 | 0.0250 | 1.24 |
| as above, C_x over the swing (the model) | 0.0627 | 1.25 | 0.0280 | 1.10 |

Eq. 7 came out near the bench at 10 mV but not at 50 mV, and the stepping without the opening latch is 2.25x too fast at 10 mV, so the agreement of eq. 7 there came from errors that cancelled. The stepping adds 5 to 8 % to the device lookups of one conventional prediction (3018 to 3179 at 50 mV and 3264 to 3527 at 10 mV), which take nearly all of its time. Timed on one core (`taskset -c 2`) of a machine loaded by other ngspice runs, a prediction took 2.0 to 2.8 s before and 2.1 to 2.9 s after (medians of 11 in two rounds each), so the load hid the difference. On the bench the outputs peak 0.30 V above VDD against the model's lift of 0.21 V. The rest of that lift was not probed.

## 4 Hand calculation

On the modified cell at tt, Vcm 0.6 V and 10 mV, the model of commit f69f569 takes C_out = 17.59 fF, V_thn = 0.6187 V and I_B = 49.51 uA (printed by tests/model.test). The paper's discharge time of eq. 8 is then

    t_d = C_out V_thn / I_B = 17.59 fF x 0.6187 V / 49.51 uA = 0.220 ns

The model's own discharge time at the same point is 0.350 ns and the bench gives 0.413 ns. The 0.13 ns between eq. 8 and the model are the release interval and the start interval of section 3.3. The first stage falls at I_1/C_Lf = 66.7 uA / 36.55 fF = 1.83 V/ns, and lp crosses V_thn when fn has come down to 0.60 V, 0.68 V below its lifted start of VDD + 0.084 V, which takes 0.335 ns after the start interval of 17 ps. tests/model.test repeats the eq. 8 figure from the model's own C_out, V_thn and I_B, sums C_out independently from the tables, and checks that the model's discharge time lies between one and three times eq. 8. It also holds the lift of fn by the reset PMOS to a sum by hand in the limit of a very fast edge, and tests/tables.test holds the drawn charge of MINP to a pair of op runs of a lone 30/0.5 device with four fingers (6.06 fC against 6.11 fC).

## 5 Agreement

`karlatch agree schematic` runs each cell's schematic netlist at tt, Vcm 0.6 V and 10 mV and 50 mV on benches/timing.sp, which measures the three terms as section 1 defines them, with the start level given by the model. Each term must lie within a factor of 1.5 of the prediction. A term outside the band fails CI unless tests/misses lists it. The figures of the run of commit 357f100's model are listed in the table below. The double-tail and modified rows are the same as with commit f69f569's model.

| Cell | ΔV_in | Discharge model / bench (ns) | Ratio | Latch model / bench (ns) | Ratio | Total model / bench (ns) | Ratio |
|---|---|---|---|---|---|---|---|
| conventional | 10 mV | 0.337 / 0.321 | 0.95 | 0.063 / 0.078 | 1.25 | 0.400 / 0.400 | 1.00 |
| conventional | 50 mV | 0.255 / 0.256 | 1.00 | 0.028 / 0.031 | 1.10 | 0.283 / 0.286 | 1.01 |
| double_tail | 10 mV | 0.306 / 0.319 | 1.04 | 0.110 / 0.123 | 1.12 | 0.416 / 0.443 | 1.06 |
| double_tail | 50 mV | 0.248 / 0.254 | 1.02 | 0.022 / 0.019 | 0.88 | 0.270 / 0.273 | 1.01 |
| modified | 10 mV | 0.350 / 0.413 | 1.18 | 0.086 / 0.097 | 1.12 | 0.436 / 0.509 | 1.17 |
| modified | 50 mV | 0.274 / 0.327 | 1.19 | 0.028 / 0.026 | 0.94 | 0.302 / 0.353 | 1.17 |
| comparator | 10 mV | 0.352 / 0.413 | 1.17 | 0.086 / 0.097 | 1.13 | 0.438 / 0.510 | 1.17 |
| comparator | 50 mV | 0.276 / 0.328 | 1.19 | 0.028 / 0.026 | 0.95 | 0.304 / 0.354 | 1.17 |

The ratio is bench over model. Every one of the 24 terms lies within the band, and every discharge time and every total within 1.2x. Before commit 357f100 the conventional dynamic latch time at 50 mV came out 0.60x (0.052 against 0.031 ns), because eq. 7 took the latch at the start of regeneration, which opens up as the outputs part (section 3.5).

The discharge time of the two modified forms comes out 17 to 19 % short, and that of the extracted cell 6 to 25 % short. The model leaves out the delay of the clock inverter before MTAIL2 and the current of the control PMOS that slows the common fall of fn and fp once they conduct.

Earlier forms of the model, run during this work, are recorded here because they show which terms matter. With the paper's closed forms (eq. 8, 9 and 14 as printed) the shipped cell's discharge time came out 0.220 ns against 0.413 ns and its latch time at 50 mV negative, because ΔV_0 exceeded VDD/2. With the reset PMOS taken to put half its channel charge on the node and no drawn charge, the conventional dynamic cell's latch time came out at one time step (39x and 15x short) and the conventional double-tail's at 50 mV 0.59x. With the lift integrated over the edge but still no drawn charge, the conventional double-tail's latch time at 50 mV came out 0.39x. With eq. 10 followed after t_c without the input current, the extracted cell's latch time at ff_hot came out 0.49x and 0.40x.

### 5.1 Extracted cell

`karlatch agree extracted build/signoff/comparator/netlists/comparator.spice` runs the shipped cell's extracted netlist at every corner of the specification, with the wiring capacitance of lp and fn added to C_out and C_Lf. Terms outside the band are listed misses there and do not fail CI. The run of commit f69f569's model on the extraction left by the sign-off run of commit 6552c41 (no layout, size or generator file has changed since) gave the figures in the table below.

| Corner | ΔV_in | Discharge model / bench (ns) | Ratio | Latch model / bench (ns) | Ratio | Total ratio |
|---|---|---|---|---|---|---|
| tt | 10 mV | 0.490 / 0.578 | 1.18 | 0.114 / 0.181 | 1.60 (miss) | 1.26 |
| tt | 50 mV | 0.382 / 0.464 | 1.21 | 0.038 / 0.055 | 1.45 | 1.24 |
| ss_cold | 10 mV | 0.788 / 0.836 | 1.06 | 0.0066 / 0.0030 | 0.46 (miss) | 1.06 |
| ss_cold | 50 mV | 0.554 / 0.639 | 1.15 | 0.0020 / 0.0000 | 0.00 (miss) | 1.15 |
| ss_hot | 10 mV | 0.510 / 0.584 | 1.15 | 0.274 / 0.366 | 1.34 | 1.21 |
| ss_hot | 50 mV | 0.422 / 0.502 | 1.19 | 0.110 / 0.153 | 1.39 | 1.23 |
| ff_cold | 10 mV | 0.446 / 0.535 | 1.20 | 0.054 / 0.082 | 1.52 (miss) | 1.23 |
| ff_cold | 50 mV | 0.332 / 0.416 | 1.25 | 0.016 / 0.023 | 1.44 | 1.26 |
| ff_hot | 10 mV | 0.316 / 0.391 | 1.24 | 0.291 / 0.298 | 1.02 | 1.14 |
| ff_hot | 50 mV | 0.278 / 0.346 | 1.24 | 0.152 / 0.163 | 1.07 | 1.18 |

Every discharge time and every total lies within 1.3x. The latch term is out of the band at tt and ff_cold at 10 mV, where the bench regenerates more slowly than on the schematic (a time constant of 170 ps against 112 ps at tt) while the model's grows only with the added wiring capacitance. The resistance of the extracted nets is not in the model. At ss_cold the outputs are already 0.59 V apart at 10 mV and 0.67 V at 50 mV when lp reaches V_thn, so the latch time is a few picoseconds or zero on the bench, and the ratio of two such small times says little. All four are listed misses.

### 5.2 Swapped capacitances

The delay_cap_swap fault (tests/faults/delay_cap_swap.patch) exchanges C_out and C_Lf in the model of the double-tail forms. `karlatch agree` prints each prediction against the one of the previous run. On a copy of commit f69f569 with the patch applied and the clean run's predictions in build/agree, the shipped cell's prediction at 10 mV changed by 1.17x in the discharge time, 0.45x in the latch time and 1.03x in the total, and at 50 mV by 1.28x, 0.97x and 1.25x. Its latch time at 10 mV then lay 2.51x from the bench, and the modified cell's 2.48x, so the agreement failed (exit 1, AGREEMENT FAIL). The total stayed within 1.14x of the bench in every case, which is the case of design review finding 9: only the terms judged apart catch the swap. The discharge time moves far less than the ratio of the two capacitances (2.1 on the shipped cell), because the release interval of the model depends on both. On the conventional double-tail C_out and C_Lf are within 10 % of each other, so the swap moved its terms by 0.85x to 1.00x only.

## 6 Offset

### 6.1 Model

The offset model (lib/karlatch/offset.tcl) gives the input-referred sensitivity S of each pair of the shipped cell to a threshold shift of one of its devices, and from it the sigma of the pair. A positive shift (delvto) makes an NMOS weaker and a PMOS stronger, because it lowers \|V_thp\|. The trip point is the input difference V_INP - V_INN at which the decision flips, and S is the shift of the trip point per volt of threshold shift, with its sign. OUTP_B falls when INP is above INN, that is when fn falls faster than fp and lp rises above ln. The pairs are listed in the table below.

| Pair | Devices | Shifted device | A positive shift | Sign of S |
|---|---|---|---|---|
| input | MINP, MINN | MINP | lowers the current of the fn branch | + (exactly 1) |
| switch | MSWN, MSWP | MSWN | lowers the current of the fn branch | + |
| control | MCN, MCP | MCN | adds current into fn | + |
| release | MRP, MRN | MRP | lets lp rise, as a lower fn would | - |
| latch_n | MLN1, MLN2 | MLN1 | lets lp rise | - |
| latch_p | MLP1, MLP2 | MLP1 | adds current into lp | - |

The reference paper (Design and Simulation of Low-Power, High-Speed Double-Tail Comparators, section 4) gives the offset of the control pair only, for a control PMOS at a fixed bias, in the project's notation as follows.

    i_diff = g_m,c ΔV_th,c                                                     (eq. 18)
    ΔV_in = g_m,c ΔV_th,c / g_m,in                                             (eq. 19)
    I_D = (1/2) μC_ox (W/L) (V_GS - V_th)^2 (1 + λ V_DS)                       (eq. 20)
    ΔV_in,β = (1/2) μC_ox (ΔW/L) (V_SG,c - |V_thp|)^2 / g_m,in = I_c (Δβ/β) / g_m,in   (eq. 21)
    σ_total = sqrt( Σ_pairs (S A_VT sqrt(2/WL))^2 + (S_β A_β sqrt(2/WL))^2 )  (eq. 22, with every pair)

In eq. 21 the printed denominator μ W (V_GS - V_thn) stands for g_m,in, and ΔW/W stands for the current factor Δβ/β, so S_β = I_c/g_m,in is in volts per unit of Δβ/β. In the cell the control pair turns on only as fn and fp fall, the switches move with fp and fn, and the latch takes the first-stage difference through MRP and MRN while its own devices act on lp and ln. A single bias point of eq. 19 therefore does not hold. The model instead follows the balanced comparator (both inputs at V_cm, no mismatch) from the clock edge, with the node equations of section 3.3 extended by the source node and the control current, and beside it the linear response of three differences to the input and to each shifted device: x = fp - fn, z = sp - sn and y = lp - ln.

    C_Lf dfn/dt     = I_MCN - I_MINP
    C_s dsn/dt      = I_MINP - I_MSWN                 (tail node where MTAIL1 carries 2 I_MSWN)
    (C_out - C_x) dlp/dt = I_MLP1 - I_MRP - I_MLN1
    C_top dtop/dt   = I_MTAIL2 - 2 I_MLP1

    (C_Lf + C_fx) dx/dt = (g_m,c - g_ds,c - g_ds,in) x + G_in z + g_m,in ΔV_in + u_x
    C_s dz/dt           = (g_m,sw + g_ds,in) x - (G_in + g_ds,sw) z - g_m,in ΔV_in + u_z
    (C_out + C_x) dy/dt = (g_m,LP + g_m,LN - g_ds,LP - g_ds,LN - g_ds,R) y + g_mR x + u_y

G_in is g_m,in + g_mb,in + g_ds,in, C_s is the capacitance of sn (the source of MINP, the drain of MSWN and MEQ), and C_fx is the fn to fp coupling of the control pair (cgd of MCN and MCP). Every conductance, current and capacitance is read from the tables at the balanced node voltages of the step. A shifted device enters as its gm times the shift: u_z = -g_m,sw for MSWN, u_x = -g_m,c for MCN (eq. 18), u_x = -I_c for the current factor of MCN (eq. 21), and u_y = g_mR, g_m,LN and g_m,LP for MRP, MLN1 and MLP1. The sensitivity is the ratio of the responses at the end T, S = -y_shift(T)/y_input(T), and S_input is 1.

The first stage of these equations is the regeneration of eq. 10 and 13. Each current injected into fn is amplified by the control pair from then on, so its weight is exp(∫ g_m,c / C_Lf dt) up to the release, and eq. 19 is the limit in which g_m,c and g_m,in are taken at one instant. With the tail and source node held and no regeneration, the switch term reduces to the half circuit of the first-stage bias,

    S_switch = g_m,sw G_in / (g_ds,sw g_m,in)

which tests/offset.test checks on a hand table. The first-stage gain is A1 = -1/S_release. It equals (g_m/I_D)_in times the fall of fn in the limit of a linear fall without feedback. The latch pairs then follow from the same weights, S_latch = -(weighted g_m,latch / weighted g_mR) / A1.

The responses end at the start of regeneration as eq. 8 defines it, when the balanced lp reaches V_thn of the latch NMOS. The fall of fn at that instant is the release level F of the model, which the causes print. It goes well beyond the fall at which MRP, at V_DS = V_thn, would carry the latch PMOS current I_B (0.53 V against 0.26 V at tt and 0.6 V), because lp lags fn by the charging of C_out. At V_cm 0.45 V the balanced lp stays below V_thn, and the latch PMOS pair regenerates on its own once MRP has weakened. The responses then end once y has grown e^7 times since the latch loop gain turned positive, where later sources no longer move the ratios (by less than 0.1 % at ss_cold between e^7 and e^12).

The start of evaluation follows section 3.3. The sources sit in reset where MINP carries what MTAIL1 leaks, at most 0.6 V (the tables' reach, so at V_cm 1.1 V they start at 0.6 V against about 0.93 V in the cell). The reset PMOS lifts fn by the fast-edge form of its injection, MINP draws charge from fn and MSWP takes charge from it as the source and tail nodes fall. MEQ holds z at zero and MTAIL2 stays off until clkb has fallen halfway, the clock edge plus the clkb load discharged by MCKN. Below V_DS = 0.05 V the channel is read as a resistor, so the current and gm fall in proportion to V_DS and g_ds is I_D/V_DS. Without this, MSWN in deep triode at V_cm 0.45 V would carry the gm of V_DS 0.05 V, 70 times its own.

The nodes step in two coupled pairs (fn with sn, lp with top), implicit in the whole Jacobian of each pair and of second order, and the differences by the trapezoidal rule with the coefficients taken at the middle of the step. A step moves no node by more than 50 mV, grows y and x by at most a factor exp(0.3) and lasts at most 200 ps. Against a five times finer step (`sensitivities` with longest, move, growth and recharge divided by 5) the figures that exceed 0.005 move by at most 15 % at V_cm 0.45 V (ss_hot, switch), 20 % at 0.6 V (ss_cold, switch) and 24 % at 1.1 V (ss_hot, latch_n), and by 9 % at tt and 0.6 V. The sigma of a pair is |S| A_VT sqrt(2/WL), with W the total width and L the length of the shifted device, and the control pair adds |S_β| A_β sqrt(2/WL).

### 6.2 Mismatch coefficients

`make mismatch` (`karlatch mismatch-fit build/mismatch build/tables/mismatch.txt`) runs 150 pairs of each of four gate areas per device in one ngspice op at tt with seed 7, prints vth, id and gm of every device and fits sigma against 1/sqrt(WL) through the origin. The current factor of a pair is Δβ/β = ΔI_D/I_D + (g_m/I_D) ΔV_th. The kit's lvt cards vary only delvto, and delvto moves the current through the mobility terms as well as through the threshold, so Δβ/β follows ΔV_th pair by pair (the correlation is 0.96 to 1.00 in magnitude at every area). That part is a threshold effect and is already in S. The file therefore holds as A_β what is left of Δβ/β once its straight-line dependence on ΔV_th is taken out. The run of commit 81c2477 gave the figures in the table below, per device.

| Device | A_VT fit | A_VT kit | Δβ/β as defined | Apart from ΔV_th (A_β) | Δβ/β per mV of ΔV_th |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 5.49 mV um | 5.46 mV um | 0.445 % um | 0.115 % um | -0.003 to 0.097 % |
| pfet_01v8_lvt | 10.51 mV um | 10.90 mV um | 1.528 % um | 0.0036 % um | 0.134 to 0.157 % |

The nfet rest comes from the smallest area (1/0.15), where the pair differences reach 60 mV and the current is no longer linear in them. The control pair's current-factor term of eq. 21 is thus below 1 uV at tt.

### 6.3 Figures

The model's sensitivities at tt are listed in the table below against the trip-point shifts of the offset bench (benches/offset.sp run by karlatch::trip::shifts on the schematic netlist, 20 bisection steps, +10 mV delvto on the shifted device). The model figures are from `karlatch offset` at commit 99cbee3 with the coefficients of section 6.2. The ratio is model over bench.

| Pair | 0.45 V model / bench | Ratio | 0.6 V model / bench | Ratio | 1.1 V model / bench | Ratio |
|---|---|---|---|---|---|---|
| input | +1 / +0.899 | 1.11 | +1 / +0.986 | 1.01 | +1 / +0.999 | 1.00 |
| switch | +0.0024 / +0.0023 | 1.04 | +0.0430 / +0.0385 | 1.12 | +0.356 / +1.082 | 0.33 |
| control | +0.0005 / +0.102 | 0.01 | +0.0124 / +0.0137 | 0.91 | +0.051 / +0.184 | 0.27 |
| release | -0.443 / -0.253 | 1.76 | -0.175 / -0.172 | 1.01 | -0.066 / -0.059 | 1.11 |
| latch_n | -0.00001 / -0.089 | 0.00 | -0.0020 / -0.0057 | 0.35 | -0.015 / -0.043 | 0.34 |
| latch_p | -0.828 / -0.525 | 1.58 | -0.326 / -0.228 | 1.43 | -1.05 / -0.225 | 4.69 |
| total sigma | 15.6 mV | | 6.43 mV | | 13.8 mV | |

Every sign agrees with the bench. Eight of the eighteen figures lie within 1.3x, four of the six at 0.6 V. A first form of the model, run during this work with one release level (where MRP at V_DS = V_thn carries I_B, 0.26 V at tt) and the table gm of the switch at the first-stage bias, came out at 2.5x for the switch, 0.15x for the control pair, 1.33x for the release pair, 7.4x for latch_n and 0.88x for latch_p at 0.6 V, and within 1.3x for no pair but the input at 0.45 and 1.1 V. The 40 mismatch samples of the offset bench on the schematic at tt and 0.6 V (13 bisection steps) gave a sigma of 6.50 mV. The model's total at the worst corner is listed per common mode in the table below.

| V_cm | Worst corner | Total | Largest pair | Against 8.0 mV | Against 6.5 mV |
|---|---|---|---|---|---|
| 0.45 V | ss_cold | 31.1 mV | release | exceeds | exceeds |
| 0.6 V | ss_cold | 10.3 mV | release | exceeds | exceeds |
| 1.1 V | ss_cold | 42.8 mV | latch_p | exceeds | exceeds |

Against 40 schematic samples of the bench at every corner the totals at 0.6 V lie within three standard errors at tt, ss_cold and ss_hot and 2.3 and 3.2 times too high at ff_cold and ff_hot, where the first stage overrides the latch side (doc/offset.md, section 4). At 0.6 V tt (6.43 mV) and ff_cold (5.44 mV) meet both 8.0 and 6.5 mV, ff_hot (6.53 mV) meets 8.0 mV only, and ss_hot comes out at 8.02 mV. `taskset -c 2 tclsh tests/bench_offset.tcl` times the figures of one corner and common mode at 8 to 16 ms with the tables already read (tests/bench_offset.txt, which records the cores and the load). The first evaluations of a process run about 1.7 times slower, and a busy machine doubles some figures: one run during the same work gave a worst median of 21.2 ms, past the 20 ms budget, against 15.6 and 15.4 ms in the runs before and after it. Section 9.3 gives the times of every term of a corner together.

### 6.4 Pairs outside 1.3x

The causes below rest on probe transients of build/netlist/comparator.spice at tt, run during this work with the bench's clock and loads and the shifted device's delvto altered. Each probe bisected the input on the sign of lp - ln when it first passed 0.3 V, which is the latch's own first decision. At 0.6 V that decision gave -2.385 mV for MLP1, -1.787 mV for MRP and -0.059 mV for MLN1 against the bench's -2.278, -1.724 and -0.057 mV, and at 1.1 V 10.73 mV for MSWN against 10.82 mV. The bench therefore follows the latch's first decision at these points, and the model's view of the decision is the right one there.

1. latch_p at 0.6 V (1.43x). The latch loop gain turns positive about 0.19 ns after the edge, when MRP still sits near the ground rail with a small gm, and there g_m,LP/g_mR is 2 to 3. The bench's ratio of 1.32 to the release pair is the ratio of the balanced gm values 0.28 to 0.38 ns after the edge (1.2 to 1.3). Weighting the balanced gm values of the transient by the latch's measured response to 1 uA pulses into lp at 0.15 to 0.5 ns still gives 1.7, so the linear response overstates MLP1. A threshold shift also changes the channel charge of MLP1 that its gate (ln) holds, which the model leaves out. It opposes the current, and a hand estimate puts it at about 14 % of the effect.
2. latch_n at 0.6 V and 1.1 V (0.35x and 0.34x). MLN1 conducts only as lp nears V_thn (its gm stays below 3 uS until 0.42 ns at 0.6 V), so its share is set at and after the start of regeneration, where the model ends.
3. switch and control at 1.1 V (0.33x and 0.27x). Near the trip point the latch decides at its metastable level 0.7 to 1.1 ns after the edge, long after the balanced lp crosses V_thn at 0.33 ns, where the model ends. The bench's switch figure of 1.08 lies between the static ratio of section 6.1 at the start of the fall (0.54) and that at the plateau of fn and fp (about 20, with MSWN saturated), so the plateau counts in the decision and the model leaves it out. The model also starts the sources at 0.6 V instead of 0.93 V.
4. latch_p at 1.1 V (4.69x). The latch's own first decision for MLP1 moves the trip point by -3.89 mV (S = -0.389, against the model's -1.05). The bench's -2.25 mV is set by the first stage, which decides against the latch and overrides it through MRP and MRN before the outputs are sampled. In the probes every first decision for lp between -3.9 and -2 mV was reversed within 3 ns.
5. Every latch-side pair and the control pair at 0.45 V. At the trip point both outputs are still high at the 2.2 ns sample (lp 0.374 V and ln 0.213 V at 0.2 mV), so the bench decides after its longer evaluation. There the first stage decides late and against the latch's first decision, because the latch parting kicks fn and fp through the gate-drain capacitance of MRP and MRN (x fell from 0.80 to 0.25 mV while lp and ln parted). With MCN shifted, x crossed zero about 5.2 ns after the edge at 1.40 mV and not at 1.52 mV, which brackets the bench's 1.46 mV. By then fn has fallen to about 0.85 V, where MCN conducts, so the control pair weighs in that late decision. The model follows the latch's first decision, so it misses the control pair and latch_n there and takes release and latch_p at 1.6 to 1.8x. The bench's trip point of 0.44 mV with no shift, against 0.002 mV for the sign of lp - ln at the sample, is likely the same mechanism.

## 7 Common-mode window

### 7.1 Eq. 16

The reference paper (Design and Simulation of Low-Power, High-Speed Double-Tail Comparators, section 4) bounds the input common mode by the saturation of the devices below and above the input pair. In the project's notation, with the switch MSWN under the input device and the control device MCN above it, it reads as follows.

    V_cm >= V_GS,in + V_OD,sw + V_OD,tail                                       (eq. 16, low end)
    V_DS,in >= V_OD,in,  V_D,in = VDD - |V_SG,c|,  V_S,in = V_cm - V_GS,in
    V_cm <= VDD - |V_SG,c| + V_GS,in - V_OD,in = VDD - |V_SG,c| + V_th,in       (eq. 16, middle line)
    V_cm <= VDD - V_OD,in                                                       (eq. 16, last line as printed)

The last line drops |V_SG,c| and V_GS,in from the middle one, so the project takes the middle line. Both lines are dimensionally sound. `karlatch window` evaluates the terms from the tables at the first stage's bias at the start of evaluation (fn at VDD, the input, switch and tail stack solved as in section 3.3) at V_cm 0.6 V, with the control device carrying the branch current with its gate and drain together. The figures are listed in the table below (`karlatch window` at commit 24f5a10). tests/window.test holds the input device's current and threshold at this bias to an op run of a lone 30/0.5 device within 10 % and 10 mV.

| Corner | I_1 | V_GS,in | V_OD,in | V_OD,sw | V_OD,tail | Low end | High end, printed | High end, middle line |
|---|---|---|---|---|---|---|---|---|
| tt | 66.7 uA | 0.579 V | +0.057 V | 0.569 V | 0.559 V | 1.707 V | 1.143 V | 1.078 V |
| ss_cold | 25.8 uA | 0.592 V | -0.009 V | 0.484 V | 0.452 V | 1.528 V | 1.209 V | 1.097 V |
| ss_hot | 70.7 uA | 0.566 V | +0.103 V | 0.625 V | 0.612 V | 1.803 V | 1.097 V | 1.030 V |
| ff_cold | 64.4 uA | 0.586 V | +0.031 V | 0.547 V | 0.540 V | 1.672 V | 1.169 V | 1.130 V |
| ff_hot | 121.9 uA | 0.557 V | +0.141 V | 0.674 V | 0.700 V | 1.931 V | 1.059 V | 1.027 V |

Neither bound decides the cell. The low end lies above VDD at every corner, because the tail and the switches have their gates at VDD and work as closed switches in triode, not as saturated devices that need V_OD across them. At 0.45 V the input overdrive is negative (-0.07 V at tt, -0.15 V at ss_cold), so the input works in weak inversion and its V_GS follows the current logarithmically, and the cell still decides at tt in 1.3 ns. The middle line puts the high end at 1.03 to 1.13 V, yet the decide bench is right at 1.1 V at every corner. Saturation of the input device is not needed for a decision, only a first stage that discharges fn and fp apart before the latch is released. The window is therefore judged as the two margins below.

### 7.2 Low end: decision time

The low-end margin is the 2 ns evaluation phase of the decide bench less the model's decision time at ΔV_in 50 mV. The model follows the balanced comparator of section 6.1 past the start of regeneration. fn and fp discharge from the input current at the row's common mode, MRP conducts with its gate at fn, the latch tail lifts lp against it, and the latch loop turns positive once MRP has weakened. The linear response y of lp - ln to the input grows with the loop, and the latch has decided when ΔV_in y reaches VDD/2, the latch-time end of section 1. The output inverter then pulls the winner's output from VDD to the decide bench's 0.2 VDD through MOPN with its gate at VDD, into the 20 fF load and the drains of the inverter and of the output reset PMOS, which adds 27 to 45 ps.

### 7.3 High end: plateau and source-node difference

With both inputs at V_cm the balanced fn falls until the control pair carries what the input devices do. The plateau is the lowest fn within 600 ps of the clock edge's midpoint, as benches/plateau.sp takes it, and the plateau margin is its height above the threshold of MRP at V_GS = V_DS = VDD/2. Below that threshold the latch can be released before the first stage has decided, although MRP and MRN let go gradually in weak inversion and the margin alone does not predict the decisions (doc/first_cut.md, section 8.2).

The second high-end figure is the source-node difference sn - sp at the rising edge. In reset the input devices charge the joined sources as followers, MEQ and both switches join sn and sp, and MTAIL1 leaks. The model steps the common level of sn, sp and the tail from ground over the 2 ns reset phase and then takes the difference as the input's share through the followers' gm against their own gmb and gds, twice the conductance of MEQ and that of one switch.

    Δs = ΔV_in g_m,f / (g_m,f + g_mb,f + g_ds,f + 2 g_EQ + g_sw)

The source nodes follow the present input, so the input that reaches the first stage at the edge is ΔV_in - Δs, and the source margin is that difference.

### 7.4 Calls

A point is called right when the decision comes within the phase (low-end margin above zero) and either the plateau lies above the threshold of MRP, so the latch waits for the first stage, or the source margin is positive, so the first stage starts with the input's sign when the latch is released early. Otherwise it is called wrong. No point is excused by a margin.

`karlatch window-check` holds the calls to the decide bench at the 20 points of five corners and V_cm 0.45, 0.6, 0.8 and 1.1 V, on the extracted netlist with its wiring capacitance read into the model as in section 3.2 (`make window-extracted`, after the sign-off run) and on the schematic netlist through `signoff sim` (`make window`). The calls are listed in the table below. The model figures come from `karlatch window` at commit 24f5a10, the extracted bench counts from the sign-off run of the cell in build/signoff at that commit and the schematic counts from `signoff sim` of the decide bench. Margins are on the extracted netlist.

| Corner | V_cm | Decision | Low margin | Plateau margin | Source margin | Model, extracted | Bench, extracted | Decision, schematic | Model, schematic | Bench, schematic |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.45 V | 1.394 ns | +0.606 ns | +559.5 mV | +49.91 mV | right | right | 1.068 ns | right | right |
| tt | 0.6 V | 0.484 ns | +1.516 ns | +88.0 mV | +49.84 mV | right | right | 0.368 ns | right | right |
| tt | 0.8 V | 0.472 ns | +1.528 ns | +6.3 mV | +49.62 mV | right | right | 0.376 ns | right | right |
| tt | 1.1 V | 0.488 ns | +1.512 ns | -15.8 mV | +36.00 mV | right | right | 0.408 ns | right | right |
| ss_cold | 0.45 V | 5.320 ns | -3.320 ns | +445.3 mV | +49.97 mV | wrong | wrong, 8 of 8 | 3.402 ns | wrong | wrong, 8 of 8 |
| ss_cold | 0.6 V | 0.644 ns | +1.356 ns | +220.4 mV | +49.88 mV | right | right | 0.464 ns | right | right |
| ss_cold | 0.8 V | 0.658 ns | +1.342 ns | -148.5 mV | +49.72 mV | right | right | 0.492 ns | right | right |
| ss_cold | 1.1 V | 1.572 ns | +0.428 ns | -170.1 mV | +26.43 mV | right | right | 1.165 ns | right | right |
| ss_hot | 0.45 V | 1.124 ns | +0.876 ns | +587.2 mV | +49.82 mV | right | right | 0.865 ns | right | right |
| ss_hot | 0.6 V | 0.607 ns | +1.393 ns | +177.8 mV | +49.71 mV | right | right | 0.457 ns | right | right |
| ss_hot | 0.8 V | 0.570 ns | +1.430 ns | +74.8 mV | +49.29 mV | right | right | 0.447 ns | right | right |
| ss_hot | 1.1 V | 0.574 ns | +1.426 ns | +61.3 mV | +33.66 mV | right | right | 0.446 ns | right | right |
| ff_cold | 0.45 V | 2.521 ns | -0.521 ns | +569.7 mV | +49.95 mV | wrong | wrong, 8 of 8 | 1.773 ns | right | right |
| ff_cold | 0.6 V | 0.407 ns | +1.593 ns | +73.0 mV | +49.91 mV | right | right | 0.302 ns | right | right |
| ff_cold | 0.8 V | 0.355 ns | +1.645 ns | -13.0 mV | +49.79 mV | right | right | 0.278 ns | right | right |
| ff_cold | 1.1 V | 0.388 ns | +1.612 ns | -38.8 mV | +40.69 mV | right | right | 0.311 ns | right | right |
| ff_hot | 0.45 V | 0.831 ns | +1.169 ns | +569.9 mV | +49.85 mV | right | right | 0.629 ns | right | right |
| ff_hot | 0.6 V | 0.449 ns | +1.551 ns | +254.5 mV | +49.77 mV | right | right | 0.350 ns | right | right |
| ff_hot | 0.8 V | 0.360 ns | +1.640 ns | +184.3 mV | +49.49 mV | right | right | 0.292 ns | right | right |
| ff_hot | 1.1 V | 0.328 ns | +1.672 ns | +162.1 mV | +40.66 mV | right | right | 0.263 ns | right | right |

Every one of the 40 calls agrees with its bench. The plateau margin is negative at tt, ss_cold and ff_cold at 1.1 V, where every decision is right, so alone it would call three points wrong. The source margin of 26 to 41 mV carries them. The low end is limited by the release pair at every corner but ff_hot: 20 % wider MRP and MRN move the decision 0.43 ns later at tt and 4.8 ns later at ss_cold on the extracted cell.

### 7.5 Second simulations

Every figure that `karlatch window` prints is held to a second simulation of the same netlist in `make window-extracted`. The figures are listed in the table below (run of commit 24f5a10 on the extracted netlist of the sign-off run).

| Figure | Bench | Band | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Decision time, model / bench | benches/lowend.sp, 20 ns evaluation at 0.45 V from the operating point | 1.25x | 1.394 / 1.619 ns | 5.320 / 4.269 ns | | 2.521 / 2.233 ns | |
| Plateau, model / bench | benches/plateau.sp of the sign-off run | 30 mV | 602.9 / 561.2 mV | 560.9 / 528.3 mV | 631.6 / 591.8 mV | 590.6 / 542.7 mV | 631.7 / 590.3 mV |
| Source-node difference, model / bench | benches/sources.sp, largest of cycles 1 to 7 at 1.1 V | 1.5x | 14.00 / 12.05 mV | 23.57 / 25.04 mV | 16.34 / 21.21 mV | 9.31 / 6.06 mV | 9.34 / 6.63 mV |

The decision times lie within 1.25x, ss_cold at the edge of the band (bench over model 0.80). Every plateau lies 33 to 48 mV above the bench's, and on the schematic 46 to 55 mV, all listed misses. The bench's fn falls past its plateau and comes back. On the schematic at tt it reaches 0.538 V 150 ps after the edge, where MINP with 0.10 V across it still carries 70 uA against 74 uA of MCN, and is back at 0.66 V by 500 ps. The model settles near 0.59 V. The tables hold drain voltages of 0.05 and 0.3 V only, and the chord between them reads MINP at V_DS 0.1 V 24 % below an op run (49.6 against 65.6 uA at V_GS 0.66 V and V_SB 0.436 V), so the model's MINP lets go of fn too early. The source-node difference lies within 1.5x at four corners and at 1.54x at ff_cold, a listed miss.

A cubic between the tabulated drain voltages that meets the tabulated output conductance at both ends reads the same device within 4 % of the op run. It was tried and left out. It moves the plateaus to within 17 to 35 mV of the benches (three of ten still outside 30 mV), but it makes the low end later (5.80 against 4.27 ns at ss_cold and 2.84 against 2.23 ns at ff_cold on the extracted cell, both outside 1.25x) and calls the schematic at ff_cold and 0.45 V wrong (2.08 ns) where the bench is right. The chord's low current in MRP at small V_DS and the low-end faults below offset each other there. The low-end model has two known faults.

1. The decision is three times too sensitive to the capacitance of fn. 17 fF added to fn and fp of the schematic moves the 20 ns transient at ss_cold from 3.78 to 4.29 ns (+13.6 %) and the model from 3.40 to 4.89 ns (+44 %). On the bench the added capacitance also dilutes the lift of fn at the edge (+33 mV against +46 mV), and the last 0.9 ns of the decision is spent while lp climbs from 0.58 to 0.80 V against MRP as fn falls, with the output inverter near its switching level. The model ends the latch at VDD/2 of lp - ln and adds an inverter with its gate at VDD.
2. The start of the balanced fn is wrong at the low end. At ss_cold and 0.45 V the bench's sources sit at 0.30 V at the operating point and fn rises to 1.25 V after the edge, while the model starts the sources at 0.42 V, where MINP carries what MTAIL1 leaks, takes the charge of the gate of MSWP for the whole fall of the tail, and dips fn to 1.17 V.

`taskset -c 7 tclsh tests/bench_window.tcl` times the window figures of one corner, both ends, at 41 to 51 ms with the tables already read (tests/bench_window.txt), against the 20 ms budget of the sizer. Each end follows the trajectory to the decision, 13 to 15 ms, and the reset-phase stepping of the source nodes adds 3 ms. Section 9.3 gives the times of every term of a corner together, without wiring.

## 8 Noise

### 8.1 Eq. 17

The reference paper (Design and Simulation of Low-Power, High-Speed Double-Tail Comparators, section 4) takes the noise of Mn1, Mn2, Mp1 and their complements as negligible and names Mp2 and Mn3 as the main noise sources. The input device should be made larger and the gm of the output device smaller. In the project's notation eq. 17 reads as follows, with the printed g_m,τ taken as the gm of each device.

    v_n,out^2 = v_n,LP^2 (g_m,LP R_out)^2 + v_n,R^2 (g_mR R_out)^2                   (eq. 17)

The project reads Mp2 as the latch PMOS pair MLP1 and MLP2 and Mn3 as the release pair MRP and MRN. The extracted text carries no device labels of the paper's figure, so this is the project's reading of the circuit. Eq. 17 is written at the latch outputs, and three devices drive lp. MLP1 charges it from the latch tail, MRP holds it low until fn falls and MLN1 pulls it down. MLP1 is the only PMOS among them. MLN1 conducts only once lp reaches V_thn, where eq. 8 ends the discharge, so the NMOS that acts on the output through the whole release is MRP.

The latch outputs are charged, not held at a bias, so R_out has no steady value. The model replaces g_m R_out by the integration of each channel current on C_out + C_x until the decision (section 8.4). It treats every other pair in the same way, so that the shares of section 8.5 show whether the paper's claim holds for this cell.

### 8.2 Channel noise

The kit's devices use the holistic thermal noise model of BSIM4 (tnoimod = 1), which the device tables do not describe. In the per-generator .noise run of section 8.3, the channel noise of MINP is 1.53 times 4kT g_m, where the long-channel picture gives 2/3. A first form of the model, run during this work, took 4kT (2/3) g_m in saturation and 4kT g_ds at zero drain voltage. It put the static density 1.23 to 1.35 times below the bench at the five corners (6.20 against 8.27 nV/sqrt(Hz) at tt).

`karlatch noise-tables` (`make noise-tables`) therefore writes one noise table per device and corner into build/tables beside the device tables. It runs .noise at 1 GHz on every tabulated length and width at VSB 0, at every drain and gate voltage of the device tables, with all drain currents summed into one output at unit gain, and it stores the density of each device's channel generator per um of width. The five corners take 19 s on one core. The model reads a table linearly in V_GS and V_DS at the nearest length and width column. Where the body voltage is not zero or the drain voltage lies below 0.05 V, the tabulated density is scaled by g_m + g_ds at the bias over g_m + g_ds where it was tabulated. tests/noise.test holds the tabulated density of the input device to a .noise run of a lone 30/0.5 device with four fingers at tt within 10 %.

Flicker noise is left out. In the same per-generator run the flicker density of MINP at 300 MHz is 2.7e-5 of its channel noise, which makes about 1e-3 at 10 MHz, the lowest frequency of the bench's average. The thermal noise of the diffusion resistances (nrd and nrs of the netlist) is left out as well. It adds 9 % to the noise of the switch and nothing measurable to the input device.

### 8.3 Static preamp

The noise bench holds fn and fp halfway between VDD and the threshold of MRP with CLK high, and it averages the input-referred density of .noise between 10 MHz and 1 GHz. The model solves the same bias from the tables and takes the difference in a half circuit. The tail carries no difference, MSWN is a conductance g_ds,sw from sn to the tail because its gate (fp) is held, and fn is held. The switch degenerates the input device, which reaches fn through G_m, and the channel densities S of one device of each pair are referred to the input as follows.

    G_m = g_m,in g_ds,sw / (G_in + g_ds,sw),      G_in = g_m,in + g_mb,in + g_ds,in
    S_v = 2 [ S_in / g_m,in^2 + S_sw (G_in / (g_ds,sw g_m,in))^2 + (S_c + S_rst) / G_m^2 ]

The model's figures at tt are compared in the table below with a per-generator .noise of the schematic netlist at the bench's bias, run during this work (`noise` with one point a summary at 300 MHz). The model reads the threshold of MRP from the tables at the nearest tabulated width, 1 um against the drawn 0.6 um (618.7 mV), and the bench from a lone device of the drawn size (606.3 mV).

| Figure | Model | Schematic .noise |
|---|---|---|
| Held level of fn and fp | 909.4 mV | 903.2 mV |
| Source node sn | 26.7 mV | 28.7 mV |
| Tail node | 9.4 mV | 10.0 mV |
| g_m of MINP | 0.986 mS | 1.030 mS |
| G_m | 0.727 mS | 0.732 mS |
| Input-referred density | 8.37 nV/sqrt(Hz) | 8.28 nV/sqrt(Hz) |
| Input pair | 79.2 % | 77.0 % |
| Switch pair | 19.7 % | 21.6 % |
| Control pair | 1.1 % | 1.4 % |

Every other device adds less than 0.01 % on the schematic.

### 8.4 Noise over the evaluation

The model follows the balanced comparator of section 6.1 from the clock edge, and the trajectory keeps each step's coefficients and node voltages. A sweep backwards over the steps gives, for each step, how much lp - ln at the end moves for a unit current held over the step into x, z or y. These weights are w_x, w_z and w_y. They give back the trajectory's own responses to the input and to every shifted device of section 6.1 to within 1e-9, which tests/noise.test checks. A white current of one-sided density S held over a step dt has the variance S/(2 dt), so both devices of a pair together add

    σ_y^2 = 2 Σ w^2 S / (2 dt)

at the latch outputs. The weight w is w_x - w_z for the input device, whose channel current leaves fn and enters sn, w_z for the switch, w_x for the control device and w_y for the release, latch NMOS and latch PMOS devices. S is read from the noise tables at each step's balanced node voltages. The input-referred variance is σ_y^2 over the square of the response to 1 V of input. A current integrated over T on one node of C then gives S T/(2 C^2), and a double integrator weighs white input over 3T/4, both of which tests/noise.test checks by hand.

Three differences start from thermal charge. The reset PMOS leave fn and fp with 2kT/(C_Lf + C_fx) between them at the clock edge, MRP and MRN hold lp and ln with 2kT/(C_out + C_x) then, and MEQ leaves sn and sp with 2kT/C_s when clkb has fallen. Each is weighed at its instant and counted in the reset, release and equaliser rows.

The offset model ends at the start of regeneration. Near the trip point the comparator decides only when the latch has grown the input to VDD/2, and every source counts until then. The noise model therefore follows the trajectory until an input of 0.3 mV, about the rms that the bench fits, has parted lp and ln by VDD/2. Ended at the start of regeneration instead, the model gives the latch more weight (the release and latch PMOS pairs carry 29.8 % of the variance at tt instead of 19.0 %) and a total of 0.415 mV instead of 0.363 mV. An input of 1 mV or 0.01 mV for the decision gives 0.376 or 0.347 mV at tt (runs of the model of commit 3ec9194 during this work).

The noise bench carries the static density as white noise at the input, and its transient simulates no device noise of its own. Its sigma is therefore that of the static density through the comparator's input weights,

    σ = sqrt(S_v / (2 W)),      W = (Σ w_in g_m,in)^2 / Σ (w_in g_m,in)^2/dt

with w_in = w_x - w_z. The model prints this figure beside its total and holds it to the bench. The total includes the latch, the reset charge and the first stage's noise as its bias moves, which the bench does not carry, so it is printed but not held.

### 8.5 Shares

Each pair's share of the input-referred variance is listed in the table below (`karlatch noise` at commit 3ec9194, on the schematic without wiring, V_cm 0.6 V). The decision is the instant at which 0.3 mV has parted lp and ln by VDD/2.

| Corner | Density | Input | Switch | Control | Reset | Equaliser | Release (Mn3) | Latch NMOS | Latch PMOS (Mp2) | Total | Bench figure | Window | Decision |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8.37 nV/sqrt(Hz) | 64.6 % | 9.3 % | 0.2 % | 6.9 % | 0.0 % | 12.3 % | 0.0 % | 6.7 % | 0.363 mV | 0.336 mV | 311 ps | 0.886 ns |
| ss_cold | 8.40 nV/sqrt(Hz) | 43.5 % | 3.3 % | 0.0 % | 8.5 % | 0.0 % | 29.4 % | 0.0 % | 15.2 % | 0.426 mV | 0.306 mV | 375 ps | 1.516 ns |
| ss_hot | 11.77 nV/sqrt(Hz) | 60.9 % | 10.7 % | 0.4 % | 7.4 % | 0.0 % | 13.1 % | 0.1 % | 7.3 % | 0.466 mV | 0.446 mV | 348 ps | 1.070 ns |
| ff_cold | 6.37 nV/sqrt(Hz) | 68.1 % | 8.1 % | 0.1 % | 6.7 % | 0.0 % | 11.2 % | 0.0 % | 5.7 % | 0.286 mV | 0.266 mV | 288 ps | 0.751 ns |
| ff_hot | 10.51 nV/sqrt(Hz) | 71.3 % | 12.9 % | 2.2 % | 7.3 % | 0.2 % | 3.9 % | 0.1 % | 2.1 % | 0.401 mV | 0.447 mV | 277 ps | 0.764 ns |

The input pair is the largest share at every corner. The two pairs of eq. 17 together carry 6 to 45 %, most at ss_cold, where MRP lets go of lp slowly. The paper's claim that they are the main sources does not hold for this cell in the model. The bench cannot test it, because it carries the input-referred density alone. Every total lies well below the 1.0 mV of noise_rms.

`taskset -c 7 tclsh tests/bench_noise.tcl` times the figures of one corner at medians of 10.1 to 15.7 ms with the tables already read (tests/bench_noise.txt), against the 20 ms budget, and one run in 105 took 20.8 ms. The trajectory takes 7 to 8.5 ms of it and the static preamp 0.6 ms. Reading the tables and curves of a corner takes 0.6 s once. Section 9.3 gives the times of every term of a corner together.

### 8.6 Check against the noise bench

`karlatch noise-check schematic|extracted NETLIST SPEC` holds the static density at tt to the bench's density_nv within 1.3x, and the model's bench figure at every corner to the fitted noise_mv within three of the fit's standard errors. It reads SPEC/noise/CORNER/run.log and post.log. A missing folder, log or figure fails, as does a figure that is garbled or printed twice. A case outside its band fails unless tests/misses lists it. With extracted, the model reads the wiring of NETLIST.

`make noise-check` first runs the bench on the schematic at every corner with trrandom in place of trnoise (`karlatch noise-white`, lib/karlatch/repeat.tcl). The source holds Gaussian values of the bench's rms for each 50 ps step, which carry the same density as trnoise below 10 GHz and repeat with the seed, so the schematic check is a fixed draw and gates CI. It took 1:05 on three cores. `make noise-check-extracted` reads the spec folder of the sign-off run, whose trnoise draws new noise on every run (doc/noise.md, section 4). There the density gates and the sigma is printed as a score, with the count of corners within three standard errors, because a random draw does not gate.

The repeatable schematic run is listed in the table below (`taskset -c 4-6 make noise-check`, twice, with the same figures both times).

| Corner | Model sigma | Fit | Standard errors apart | Verdict |
|---|---|---|---|---|
| tt | 0.336 mV | 0.328 ± 0.026 mV | +0.29 | within |
| ss_cold | 0.306 mV | 0.257 ± 0.020 mV | +2.42 | within |
| ss_hot | 0.446 mV | 0.348 ± 0.027 mV | +3.61 | listed miss |
| ff_cold | 0.266 mV | 0.262 ± 0.021 mV | +0.20 | within |
| ff_hot | 0.447 mV | 0.431 ± 0.033 mV | +0.47 | within |

The density at tt is 8.37 against 8.27 nV/sqrt(Hz) (ratio 0.989).

Before the check took trrandom, two runs of the trnoise bench on the schematic gave the figures in the table below (model of commit 3ec9194, bench runs of `signoff sim signoff/comparator.toml noise --schematic`). trnoise does not repeat, so every run drew new noise. The distance is the model's sigma less the fit, in the fit's standard errors. Repeats are the neighbouring comparisons with the same outcome, against the count expected for independent comparisons at the counted fractions.

| Corner | Density, model / bench | Model sigma | Run 1 fit | Distance | Repeats | Run 2 fit | Distance | Repeats | Model total |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8.37 / 8.27 nV/sqrt(Hz) | 0.336 mV | 0.333 ± 0.026 mV | +0.09 | 309 / 311 | 0.266 ± 0.021 mV | +3.37 | 348 / 338 | 0.363 mV |
| ss_cold | 8.40 / 7.94 nV/sqrt(Hz) | 0.306 mV | 0.280 ± 0.023 mV | +1.16 | 310 / 303 | 0.261 ± 0.021 mV | +2.15 | 327 / 307 | 0.426 mV |
| ss_hot | 11.77 / 11.62 nV/sqrt(Hz) | 0.446 mV | 0.314 ± 0.025 mV | +5.35 | 365 / 343 | 0.302 ± 0.024 mV | +5.96 | 372 / 350 | 0.466 mV |
| ff_cold | 6.37 / 6.32 nV/sqrt(Hz) | 0.266 mV | 0.249 ± 0.019 mV | +0.86 | 318 / 320 | 0.248 ± 0.019 mV | +0.89 | 316 / 318 | 0.286 mV |
| ff_hot | 10.51 / 10.88 nV/sqrt(Hz) | 0.447 mV | 0.411 ± 0.032 mV | +1.10 | 321 / 324 | 0.423 ± 0.033 mV | +0.71 | 321 / 322 | 0.401 mV |

The model's density lies within 0.97 to 1.06 times the bench's at every corner, 1.01 at tt. The sigma lies within three standard errors at ff_cold and ff_hot in both runs, at tt and ss_cold in the first run, and outside at ss_hot in both. A third run at ss_hot alone fitted 0.247 ± 0.021 mV. The fits lie below the model wherever the bench repeats its previous decision well beyond chance, which is most at the slow corners and varies from run to run, and close to it where the repeats match chance. A decision that leans towards the previous one steepens the S-curve, so the fit comes out low. How much of each gap this memory explains is not worked out. The ss_hot case is a listed miss. The 50 ps steps of the trnoise source, interpolated linearly at the bench's phase to the clock edge, lower the sigma by only 2 to 3 % against white noise through the model's weights (a run of the model's weights during this work).

The model's weights were held to the schematic directly. `taskset -c 7 tclsh tests/probe_noise_window.tcl` puts pulses of ±2 mV and 25 ps on INP of build/netlist/comparator.spice at 26 instants from 200 ps before to 1.4 ns after the clock edge, and takes the weight of each instant on lp - ln (tests/probe_noise_window.txt, 58 s on one core). Read until 0.3 mV of constant input has parted lp and ln by VDD/2, the pulses give a window W of 264 to 278 ps at tt and 291 to 322 ps at ss_hot, against the model's 311 and 348 ps. The model's window is thus 8 to 18 % long at both corners. With the bench's own density these windows give 0.35 to 0.36 mV at tt and 0.46 to 0.48 mV at ss_hot, so the transistor-level weights put the sigma above the model, not below it, and the low fits are not in the weights. The pulses also give the input in the 100 ps before the clock edge up to 12 % of the peak weight, which the model leaves out because it starts at the edge.

The extracted figures are listed in the table below. They come from `signoff sim signoff/comparator.toml noise` on the extracted layout of commit 3ec9194 (tt into build/noise/extracted, the other corners into build/noise/extracted_rest, 54 min on one core in all), checked with `karlatch noise-check extracted` on both folders together. They are not the sign-off run's, which `make noise-check-extracted` reads. Repeats are those of neighbouring comparisons against independent ones, and late comparisons those with neither output past its level at the sample.

| Corner | Density, model / bench | Sigma, model / bench | Standard errors apart | Model total | Window, model / bench | Repeats | Late |
|---|---|---|---|---|---|---|---|
| tt | 8.37 / 8.78 nV/sqrt(Hz) | 0.288 / 0.231 ± 0.018 mV | +3.17, listed miss | 0.327 mV | 421 / 761 ps | 351 / 337 | 12 |
| ss_cold | 8.40 / 8.34 nV/sqrt(Hz) | 0.259 / 0.130 ± 0.011 mV | +11.60, listed miss | 0.375 mV | 524 / 1241 ps | 386 / 370 | 72 |
| ss_hot | 11.77 / 12.21 nV/sqrt(Hz) | 0.385 / 0.188 ± 0.018 mV | +11.07, listed miss | 0.422 mV | 468 / 861 ps | 416 / 380 | 20 |
| ff_cold | 6.37 / 6.80 nV/sqrt(Hz) | 0.229 / 0.187 ± 0.015 mV | +2.90 | 0.259 mV | 388 / 741 ps | 337 / 338 | 3 |
| ff_hot | 10.51 / 11.58 nV/sqrt(Hz) | 0.386 / 0.424 ± 0.033 mV | -1.14 | 0.354 mV | 370 / 701 ps | 319 / 313 | 4 |

The model's density lies within 0.91 to 1.01 times the bench's. The resistance of the extracted nets is not in the model and adds noise of its own. The three sigmas outside three standard errors are the corners where the bench repeats its previous decision well beyond chance. At ss_hot it gave the same decision in 35 of 39 neighbouring pairs at the level where INP won half the time. Pulses into the extracted netlist at tt, as in tests/probe_noise_window.tcl (run during this work on the netlist of that signoff sim, 22 min on one core), give a window of 338 to 408 ps read 0.6 to 1.2 ns after the edge, against the model's 421 ps. The constant-input runs of that probe did not evaluate, so its linear range was not checked. There too the fit lies below what the transistor-level weights give for the bench's density. The noise bench therefore reads low wherever the cell keeps a memory of its previous decision, which is a weakness of noise_rms on the extracted layout at the slow corners as much as a miss of the model.

## 9 Energy and standby

### 9.1 Energy per comparison

lib/karlatch/energy.tcl gives the energy that benches/energy.sp measures, the charge drawn from VDD and pushed by the clock source into CLK, times VDD. Every node that swings in a cycle takes the charge of its device capacitances (cdd on a drain, css on a source, cgg on a gate, with the junction shares of section 3.2), integrated over its swing at two Gauss points, plus the wiring of an extracted netlist. The decision alternates with the sign of dVin, so each side wins every other cycle. The swings are listed in the table below.

| Node | Swing per cycle |
|---|---|
| fn, fp | winner 0 to VDD, loser dips by the control PMOS threshold and returns, each in half the cycles |
| lp, ln | winner 0 to VDD, loser up to the latch NMOS threshold and back, each in half the cycles |
| OUTP_B, OUTN_B | 0 to VDD with the 20 fF load, in half the cycles |
| top | from the latch PMOS threshold to VDD |
| clkb | 0 to VDD |
| sn, sp, tail | 0 to the reset level of the input sources (section 3.3) |
| CLK | 0 to VDD, from the clock source, on the gates of MTAIL1, the reset pair, the clock inverter and the output reset PMOS |

A threshold here is the gate voltage at which a device carries 100 nA times W/L, because the vth column of pfet_01v8_lvt falls to 0.03 V at ff_hot. The model leaves out the crowbar currents while MRP and MRN fight the latch tail and the control PMOS fight the input devices, the current of the output reset PMOS against MOPN while lp is still high early in reset, and the lift of fn above VDD at the clock edge.

### 9.2 Standby current

With CLK low, fn, fp, clkb and both outputs sit at VDD and lp and ln at ground. The model sums the off currents (rows at VGS = 0) of MTAIL2 with VDD less the top node across it, of MOPN, MONN and MCKN at VDS = VDD, and of MTAIL1 at the reset level of the sources. The top node is solved where the latch PMOS carry the leak of MTAIL2, with their body read at 0.6 V, the top of the tables. Junction leakage and gate leakage are left out.

### 9.3 Against the benches

The ratios of model to bench are listed in the table below. The bench figures come from `signoff sim signoff/comparator.toml energy standby --schematic -j 2 --out build/energy/schematic` and the same without --schematic (extracted, with R and C) on commit 90ed270, at every corner of the limits. The model figures come from `karlatch energy-check schematic build/netlist/comparator.spice build/energy/schematic/spec` and `karlatch energy-check extracted build/energy/extracted/netlists/comparator.spice build/energy/extracted/spec` on commit a54b31a.

| Corner | Energy, schematic (model / bench) | Ratio | Energy, extracted (model / bench) | Ratio | Standby ratio, schematic | Standby ratio, extracted |
|---|---|---|---|---|---|---|
| tt | 0.355 / 0.365 pJ | 0.97 | 0.469 / 0.469 pJ | 1.00 | 0.61 | 0.59 |
| ss_cold | 0.346 / 0.304 pJ | 1.14 | 0.466 / 0.373 pJ | 1.25 | 0.003 | 0.001 |
| ss_hot | 0.376 / 0.396 pJ | 0.95 | 0.491 / 0.501 pJ | 0.98 | 0.71 | 0.73 |
| ff_cold | 0.340 / 0.358 pJ | 0.95 | 0.454 / 0.465 pJ | 0.98 | 0.34 | 0.25 |
| ff_hot | 0.378 / 0.488 pJ | 0.77 | 0.486 / 0.611 pJ | 0.80 | 0.89 | 0.87 |

The same ratios are kept in lib/karlatch/bands.tcl for the sizer, which must hold the model's figure divided by the ratio of its corner against the limit. The check holds each figure within 1.25x either way. The energy at ff_hot is low by the missing crowbar charge and listed as a miss. The standby model is held only where the channel off currents dominate (ss_hot and ff_hot). At the other corners the bench current is below 1 nA and is set by junction currents and the simulator's gmin, which the tables do not hold, so those cases are listed as misses. The binding standby figure is the one at ff_hot (0.46 uA in the model against 0.51 and 0.52 uA on the benches).

One corner's energy and standby figures took 2.9 to 4.9 ms on one core (median of 50, tests/bench_energy.txt), after 0.3 to 0.5 s to read the two tables of the corner.

## 10 Speed

### 10.1 One call per corner

`karlatch::predict::corner CONTEXT` (lib/karlatch/predict.tcl) returns every figure of one corner, as the sizer needs them. The figures are listed in the table below.

| Figure | Taken from |
|---|---|
| Discharge, latch and total time at 10 and 50 mV | karlatch::model::predict of the shipped cell, V_cm 0.6 V |
| Offset sigma and its largest pair at V_cm 0.6 V | karlatch::offset::sigma |
| Low-end, plateau and source-node margins, decision time and call at 0.45 and 1.1 V | karlatch::window::point |
| Noise rms, bench figure, static density and largest pair | karlatch::noise::figures |

`karlatch::predict::context ROOT CORNER ?SIZES? ?NETLIST?` reads the sizes, the tables, the noise tables and the mismatch coefficients once and holds one context of the corner, with the wiring of an extracted netlist when one is given. `karlatch::predict::resize CONTEXT ENTRIES` puts other sizes into it, and `karlatch::predict::forget` drops the cached biases and trajectories. An optional variable name given to corner receives the milliseconds of each term.

### 10.2 What is cached

The device curves of each table are read once per length and width column into lists along the gate grid, and each lookup of the delay model interpolates in them directly. The tables' own lookup searched every axis of the table on each call, which took most of the 1.4 to 2.5 s of one delay prediction. A table whose gate voltages are not evenly spaced, and any bias outside the grid, is still read by the table lookup, so its errors are unchanged. The loops of the release interval, the clock edge and the solves read their devices through handles that hold the curves and their limits. The curves are kept by table file, and by the file's time and size where the table carries them (karlatch::offset::table stamps it, karlatch::tables::load does not). A table rewritten in place and read again with karlatch::tables::load in the same process therefore keeps its old curves.

The bias of the double-tail forms does not depend on the input, so it is solved once for both inputs and kept until the sizes, the corner, the common mode or the wiring change. The first-stage source node, whose solve held a second solve of the tail node, the reset level of the sources and the latch supply are found by regula falsi with the Illinois step to 1e-12 V in place of 40 bisection steps. The first stage took 1600 device lookups and now takes about 60.

The offset at 0.6 V reads the trajectory that the noise follows at the same common mode. Up to the start of regeneration the two are the same trajectory, and the offset takes its figures there. At ss_cold the noise's decision (0.3 mV parted by VDD/2) comes before the start of regeneration, so the offset solves its own trajectory at that corner. The two window ends follow trajectories of their own common modes, and nothing is shared between them.

tests/predict.test holds the cached curves to the table lookup at four biases of each of four devices for id, gm, gds and cgg, and every figure of corner to the procedure that it calls, including the offset at ss_cold.

### 10.3 Times

`taskset -c 3 tclsh tests/bench_predict.tcl` times 21 predictions at each corner after 40 untimed ones, with every bias and trajectory solved afresh and the curves already read (tests/bench_predict.txt). It uses the schematic without wiring, because this clone holds no sign-off extraction. The medians of the run at commit 6113620 are listed in the table below beside the same terms of the model of commit 90ed270, which were timed during this work with the same sizes, corners and common modes (medians of 3 runs of the delay and 11 of the others, on core 3).

| Corner | Delay, before / after | Noise, before / after | Offset, before / after | Window 0.45 V, before / after | Window 1.1 V, before / after | Prediction, before / after |
|---|---|---|---|---|---|---|
| tt | 3808 / 30.2 ms | 10.8 / 17.6 ms | 5.4 / 0.2 ms | 5.4 / 9.6 ms | 7.2 / 12.2 ms | 3836 / 69.8 ms |
| ss_cold | 3124 / 43.9 ms | 17.6 / 18.6 ms | 11.4 / 12.5 ms | 10.6 / 11.4 ms | 12.3 / 13.1 ms | 3176 / 99.4 ms |
| ss_hot | 5009 / 34.8 ms | 10.7 / 19.5 ms | 5.3 / 0.2 ms | 5.8 / 10.5 ms | 10.8 / 13.1 ms | 5041 / 77.8 ms |
| ff_cold | 2755 / 18.4 ms | 17.8 / 10.6 ms | 10.6 / 0.1 ms | 11.9 / 6.3 ms | 13.4 / 7.7 ms | 2809 / 43.8 ms |
| ff_hot | 3052 / 24.8 ms | 9.6 / 17.3 ms | 8.4 / 0.2 ms | 5.5 / 10.2 ms | 11.6 / 13.0 ms | 3087 / 65.3 ms |

The delay terms came down about 100 times. The noise and window figures did not change beyond the spread of the machine, whose fastest and median runs of one corner differ by up to 1.7 times in the same benchmark. Counted in Tcl commands, which do not depend on the load, the trajectories became 3 % cheaper. The same benchmark ran the timing bench of the shipped cell at tt and 10 mV once through karlatch::agree::bench. It took 4.21 s against the prediction's 69.8 ms at tt, a ratio of 60.

The budget of 20 ms a corner is not met. The worst median is 99 ms at ss_cold. What remains is the stepping itself. The release interval of the delay model takes 2 ps steps (176 at tt and 10 mV) with seven device lookups each, once for each input. The noise trajectory takes 55 steps at tt, at 130 to 200 us a step for five device lookups, four line lookups, two coupled node solves, the responses of seven sources and the capacitance sums that follow the nodes. Each window end takes one such trajectory and the reset-phase stepping of the sources (1.3 ms). A longer release step would move the discharge time, which is counted in whole steps, by up to 1.6 %, past what the agreement tables allow, and was not tried.

### 10.4 Agreement before and after

`karlatch agree schematic`, `karlatch window-check schematic`, `karlatch noise` and `karlatch offset` were run on commit 90ed270 and on commit 6113620 with the same tables. Every printed figure is the same in both runs, and the agreement and window checks pass in both. The second agreement run prints a ratio of 1.000 to the first for every term. A script run during this work printed 444 figures of the delay model (all three cells at tt and the shipped cell at every corner, both inputs), the offset at three common modes, the window at four and the noise, at every corner, to ten digits. The largest change between the two commits is a relative 1.7e-10, in the latch time of the shipped cell at ss_cold and 10 mV, which comes from the root solves.

## 11 Limits

The model is built for the cells here and their sizes. The offset model follows the latch's first decision and leaves out the later decisions of the first stage that section 6.4 describes. The start interval uses the reset level of the input sources, which depends on leakage and on the length of the reset phase. The resistance of the extracted nets is left out. The latch time of the double-tail forms takes one transconductance at the start of regeneration, which would fail where the latch devices open up during regeneration. The conventional dynamic cell is stepped through regeneration instead, with the capacitance of each output read as if the other were at the same level (except for the latch PMOS gated by it) and the latch PMOS read without the forward body bias it has while it conducts back from an output above VDD, which understates that current by about half at 50 mV. The tables reach a source-body voltage of 0.6 V, so the latch PMOS while the top node is low and the conventional cell's latch NMOS while dp is high are read at 0.6 V. The window model follows the latch to VDD/2 of its difference and leaves out the ratioed climb of the winner's output against MRP and the output inverter's slow edge at the low end (section 7.5). The tables hold no drain voltage between 0.05 and 0.3 V, which puts the plateau of fn 33 to 55 mV high. The noise model reads channel noise alone, from tables at VSB 0 scaled by g_m + g_ds to the bias, and it leaves out flicker noise, the diffusion resistances, the input before the clock edge and any memory of the previous decision.
