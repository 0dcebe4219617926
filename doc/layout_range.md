# Layout over the sizer's range

## 1 Design

The sizer will move the release devices (MRP, MRN), the second stage tail (MTAIL2), the control pair (MCN, MCP) and the input pair (MINP, MINN). The layout test tests/layout_range.tcl draws the comparator at the ends of that range, one group at a time, and checks that every set comes out as a clean, matching and extractable cell. `make test` runs it after tests/layout_nf.tcl.

Each set is a sizes file in tests/cases/range, written by tests/cases/range/generate_sets.tcl from design/comparator/sizes.tcl with one group changed. The files are generated and say so on their first line, so they are rewritten with `tclsh tests/cases/range/generate_sets.tcl` and never edited by hand.

For every set the test runs these steps in its own folder, build/layout_range/CASE:

1. The layout generator draws the cell (generate.log).
2. A reference netlist of the circuit at the sizes of the set is written (reference.spice), as for tests/layout_nf.tcl.
3. `signoff run check.toml --only drc,lvs -j 2` checks the layout against it (check.log, signoff/).
4. `signoff extract check.toml comparator` writes the extracted netlist (extracted/comparator.spice).
5. Every device of the set is looked up in the extracted netlist by model, gate, bulk and the pair of drain and source nets. Its fingers must all have the length of the sizes file and sum to its width within 1 % (karlatch::extracted::width_check).

A case passes when the generator exits 0, DRC and LVS pass and step 5 holds for every device, not only for the changed group.

## 2 Size sets

The sets are listed in the table below. Every value not listed is the design's.

| Case | Devices | w (um) | l (um) | nf |
|---|---|---|---|---|
| release_w0.42 | MRP, MRN | 0.42 | 0.15 | 1 |
| release_w2 | MRP, MRN | 2 | 0.15 | 1 |
| tail2_w4_l0.5 | MTAIL2 | 4 | 0.5 | 2 |
| tail2_w4_l1 | MTAIL2 | 4 | 1.0 | 2 |
| tail2_w16_l0.5 | MTAIL2 | 16 | 0.5 | 2 |
| tail2_w16_l1 | MTAIL2 | 16 | 1.0 | 2 |
| control_w2 | MCN, MCP | 2 | 0.35 | 2 |
| control_w16 | MCN, MCP | 16 | 0.35 | 4 |
| input_w15_nf2 | MINP, MINN | 15 | 0.5 | 2 |
| input_w15_nf8 | MINP, MINN | 15 | 0.5 | 8 |
| input_w60_nf2 | MINP, MINN | 60 | 0.5 | 2 |
| input_w60_nf8 | MINP, MINN | 60 | 0.5 | 8 |
| input_half_width | MINP | 15 | 0.5 | 4 |

MTAIL2 keeps its two fingers at both widths, because 2 and 8 um fingers lie well inside the generator's range (at least 0.42 um, and w/nf on the 10 nm grid within 1 % of w). The control pair takes an even finger count so that each drain column lies between two sources: two fingers of 1 um at 2 um, and four fingers of 4 um, the design's finger, at 16 um. input_half_width is the change of the input_half_width fault of signoff/comparator.toml (tests/faults/input_half_width.patch). At 15 um in eight fingers the generator snaps each finger to 1.88 um, so the input devices are drawn 15.04 um wide (+0.27 %).

## 3 Verdicts

A case that fails is a FAIL unless tests/misses lists it as "layout_range.tcl CASE reason", in which case it is printed as MISS with the reason and does not fail the script. A listed case that passes, and a listed name that is no case, are printed. A missing sizes file, a missing tool or PDK setup, a signoff run without a drc or lvs verdict, a failed extraction and a missing extracted netlist fail whether or not the case is listed. The script exits 1 on any FAIL.

## 4 Results

The first run of the script, on commit 3fc5e6f (`taskset -c 4,5 tclsh tests/layout_range.tcl`), drew and passed ten sets. In both MTAIL2 sets at 4 um the generator stopped on its own spacing check, because the clkb drop from the drain of MCKP to the gate row of MTAIL2 overlapped the clk metal1 at the gate of MCKP. At 60 um in two fingers the input fingers are 30 um long, the first row had p-taps only in the rails above and below it, and Magic reported LU.2 (n-diffusion more than 15 um from a p-tap) 21 times. The generator repair of doc/first_cut.md, section 8.6, runs the clkb track no higher than the drain via of MCKP and draws p-tap columns beside a first row that reaches beyond the rail taps.

After the repair every set passes (`taskset -c 2-6 tclsh tests/layout_range.tcl` on commit 1e90925, 13 passed, 2 min 15 s). The results are listed in the table below, with the cell size of the generator's last line and the area of the signoff run.

| Case | Result | Cell (um) | Area (um2) |
|---|---|---|---|
| release_w0.42 | PASS | 23.10 x 30.375 | 703.74 |
| release_w2 | PASS | 23.10 x 30.375 | 703.74 |
| tail2_w4_l0.5 | PASS | 23.10 x 30.21 | 699.93 |
| tail2_w4_l1 | PASS | 23.10 x 30.21 | 699.93 |
| tail2_w16_l0.5 | PASS | 23.10 x 34.155 | 791.06 |
| tail2_w16_l1 | PASS | 23.10 x 34.155 | 791.06 |
| control_w2 | PASS | 23.10 x 30.375 | 703.74 |
| control_w16 | PASS | 25.56 x 30.375 | 778.69 |
| input_w15_nf2 | PASS | 23.10 x 30.375 | 703.74 |
| input_w15_nf8 | PASS | 26.86 x 26.875 | 724.28 |
| input_w60_nf2 | PASS | 23.10 x 52.875 | 1223.5 |
| input_w60_nf8 | PASS | 26.86 x 30.375 | 818.29 |
| input_half_width | PASS | 23.10 x 30.375 | 703.74 |

## 5 Run time

The whole script took 118 s of wall time on two cores in the first run of section 4, about 9 s a case. Run alone on the same two cores for input_w60_nf8, the generator took 2.9 s, the DRC and LVS run 2.9 s with `-j 2` against 5.5 s with `-j 1`, and the extraction 1.1 s. The cases run one after another. The generator and the DRC and LVS run take most of the time, and the script was not made parallel because it already ends within about two minutes.

## 6 Limits

- The sets are committed files. A change of design/comparator/sizes.tcl does not rewrite them, and nothing checks that they are current.
- Each set changes one group. Combinations, such as the input pair at 60 um with MTAIL2 at 4 um, are not drawn.
- Step 5 tells devices apart by their nets. Two devices on the same model, gate, bulk, drain and source would be summed together. The comparator has none.
- LVS already compares the sizes within 1 %, so step 5 repeats that comparison from the extracted netlist's side. The finger count is printed but not judged.
- The DRC is the signoff run's (Magic's full rules and the kit's KLayout deck). Antenna and density rules are not run, and no extracted netlist of these sets is simulated.
