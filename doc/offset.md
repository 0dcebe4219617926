# Offset of the comparator

## 1 Bench

The offset is the input difference (INP less INN) at which the decision of the comparator flips. benches/offset.sp finds it by bisection over +/-250 mV in one ngspice run. Each of its 13 steps sets both input sources with `alter` about the common mode and runs a new transient of 200 ps of reset and a 2 ns evaluation, which starts from the reset operating point. The circuit is never rebuilt (no `reset`), so every step of a run sees the same mismatch sample. The last bracket is 61 uV wide and the bench prints its middle as offset_mv.

A step is decided for INP when OUTP_B is below 0.2 VDD at the end of the evaluation and OUTN_B above VDD/2, and for INN the other way round. These are the two levels of the decide bench, but the decide bench holds the loser above VDD/2 over the whole phase. Within about a millivolt of the trip point both outputs start to fall before the latch parts them, so the loser is judged only at the sampling instant here, and the bench counts such steps in dips. Within about 0.1 mV of the trip point the latch may still be undecided at the end of the 2 ns phase. Such a step is run again with a 10 ns evaluation and counted in late. A step that is still undecided ends the search. Once both ends of the bracket have moved and the bracket is below 1 mV, that step's input is taken as the trip point (metastable = 1), and otherwise the bench prints no value, so a cell that never decides fails the row. A search that stays at either edge of the window prints no value either.

The figures that the bench prints are listed in the table below.

| Figure | Meaning |
|---|---|
| offset_mv | trip point, mV |
| dips | steps whose loser fell below VDD/2 before it recovered |
| late | steps decided only in the 10 ns evaluation |
| metastable | 1 when an undecided step within a bracket below 1 mV ended the search |

tests/trip.test runs the bench on a behavioural stand-in cell (tests/cases/trip/fake.spice) with set trip points of +3 and -120 mV, which it finds within one bracket, at +300 and -260 mV and with a cell that never decides, which give no value, and with an undecided band of 50 uV about 1.1 mV, which ends the search at step 11 as metastable. The same file shows on the schematic under `signoff sim --schematic` that the threshold of MINP at the reset operating point is the same before the first step and after the last step of a sample, to all ten printed digits, and differs between two samples.

## 2 Cost

On the extracted netlist at tt and on one core, one sample took 5.9 s, of which loading the deck took 0.45 s (sample 1 of `signoff sim signoff/comparator.toml offset` with the bench of commit 6a90a16, run again by hand under `taskset -c 7` with the same start-up file, once whole and once with no steps). The 200 samples of that `signoff sim` run took 23:44 of processor time, a mean of 7.1 s, because ss_cold needs the 10 ns evaluation in one to four steps of every sample. A 10 ps time step cut the tt sample to 4.6 s and moved its trip point by one bracket (61 uV), so the bench keeps the 5 ps step of the delay bench.

The whole sign-off run with the offset rows, offset_spread_tt and five faults took 20:41 on 2 cores (`taskset -c 4,5 signoff run signoff/comparator.toml`, commit ac8ff85), of which the spec stage took 935 s and the faults 306 s. Before the offset bench the spec stage took 168 s on 2 cores.

## 3 Offset on the extracted cell

The sigma of the trip point over 40 samples at each corner on the extracted R and C netlist of the shipped cell is listed in the table below (`signoff run signoff/comparator.toml` of commit 6a90a16). The mean is the middle of the offset_spread interval.

| Corner | Sigma (mV) | Mean (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) |
|---|---|---|---|---|
| tt | 7.21 | -0.91 | -22.55 | 20.72 |
| ss_cold | 15.49 | -1.41 | -47.89 | 45.08 |
| ss_hot | 7.53 | -0.98 | -23.57 | 21.61 |
| ff_cold | 6.72 | -0.80 | -20.97 | 19.36 |
| ff_hot | 3.15 | -0.31 | -9.75 | 9.14 |

The offset_sigma row (at most 8 mV) and the offset_spread row (within +/-24 mV) are missed at ss_cold and at tt -40 C, which sign-off does not run, and met at the other four sign-off corners, so both stay on the pending list. The offset_spread_tt row holds offset_spread at tt alone and gates CI. On the schematic at tt the same 40 samples gave 6.50 mV.

The rows are held at the bench's common mode of 0.6 V. At the ends of the input range the offset is much larger, as the table below shows for the schematic at tt with 40 samples (`signoff sim signoff/comparator.toml offset --schematic --corner tt --at vcm=0.45,1.1`, commit ac8ff85).

| Vcm | Sigma (mV) | Lowest and highest sample (mV) | Model (mV) |
|---|---|---|---|
| 0.45 V | 16.6 | -39.6 and 26.0 | 15.6 |
| 0.6 V | 6.50 | -15.8 and 9.1 | 6.43 |
| 1.1 V | 10.6 | -30.4 and 15.2 | 13.8 |

No row of the specification covers the ends, so the open item karlatch:sizing:sizer carries them to the sizer.

## 4 Model against the bench

The offset model (doc/model.md, section 6) is held to this bench in two ways by tests/offset_shift.test. A threshold shift of +10 mV (delvto) on one device of each pair moves the trip point of the schematic at tt, found with 20 bisection steps, and the model's predicted shift must lie within 1.3x of it with the same sign. The table of predicted against simulated shifts at 0.45, 0.6 and 1.1 V is in doc/model.md, section 6.3, and the CI run writes it again to build/trip/shifts.txt. Every sign agrees, and 8 of the 18 figures lie within 1.3x. The other 10 are listed misses in tests/misses, each with its cause from section 6.4 of doc/model.md. At 0.6 V the release pair (1.01x), the input (1.01x), the switch (1.12x) and the control pair (0.91x) agree, while the latch PMOS is 1.43x and the latch NMOS 0.35x. Most misses lie at the ends, where the latch decides late or the first stage overrides its first decision.

The model's total sigma at 0.6 V is held at every corner to 40 samples of the bench on the schematic (`signoff sim signoff/comparator.toml offset --schematic`, commit 258e837), within three standard errors of the bench's sigma (11 % for 40 samples). The figures are listed in the table below.

| Corner | Model (mV) | Schematic bench (mV) | Standard errors apart | Extracted bench (mV) |
|---|---|---|---|---|
| tt | 6.43 | 6.50 | -0.1 | 7.21 |
| ss_cold | 10.27 | 12.61 | -1.6 | 15.49 |
| ss_hot | 8.02 | 7.04 | +1.2 | 7.53 |
| ff_cold | 5.44 | 2.36 | +11.5 | 6.72 |
| ff_hot | 6.53 | 2.02 | +19.7 | 3.15 |

The two ff cases are listed misses. At ff the first stage regenerates through the control pair before the latch is released, and overrides whatever the latch side decides. A +10 mV shift on MRP moved the trip point on the schematic by -0.11 mV at ff_cold and -0.005 mV at ff_hot, and on MLP1 by -0.03 and +0.004 mV, against the model's -1.50 and -1.86 mV and -2.56 and -3.08 mV (`tclsh tests/bench_shift_corners.tcl`, outside CI, 20 bisection steps at Vcm 0.6 V, tests/bench_shift_corners.txt). The model ends at the latch's first decision, so it keeps the latch side at full weight there. At ss_cold the same runs gave -3.31 mV for MRP and -5.71 mV for MLP1 against the model's -2.80 and -5.55 mV. The model does not read the extracted wiring, and the extracted cell's sigma is 1.07 to 2.85 times the schematic's.

At tt, by the shifts and the pair areas, the release pair MRP and MRN carries most of the offset at 0.6 V (4.52 mV of the model's 6.43 mV), then the latch PMOS (4.09 mV) and the input pair (2.0 mV), while the control pair of eq. 18 to 21 adds 0.1 mV.

## 5 Faults

The input_half_width fault draws MINP at 15 um against 30 um for MINN in the size file, so schematic and layout agree. It moves the mean trip point at tt to about 25 mV and offset_spread_tt to 5.2 and 45.2 mV, so the row fails (fault run of the same sign-off run).

MCP at half the width of MCN survived the random fault draw of seed 20261225 on the first cut. Through the offset rows of the present layout it gives offset_spread_tt of -24.07 and +22.24 mV, just past the limit, and it also fails energy (0.692 pJ at ff_hot), common_mode_high_ss_cold (4 wrong of 8) and common_mode_high (3 wrong of 8 at ss_hot) (`signoff run --only spec` on a copy with the patch applied). It is planted as the draw_mcp_half_width fault on common_mode_high_ss_cold, whose 4 wrong decisions stand furthest from the limit.
