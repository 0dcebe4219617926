# karlatch delay model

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
| G_m,eff | first-stage regeneration of the control pair | gm of MCP at VSG = \|V_thp\| |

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

The paper's closed forms assume that the release devices MRP and MRN let go of the latch outputs at the clock edge, that the latch tail delivers I_tail2 from the first picosecond and that the first stage starts to discharge at once. None of this holds in the cells here. A 0.6/0.15 MRP sinks about 50 uA at the clock edge, as much as the latch branch delivers, so lp stays near 0.1 V until fn has fallen by some 0.3 V. The top node of the latch starts at the latch PMOS threshold and needs about 100 ps to come up. The sources of the input devices start at 0.52 V and must be pulled down before fn moves, and the reset PMOS lifts fn above VDD as it turns off. On the shipped cell at tt and 10 mV, eq. 8 gives 0.220 ns against 0.413 ns on the bench (section 4).

The model therefore integrates the charge balance that eq. 1 and eq. 8 state, with the currents that the paper leaves out, and takes t_d and ΔV_0 from the integration instead of from eq. 6, 9 and 12. It keeps the paper's currents, capacitances and thresholds, its first-stage discharge (eq. 5), its control-pair regeneration (eq. 10 and 11) and its latch time (eq. 7 and 14).

### 3.2 Node capacitances

Each node capacitance is the sum of the table capacitances of the devices on the node, at the bias of the phase that matters. A drain counts its cdd, a source its css and a gate its cgg. The tables hold the drain and source junctions of one finger, and a device with nf fingers keeps int((nf+1)/2)/nf of the drain junction and int((nf+2)/2)/nf of the source junction, as in the kit's xschem symbols. The sums are listed in the table below.

| Node | Devices | Bias |
|---|---|---|
| C_out (lp, double-tail forms) | MLP1, MLN1 and MRP drains, MLP2, MLN2, MOPN and MOPP gates | lp and ln at V_thn/2, fn at VDD - 0.3 V |
| C_Lf (fn) | MINP and MRSTN drains, MRP gate, and in the modified form MCN drain, MCP and MSWP gates | fn at VDD - 0.3 V |
| C_out (lp, conventional) | MLN1, MLP1 and MRSTP drains, MLN2, MLP2, MBPN and MBPP gates | lp at VDD - \|V_thp\|/2 |
| C_d (dp, conventional) | MINP drain, MLN1 source | dp halfway between its reset level and the tail |
| C_x | cgd of MLP1, MLP2, MLN1 and MLN2 | as C_out |

C_x counts once in C_out. In the difference mode of lp and ln it counts twice, so the difference charges C_out + C_x and the common mode C_out - C_x. For the extracted cell, every wiring capacitor with one end on lp is added to C_out, every one on fn to C_Lf, and those on top, sn and tail to the top node and the source nodes of section 3.3. The wiring between lp and ln is added to C_x, and that between fn and fp to the difference mode of the first stage.

### 3.3 Discharge time of the double-tail forms

The model steps time in 2 ps from the 50 % point of the clock edge.

1. The input device sources sit in reset where MINP carries what MTAIL1 leaks (0.52 V at tt). The tail pulls them and the tail node (capacitance C_s) down to the evaluation level V_s in t_s = C_s (V_s,reset - V_s) / I_MTAIL1, and fn does not fall before.
2. The reset PMOS puts half its channel charge on fn as it turns off, so fn starts at VDD + (C_gg,MRSTN (VDD - \|V_thp\|)/2 + VDD C_gd,MRSTN) / C_Lf.
3. After t_s, fn and fp fall at I_1/C_Lf. Their difference grows as (C_Lf + C_fx) dΔV_f/dt = (I_N1 - I_N2) + G_m ΔV_f, with I_N1 - I_N2 from the tables at both gate voltages (eq. 5) and C_fx the fn to fp coupling. In the modified form G_m is the gm of the control PMOS at the source-gate voltage that the common fall of fn and fp has reached, which is eq. 10 with its input current kept. Eq. 10 drops that current after t_c, and at ff and 125 C, where the control PMOS threshold is near 0.03 V, t_c is 12 ps and the first-stage difference of eq. 10 then hardly grows at all. In the conventional double-tail G_m is zero.
4. lp and ln are charged by MLP1 and MLP2 from the top node and discharged by MRP (gate fn), MRN (gate fp) and the opposite latch NMOS. The top node starts at the latch PMOS threshold and is charged by MTAIL2.
5. t_d is the time at which the first output reaches V_thn, and ΔV_0 is |lp - ln| then.

ΔI_N is taken at both gate voltages instead of as g_m,in ΔV_in because 50 mV is not small against the overdrive of the input devices. The tables reach a source-body voltage of 0.6 V. While the top node is below VDD - 0.6 V, the latch PMOS are read at 0.6 V, which slightly overstates their current in the first tens of picoseconds.

### 3.4 Latch time

The latch time follows eq. 7 and eq. 14 with the capacitance of the difference mode, C_out + C_x. g_m,eff is the gm of the latch PMOS at its share I_B of the latch tail current plus the gm of the latch NMOS at V_thn. The g_mR term of eq. 14 is left out, because at the start of regeneration neither fn nor fp has returned to VDD in these cells (the model puts fp at 0.72 V on the shipped cell at tt and 10 mV, and the bench shows 0.78 V). When ΔV_0 already exceeds VDD/2, the latch time is one time step.

### 3.5 Conventional dynamic comparator

lp, ln, dp and dn are stepped together. The outputs start at VDD plus the charge of the reset PMOS, dp and dn start where the latch NMOS carry what the tail leaks (0.98 V at tt) plus the same lift, and the input devices conduct after the same start interval as above. t_d is the time at which the first output falls to VDD - \|V_thp\|. The latch time follows eq. 7 with g_m,eff the gm of the latch NMOS at I_1 plus that of the latch PMOS at its threshold. Where dp rises above VDD, the input device is read at VDS 1.2 V, the top of the tables, which is deep in saturation, and the latch NMOS body is read at no more than 0.6 V.

## 4 Hand calculation

On the modified cell at tt, Vcm 0.6 V and 10 mV, the model takes C_out = 17.59 fF, V_thn = 0.6187 V and I_B = 49.51 uA. The paper's discharge time of eq. 8 is then

    t_d = C_out V_thn / I_B = 17.59 fF x 0.6187 V / 49.51 uA = 0.220 ns

The model's own discharge time at the same point is 0.370 ns and the bench gives 0.413 ns. The 0.15 ns between eq. 8 and the model are the release interval and the start interval of section 3.3. The first stage falls at I_1/C_Lf = 66.7 uA / 36.55 fF = 1.83 V/ns, and lp crosses V_thn when fn has fallen some 0.5 V from VDD plus its lift of 0.14 V, or about 0.35 ns after the start interval of 17 ps. tests/model.test repeats the eq. 8 figure from the model's own C_out, V_thn and I_B, sums C_out independently from the tables, and checks that the model's discharge time lies between one and three times eq. 8.

## 5 Agreement

`karlatch agree schematic` runs each cell's schematic netlist at tt, Vcm 0.6 V and 10 mV and 50 mV on benches/timing.sp, which measures the three terms as section 1 defines them, with the start level given by the model. Each term must lie within a factor of 1.5 of the prediction. A term outside the band fails CI unless tests/misses lists it. The figures of the run of commit 402ce6e's model are listed in the table below.

| Cell | ΔV_in | Discharge model / bench (ns) | Ratio | Latch model / bench (ns) | Ratio | Total model / bench (ns) | Ratio |
|---|---|---|---|---|---|---|---|
| conventional | 10 mV | 0.308 / 0.321 | 1.04 | 0.002 / 0.078 | 39.1 (miss) | 0.310 / 0.400 | 1.29 |
| conventional | 50 mV | 0.226 / 0.256 | 1.13 | 0.002 / 0.031 | 15.5 (miss) | 0.228 / 0.286 | 1.26 |
| double_tail | 10 mV | 0.280 / 0.319 | 1.14 | 0.141 / 0.123 | 0.87 | 0.421 / 0.443 | 1.05 |
| double_tail | 50 mV | 0.224 / 0.254 | 1.13 | 0.032 / 0.019 | 0.59 (miss) | 0.256 / 0.273 | 1.07 |
| modified | 10 mV | 0.370 / 0.413 | 1.12 | 0.075 / 0.097 | 1.29 | 0.445 / 0.510 | 1.14 |
| modified | 50 mV | 0.290 / 0.327 | 1.13 | 0.023 / 0.026 | 1.14 | 0.313 / 0.353 | 1.13 |
| comparator | 10 mV | 0.372 / 0.413 | 1.11 | 0.075 / 0.097 | 1.29 | 0.447 / 0.510 | 1.14 |
| comparator | 50 mV | 0.292 / 0.328 | 1.12 | 0.023 / 0.026 | 1.15 | 0.315 / 0.354 | 1.12 |

The ratio is bench over model. 21 of the 24 terms lie within the band. The three misses are listed in tests/misses and stand under the pending row karlatch:sizing:agreement. Both latch misses of the conventional dynamic cell come from its output difference at the start of regeneration (0.58 V in the model against 0.42 V on the bench at 10 mV), which leaves almost nothing for the logarithm of eq. 7. Most of the 0.16 V is the lift of the outputs by the reset PMOS, which the model puts at 0.42 V and the bench at 0.30 V. The conventional double-tail at 50 mV starts its latch with 0.42 V in the model against 0.49 V on the bench, because fn and fp rise 0.3 to 0.5 V above VDD at the clock edge in that cell, more than the model's lift. Every discharge time and every total lies within 1.3x.

### 5.1 Extracted cell

`karlatch agree extracted build/signoff/comparator/netlists/comparator.spice` runs the shipped cell's extracted netlist at every corner of the specification, with the wiring capacitance of lp and fn added to C_out and C_Lf. Terms outside the band are listed misses there and do not fail CI. The run of commit 402ce6e's model on the extraction left by the sign-off run of commit 6552c41 (no layout, size or generator file has changed since) gave the figures in the table below.

| Corner | ΔV_in | Discharge model / bench (ns) | Ratio | Latch model / bench (ns) | Ratio | Total ratio |
|---|---|---|---|---|---|---|
| tt | 10 mV | 0.508 / 0.578 | 1.14 | 0.104 / 0.182 | 1.75 (miss) | 1.24 |
| tt | 50 mV | 0.396 / 0.464 | 1.17 | 0.034 / 0.055 | 1.63 (miss) | 1.21 |
| ss_cold | 10 mV | 0.856 / 0.836 | 0.98 | 0.002 / 0.003 | 1.49 | 0.98 |
| ss_cold | 50 mV | 0.614 / none | - | 0.002 / none | - | - (miss) |
| ss_hot | 10 mV | 0.522 / 0.584 | 1.12 | 0.264 / 0.366 | 1.39 | 1.21 |
| ss_hot | 50 mV | 0.430 / 0.502 | 1.17 | 0.106 / 0.154 | 1.45 | 1.22 |
| ff_cold | 10 mV | 0.472 / 0.535 | 1.13 | 0.047 / 0.082 | 1.74 (miss) | 1.19 |
| ff_cold | 50 mV | 0.352 / 0.416 | 1.18 | 0.013 / 0.023 | 1.79 (miss) | 1.20 |
| ff_hot | 10 mV | 0.324 / 0.391 | 1.21 | 0.284 / 0.298 | 1.05 | 1.13 |
| ff_hot | 50 mV | 0.284 / 0.346 | 1.22 | 0.148 / 0.163 | 1.10 | 1.18 |

Every discharge time lies within 1.25x and every total within 1.25x. The latch term is out of the band at tt and ff_cold, where the bench regenerates more slowly than on the schematic (a time constant of 170 ps against 112 ps at tt and 10 mV) while the model's grows only with the added wiring capacitance (121 ps against 91 ps). The resistance of the extracted nets is not in the model. At ss_cold and 50 mV the outputs are already more than VDD/2 apart when lp reaches V_thn, so the bench finds no end of the latch time and the case has no figures. An earlier form of the model, which followed eq. 10 after t_c without the input current, put the ff_hot latch time at 0.49x and 0.40x.

### 5.2 Swapped capacitances

The delay_cap_swap fault (tests/faults/delay_cap_swap.patch) exchanges C_out and C_Lf in the model of the double-tail forms. `karlatch agree` prints each prediction against the one of the previous run. On a copy of commit 402ce6e with the patch applied and the clean run's predictions in build/agree, the shipped cell's prediction at 10 mV changed by 1.12x in the discharge time, 0.53x in the latch time and 1.03x in the total, and at 50 mV by 1.22x, 1.17x and 1.22x. Its latch time at 10 mV then lay 2.43x from the bench, and the modified cell's 2.40x, so the agreement failed (exit 1, AGREEMENT FAIL). The total stayed within 1.15x of the bench in every case, which is the case of design review finding 9: only the terms judged apart catch the swap. The discharge time moves far less than the ratio of the two capacitances (2.1 on the shipped cell), because the release interval of the model depends on both. On the conventional double-tail C_out and C_Lf are within 10 % of each other, so the swap moved its terms by 0.86x to 0.97x only.

## 6 Limits

The model is built for the cells here and their sizes. The start interval uses the reset level of the input sources, which depends on leakage and on the length of the reset phase. The lift of fn by the reset PMOS accounts for roughly half of what the bench shows on the conventional double-tail, where fn and fp rise 0.3 to 0.5 V above VDD at the clock edge. The conventional dynamic cell's output difference at the start of regeneration comes out too large, so its latch time is far too short.
