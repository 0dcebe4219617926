# karlatch sizer

## 1 Search

`karlatch size` sizes the modified double-tail comparator from a specification against the delay, offset, noise and common-mode window models of doc/model.md (lib/karlatch/sizer.tcl). It starts from design/comparator/sizes.tcl and moves one group of devices at a time, a pair always together. A move changes the width by a step, the length to the next tabulated length, or the finger count by one. Widths snap to 5 nm. The step starts at 5 % of the width, doubles after each accepted move of the same group up to 40 %, and returns to 5 % after a refused one. An accepted move is tried again in the same direction with the larger step. The search ends when a whole pass over every group, kind and direction accepts nothing, or when it has used the evaluation count of the specification.

Every pair of row and corner that the start meets with its guard band is a hard constraint. The pairs that the start misses form the objective, which is the sum of their shortfalls, each over the row's limit. A pair that a later move meets becomes hard from then on. A move is accepted when every hard pair holds and the objective falls, or when the objective is unchanged and the gate area (the sum of W L) falls. Energy would come before the area as a tie-break, but the sizer does not read the energy model yet (section 8).

A trial evaluates each hard row only at its binding corner, which is the corner of its least margin at the present sizes, and each unmet pair at its own corner. A trial that passes is then evaluated at every corner, and it is accepted only if every hard pair holds there too. The result is printed with every margin at every corner. An unmet pair is printed with its best margin, and the sizes are still written.

Every figure of one corner comes from one adapter, `karlatch::sizer::model_figures`, which calls the present model entry points (`karlatch::model::predict`, and the offset, noise and window contexts with the sizes swapped in). The contexts are built once from the design's sizes, and a figure already computed for the same sizes is taken from a cache.

## 2 Specification

The default specification is spec/comparator.tcl, a Tcl dict read in a safe interpreter. Its entries are listed in the table below. Every limit is the specification's (signoff/comparator.limits.toml), and tests/sizer.test holds each to that file.

| Entry | Fields | Default |
|---|---|---|
| kit | | sky130 |
| supply | V | 1.2 |
| load | fF on each output | 20 |
| clock | period_ns, duty, edge_ps | 4.0, 0.5, 20 |
| delay | max_ns, dvin_mv, vcm | 1.0, 10, 0.6 |
| offset_sigma | max_mv, vcm | 8.0, 0.6 |
| offset_spread | max_mv (of mean plus and minus 3 sigma), vcm | 24.0, 0.6 |
| noise_rms | max_mv | 1.0 |
| energy | max_pj | 0.66 |
| common_mode | low, high (V), dvin_mv | 0.45, 1.1, 50 |
| standby_current | max_ua | 1.0 |
| corners | names of the limits file | tt ss_cold ss_hot ff_cold ff_hot |
| search | evaluations, candidates | 2000, 3 |

The models evaluate fixed bench conditions, so a specification whose supply, evaluation phase, load or window input differs from them fails. A missing or garbled specification, an unknown or missing entry, a field that is not a positive number, a kit other than sky130, a corner that the limits file lacks, a missing device table or mismatch file, and sizes without a device that moves all fail with exit 1. An evaluation is one call of the adapter at one corner.

## 3 Constraints and guard bands

Each row's margin is its limit less the model's figure times the guard band of the corner, so a margin of zero still holds if the extracted cell is as far from the model as the largest error measured. The rows are listed in the table below. The model's offset has no mean, so offset_spread is three times the banded sigma against 24 mV.

| Row | Figure | Margin |
|---|---|---|
| delay | total delay at 10 mV, Vcm 0.6 V | 1.0 ns less band times delay |
| offset_sigma | total sigma at Vcm 0.6 V | 8.0 mV less band times sigma |
| offset_spread | the same sigma | 24 mV less three times band times sigma |
| noise_rms | input-referred rms | 1.0 mV less band times rms |
| common_mode_low | decision time at 50 mV, Vcm 0.45 V | 2 ns phase less band times decision |
| common_mode_high | decision time at 50 mV, Vcm 1.1 V | 2 ns phase less band times decision |
| common_mode_source | source-node difference at Vcm 1.1 V | 50 mV less band times difference |
| common_mode_plateau | plateau of fn above the MRP threshold at 1.1 V | printed only |
| energy, standby_current | not read by the sizer yet (the model of doc/model.md, section 9, landed after this run) | printed as no model |

The plateau margin is kept out of the constraints and the objective, because the window check shows that it does not predict the decide bench (doc/model.md, section 7.4). The high end is held by the source margin and the 1.1 V decision time, which together with the low end make up the window model's call.

The bands are listed in the table below, bench over model, and they are kept in one table in lib/karlatch/sizer.tcl.

| Band | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| delay | 1.26 | 1.15 | 1.23 | 1.26 | 1.18 | doc/model.md section 5.1, extracted total ratio, the larger of 10 and 50 mV |
| offset | 1.12 | 1.50 | 1.11 | 1.24 | 1.11 | extracted sigma (doc/offset.md) over the model at 0.6 V (doc/model.md section 6.3), and 11 % (three standard errors of 40 samples) where the model runs high |
| noise | 1.10 | 1.10 | 1.10 | 1.10 | 1.10 | doc/model.md section 8.6, extracted density up to 1.10 times the model |
| decision | 1.25 | 1.25 | 1.25 | 1.25 | 1.25 | doc/model.md section 7.5, the band of the window check |
| source | 1.50 | 1.50 | 1.50 | 1.50 | 1.50 | doc/model.md section 7.5, the band of the window check |

The offset band compares the model without wiring with the extracted bench, because no model figure with the extracted wiring is recorded. The sizer itself runs the offset model with the wiring of the netlist it is given.

## 4 Moves

The groups that move and their ranges are listed in the table below. The widths stay inside the range that the layout generator is tested over (doc/layout_range.md). A finger narrower than 0.42 um is refused. The output inverters move only while the delay is unmet, and the output reset PMOS MOPR and MONR keep their sizes.

| Group | Devices | W (um) | nf | L |
|---|---|---|---|---|
| release | MRP, MRN | 0.42 to 2.0 | 1 to 2 | 0.15 to 1.0 um, tabulated |
| tail | MTAIL2 | 4.0 to 16.0 | 1 to 4 | 0.35 to 1.0 um, tabulated |
| control | MCN, MCP | 2.0 to 16.0 | 1 to 4 | 0.35 to 1.0 um, tabulated |
| input | MINP, MINN | 15.0 to 60.0 | 2 to 8 | 0.15 to 1.0 um, tabulated |
| output_n | MOPN, MONN | 1.0 to 8.0 | 1 to 2 | 0.15 to 1.0 um, tabulated |
| output_p | MOPP, MONP | 0.42 to 4.0 | 1 to 2 | 0.35 to 1.0 um, tabulated |

A width step that would pass the range stops at its edge.

## 5 Command

    karlatch size SPEC [--netlist EXTRACTED] [--out SIZES]

With `--netlist`, the wiring capacitance of the extracted netlist is added to the model's nodes, as in `karlatch agree extracted` and `karlatch window-check extracted`. The bands of section 3 were measured with that wiring. The command prints the accepted moves, the sizes before and after, every margin at every corner for the start and the result, the unmet pairs with their best margins, the last eight candidates and the closest candidates at the low end, and the time and evaluation count. Each candidate line gives the least margin and its corner of the low-end decision, the high-end decision, the source difference and the plateau, the release pair's offset share, and why the candidate was refused. The closest candidates at the low end (those with the largest least low-end margin of the corners they were evaluated at) are written as build/size/candidate_N.tcl.

With `--out`, the result is written to SIZES in the format of design/comparator/sizes.tcl, and the schematic CELL.sch beside it, where CELL is the name of the folder, gets the W, L and nf of every device through the schematic writer of `karlatch schematic`. Without `--out` nothing is written but the candidates. `make size` sizes the default specification with the sign-off run's extraction, when there is one, writes design/comparator/sizes.tcl and runs `make schematic`. It is not part of `make test`.

## 6 Run of the default specification

The default specification was sized on one core with the present models and the wiring of the extraction that `signoff run signoff/comparator.toml --only pex` wrote for the committed sizes.

    taskset -c 6 tclsh bin/karlatch size spec/comparator.tcl \
        --netlist build/signoff/comparator/netlists/comparator.spice --out build/size/run/sizes.tcl

The run took 330 s and 430 evaluations (a second run of the same commit took 328 s with the same figures), and it ended because no move helped. Of the evaluations, 154 included the delay, whose prediction takes about 1.8 s a corner and so most of the time. The other figures of one corner take about 0.25 s when new. After the delay model's speed work (doc/model.md, section 10) the same run took 19.6 s on one core, with the same 430 evaluations and the same result (`taskset -c 7 tclsh bin/karlatch size spec/comparator.tcl --netlist EXTRACTED --out /tmp/size/sizes.tcl` at commit 53c83bf, with the extracted netlist of the CI run of commit 1e90925), within the 60 s target. The moved sizes are listed in the table below. The other devices keep the committed sizes.

| Device | Before | After |
|---|---|---|
| MRP, MRN | 0.6/0.15, nf 1 | 0.57/0.15, nf 1 |
| MTAIL2 | 8/0.5, nf 2 | 8.4/0.5, nf 3 |
| MCN, MCP | 8/0.35, nf 2 | 4.915/0.35, nf 2 |
| MINP, MINN | 30/0.5, nf 4 | 60/0.5, nf 4 |
| output inverters | unchanged | unchanged, the delay was met |

The margins of the start and of the result are listed in the table below, with the guard bands of section 3 (ns for delay and the window decisions, mV for the rest).

| Row | Sizes | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| delay | start | +0.240 | +0.086 | +0.035 | +0.370 | +0.284 |
| delay | result | +0.250 | +0.175 | +0.061 | +0.421 | +0.303 |
| offset_sigma | start | -0.243 | -9.005 | -2.540 | +0.083 | -0.132 |
| offset_sigma | result | +0.012 | -5.983 | -2.096 | +0.601 | +0.086 |
| offset_spread | start | -0.730 | -27.016 | -7.621 | +0.248 | -0.395 |
| offset_spread | result | +0.036 | -17.950 | -6.288 | +1.802 | +0.257 |
| noise_rms | start | +0.641 | +0.587 | +0.536 | +0.715 | +0.610 |
| noise_rms | result | +0.645 | +0.661 | +0.513 | +0.736 | +0.629 |
| common_mode_low | start | +0.257 | -4.650 | +0.594 | -1.151 | +0.961 |
| common_mode_low | result | +0.564 | -2.975 | +0.727 | -0.132 | +1.076 |
| common_mode_high | start | +1.390 | +0.035 | +1.282 | +1.514 | +1.590 |
| common_mode_high | result | +1.283 | +0.619 | +1.196 | +1.412 | +1.553 |
| common_mode_source | start | +28.997 | +14.648 | +25.497 | +36.036 | +35.987 |
| common_mode_source | result | +18.881 | +4.227 | +14.788 | +27.691 | +27.457 |
| common_mode_plateau | start | -15.8 | -170.1 | +61.3 | -38.8 | +162.1 |
| common_mode_plateau | result | -43.8 | -189.5 | +30.8 | -78.3 | +127.0 |

The result meets offset_sigma and offset_spread at tt and ff_hot, which the start missed with its bands, and it shortens the low-end decision at every corner. It leaves six pairs unmet: offset_sigma and offset_spread at ss_cold and ss_hot, and common_mode_low at ss_cold (-2.975 ns) and ff_cold (-0.132 ns). The source margin at ss_cold falls from 14.6 to 4.2 mV. The search ended on the offset at tt, whose margin of +0.012 mV made it hard once met, and which refused most of the last candidates.

The closest candidates at the low end all lengthen the release pair to 0.25 um, as listed in the table below (build/size/candidate_N.tcl of the same run). Candidate 1 is the result with MRP and MRN at 0.25 um. Its low end is met at ff_cold and comes to -0.419 ns at ss_cold, but its banded offset misses 8 mV at every corner (-1.51 mV at tt, -9.72 mV at ss_cold), and it was refused because offset at tt had become hard. Candidates 2 and 3 were refused because their delay at ss_hot fell 5 and 6 ps outside its band. This is the trade of the release pair that the architecture describes, in which a weaker release pair lets the latch decide earlier and gives its own mismatch more weight.

| Candidate | Sizes that differ from the result | Low end, ss_cold | Least source margin | Release share |
|---|---|---|---|---|
| 1 | result, release L 0.25 um | -0.419 ns | +4.227 mV | 5.71 mV |
| 2 | MCN and MCP at 5.745 um, MTAIL2 at 8 um, release L 0.25 um | -0.520 ns | +4.227 mV | 5.63 mV |
| 3 | MINP and MINN at 58.21 um, MCN and MCP at 8.4 um, MTAIL2 at 8 um, release L 0.25 um | -0.537 ns | +4.640 mV | 5.84 mV |

None of these sizes has been laid out, netlisted or simulated. The committed design/comparator/sizes.tcl is unchanged.

## 7 Tests

tests/sizer.test holds the default specification's limits, corners, supply and common-mode ends to the limits file. For every row it sets the limit 0.1 % either side of a banded figure at ss_cold and expects the margin to change sign. It picks the least margin and the closest candidates from unequal values in both orders, and it rejects a missing, garbled or incomplete specification, a limit that is not a number, a clock the model does not evaluate, the kit nokit, device tables of the kit nokit, and sizes without a moving device. A stub evaluator, a pure Tcl function of the sizes, tests the search without the models. It checks that a move which passes the binding corner but breaks ff_hot is refused at the full check, that the release pair stops where the banded offset at ss_cold would fail, that the step grows 5, 10, 20 and 40 %, that with nothing to raise the area shrinks to the ranges' lower ends, and that the evaluation count stops the search. One case compares the adapter with fresh model contexts at tt. The 48 cases ran in 2.3 s on one core (`taskset -c 7 tclsh tests/sizer.test`), and `taskset -c 7 tclsh tests/all.tcl` passed with 808 cases, 0 failed, the listed misses unchanged.

## 8 Limits

The known weaknesses of the sizer are listed below.

1. The sizer does not read the energy and standby model (lib/karlatch/energy.tcl, doc/model.md section 9, with its ratios in lib/karlatch/bands.tcl), which landed after this work, so the search neither holds nor raises them. The result doubles the input pair and widens MTAIL2, which adds switched capacitance and, through MTAIL2, leakage at ff_hot. Both rows must be measured before the result is used, and the adapter is the one place to add the energy model and the fast entry point karlatch::predict::corner.
2. Offset is held at Vcm 0.6 V only, although the model gives 15.6 and 13.8 mV at 0.45 and 1.1 V at tt (named in the karlatch:sizing:sizer row of signoff/pending). The middle of the window (Vcm 0.6 and 0.8 V) is not a row of the search either.
3. The offset bands compare the model without wiring with the extracted bench, and the model runs 2.3 to 3.2 times high at ff. The bands are therefore loose at ff and may be tight elsewhere once the model reads the wiring.
4. The layout generator was tested at MTAIL2 lengths of 0.5 and 1.0 um and at the widths of section 4 for the release pair, MTAIL2, the control pair and the inputs, but not at other lengths, at two fingers of the release pair or at any size of the output inverters, all of which the search may choose.
5. The search is a local coordinate search. Its objective adds the shortfalls of unlike rows, each over its limit, so a large shortfall at one corner (the low end at ss_cold) weighs most. It stops where no single move helps, which can leave a better point that needs two moves at once.
6. The evaluation count is checked before each trial, so a run can pass it by one trial and one full check (at most ten evaluations with five corners).
7. A refused candidate's margins cover only the corners its trial evaluated, unless it reached the full check.
8. The test of a table of the kit nokit writes tables under names of that kit, so it fails because no table of the wanted name is found, not because the content of a table is read and rejected.
