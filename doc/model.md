# karlatch delay and offset model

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

Against 40 schematic samples of the bench at every corner the totals at 0.6 V lie within three standard errors at tt, ss_cold and ss_hot and 2.3 and 3.2 times too high at ff_cold and ff_hot, where the first stage overrides the latch side (doc/offset.md, section 4). At 0.6 V tt (6.43 mV) and ff_cold (5.44 mV) meet both 8.0 and 6.5 mV, ff_hot (6.53 mV) meets 8.0 mV only, and ss_hot comes out at 8.02 mV. `taskset -c 2 tclsh tests/bench_offset.tcl` times the figures of one corner and common mode at 8 to 16 ms with the tables already read (tests/bench_offset.txt, which records the cores and the load). The first evaluations of a process run about 1.7 times slower, and a busy machine doubles some figures: one run during the same work gave a worst median of 21.2 ms, past the 20 ms budget, against 15.6 and 15.4 ms in the runs before and after it.

### 6.4 Pairs outside 1.3x

The causes below rest on probe transients of build/netlist/comparator.spice at tt, run during this work with the bench's clock and loads and the shifted device's delvto altered. Each probe bisected the input on the sign of lp - ln when it first passed 0.3 V, which is the latch's own first decision. At 0.6 V that decision gave -2.385 mV for MLP1, -1.787 mV for MRP and -0.059 mV for MLN1 against the bench's -2.278, -1.724 and -0.057 mV, and at 1.1 V 10.73 mV for MSWN against 10.82 mV. The bench therefore follows the latch's first decision at these points, and the model's view of the decision is the right one there.

1. latch_p at 0.6 V (1.43x). The latch loop gain turns positive about 0.19 ns after the edge, when MRP still sits near the ground rail with a small gm, and there g_m,LP/g_mR is 2 to 3. The bench's ratio of 1.32 to the release pair is the ratio of the balanced gm values 0.28 to 0.38 ns after the edge (1.2 to 1.3). Weighting the balanced gm values of the transient by the latch's measured response to 1 uA pulses into lp at 0.15 to 0.5 ns still gives 1.7, so the linear response overstates MLP1. A threshold shift also changes the channel charge of MLP1 that its gate (ln) holds, which the model leaves out. It opposes the current, and a hand estimate puts it at about 14 % of the effect.
2. latch_n at 0.6 V and 1.1 V (0.35x and 0.34x). MLN1 conducts only as lp nears V_thn (its gm stays below 3 uS until 0.42 ns at 0.6 V), so its share is set at and after the start of regeneration, where the model ends.
3. switch and control at 1.1 V (0.33x and 0.27x). Near the trip point the latch decides at its metastable level 0.7 to 1.1 ns after the edge, long after the balanced lp crosses V_thn at 0.33 ns, where the model ends. The bench's switch figure of 1.08 lies between the static ratio of section 6.1 at the start of the fall (0.54) and that at the plateau of fn and fp (about 20, with MSWN saturated), so the plateau counts in the decision and the model leaves it out. The model also starts the sources at 0.6 V instead of 0.93 V.
4. latch_p at 1.1 V (4.69x). The latch's own first decision for MLP1 moves the trip point by -3.89 mV (S = -0.389, against the model's -1.05). The bench's -2.25 mV is set by the first stage, which decides against the latch and overrides it through MRP and MRN before the outputs are sampled. In the probes every first decision for lp between -3.9 and -2 mV was reversed within 3 ns.
5. Every latch-side pair and the control pair at 0.45 V. At the trip point both outputs are still high at the 2.2 ns sample (lp 0.374 V and ln 0.213 V at 0.2 mV), so the bench decides after its longer evaluation. There the first stage decides late and against the latch's first decision, because the latch parting kicks fn and fp through the gate-drain capacitance of MRP and MRN (x fell from 0.80 to 0.25 mV while lp and ln parted). With MCN shifted, x crossed zero about 5.2 ns after the edge at 1.40 mV and not at 1.52 mV, which brackets the bench's 1.46 mV. By then fn has fallen to about 0.85 V, where MCN conducts, so the control pair weighs in that late decision. The model follows the latch's first decision, so it misses the control pair and latch_n there and takes release and latch_p at 1.6 to 1.8x. The bench's trip point of 0.44 mV with no shift, against 0.002 mV for the sign of lp - ln at the sample, is likely the same mechanism.

## 7 Limits

The model is built for the cells here and their sizes. The offset model follows the latch's first decision and leaves out the later decisions of the first stage that section 6.4 describes. The start interval uses the reset level of the input sources, which depends on leakage and on the length of the reset phase. The resistance of the extracted nets is left out. The latch time of the double-tail forms takes one transconductance at the start of regeneration, which would fail where the latch devices open up during regeneration. The conventional dynamic cell is stepped through regeneration instead, with the capacitance of each output read as if the other were at the same level (except for the latch PMOS gated by it) and the latch PMOS read without the forward body bias it has while it conducts back from an output above VDD, which understates that current by about half at 50 mV. The tables reach a source-body voltage of 0.6 V, so the latch PMOS while the top node is low and the conventional cell's latch NMOS while dp is high are read at 0.6 V.
