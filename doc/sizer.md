# karlatch sizer

## 1 Search

`karlatch size` sizes the modified double-tail comparator from a specification against the delay, offset, noise and common-mode window models of doc/model.md (lib/karlatch/sizer.tcl). It starts from design/comparator/sizes.tcl and moves one group of devices at a time, a pair always together. A move changes the width by a step, the length to the next tabulated length, or the finger count by one. Widths snap to 5 nm. The step starts at 5 % of the width, doubles after each accepted move of the same group up to 40 %, and returns to 5 % after a refused one. An accepted move is tried again in the same direction with the larger step. The search ends when a whole pass over every group, kind and direction accepts nothing, or when it has used the evaluation count of the specification.

Every pair of row and corner that the start meets with its guard band is a hard constraint. The pairs that the start misses form the objective, which is the sum of their shortfalls, each over the row's limit. A pair that a later move meets becomes hard from then on. A move is accepted when every hard pair holds and the objective falls, or when the objective is unchanged and the gate area (the sum of W L) falls. Energy would come before the area as a tie-break, but it has no model yet (section 7).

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
| energy, standby_current | none yet | printed as no model |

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

The groups that move and their ranges are listed in the table below. The widths stay inside the range that the layout generator is tested over (doc/layout_range.md). A finger narrower than 0.42 um is refused. The output inverters move only while the delay is unmet.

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

RUN_SECTION

## 7 Limits

LIMITS_SECTION
