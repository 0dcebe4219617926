# karlatch

karlatch sizes low-noise double-tail comparators for the SKY130 PDK. It is proved on a modified double-tail comparator (pMOS control transistors and nMOS switches between fn and fp, after Design and Simulation of Low-Power, High-Speed Double-Tail Comparators, section 3, with a source-node equaliser between sn and sp during reset and an output reset PMOS on CLK at each output) that runs from 1.2 V on nfet_01v8_lvt and pfet_01v8_lvt devices, is laid out whole in Magic and is shipped as IP. A 3-bit flash converter built from seven comparators follows in a later release.

The comparator is built from one size file, design/comparator/sizes.tcl. The same file sets the W, L and nf attributes of the xschem schematic and drives the Magic layout generator, so the schematic and the layout cannot drift apart. The present sizes are a hand-calculated first cut, tuned on the extracted layout (doc/first_cut.md). Of the sizing engine that will replace it, the device tables, the mismatch fit, the low-end study, the delay model of the three topologies, the offset model, the common-mode window model and the noise model of the comparator exist (`karlatch tables`, `mismatch-fit`, `lowend`, `agree`, `offset`, `window`, `noise`, doc/model.md). `karlatch size spec/comparator.tcl` searches the sizes from the default specification against these models (doc/sizer.md), and `make size` writes its result into design/comparator/sizes.tcl and the schematics. Its result has not been laid out or signed off, so the committed sizes are still the first cut. `make mismatch` writes the mismatch coefficients that `karlatch offset` reads (build/tables/mismatch.txt), and `make noise-tables` the channel noise tables that `karlatch noise` reads (build/tables/noise_*.tbl).

Three reference topologies are drawn and netlisted beside the comparator, but not laid out: the conventional dynamic comparator, the conventional double-tail comparator and the modified double-tail without MEQ, whose sizes are generated from the comparator's (doc/topologies.md).

## 1 Quick start

Two commands set up and check a fresh machine. Both first run bin/setup-tools, which installs any missing tool from Debian's packages and stops where a tool cannot be installed.

| Command | What it does |
|---|---|
| `make signoff` | builds the netlist, the layout, the device tables, the noise tables and the mismatch coefficients (build/tables) from source and runs `signoff run signoff/comparator.toml` |
| `make test` | builds the same and the netlists of the two reference topologies, runs the project's tests, the model agreement (`make agree`), the window check (`make window`), the noise bench with a random input of known sigma (`make noise-repeat`) and the noise model against the noise bench (`make noise-check`) on the schematics, then the same sign-off run, and last the agreement, the window check, the noise check and the energy and standby check on the extracted netlist and the figures that the run wrote (`make agree-extracted`, `make window-extracted`, `make noise-check-extracted`, `make energy-check-extracted`). This is what .ci/run calls |

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that every failing item is on the open-items list signoff/pending, which the run prints. While that list holds rows, no release is cut.

## 2 Tools

The flow needs the tools in the table below.

| Tool | Version | Used for |
|---|---|---|
| tclsh with tcllib | 8.6 | karlatch, tests |
| ngspice | 45 | benches, hand-check runs |
| xschem | 3.4 | schematic and netlist in batch mode |
| Magic | 8.3 | layout generator |
| netgen, KLayout | as installed | called by `signoff` for LVS and DRC |
| `signoff` | as installed | sign-off: DRC, LVS, extraction, benches on the extracted netlist at every corner, limits |
| GNU make, patch, python3 | any | build |

Debian serves ngspice 44 and xschem 3.4.4 only, so bin/setup-tools installs those where ngspice 45 or xschem 3.4 are missing. Debian does not serve Magic, and the sign-off command comes with the machine, so setup stops with a message when either is missing. The PDK must be at $PDK_ROOT/sky130A (default /opt/pdk).

## 3 Layout of the repository

The folders of the project are listed in the table below.

| Path | Contents |
|---|---|
| bin/ | `karlatch` (schematic size writer and checker, derived sizes, device tables, mismatch fit, low-end study, model agreement, offset, common-mode window and its check, noise tables, noise and its check, S-curve fit of the noise bench and its repeat check, comparison of extracted netlists), `xschem-netlist`, `setup-tools` |
| lib/karlatch/ | Tcl package |
| design/comparator/ | sizes.tcl, circuit.tcl, schematic, symbol and the script that draws them |
| design/conventional/, design/double_tail/, design/modified/ | sizes.tcl, schematic, symbol and drawing script of each reference topology, with modified/sizes.tcl generated |
| layout/ | Magic Tcl layout generator: the comparator's cell script (comparator.tcl, circuit.tcl) and the library of generic procedures it sources (layout/lib) |
| benches/ | ngspice decks that `signoff` runs on the extracted netlist (delay, energy, decide, decide with the input changed late in reset, standby, plateau, offset by trip-point bisection, and noise by the S-curve of 11 levels whose fit `karlatch noise-fit` makes as the bench's post script), the timing bench of `karlatch agree` (timing.sp), and the low-end decision and source-node benches of the window check (lowend.sp, sources.sp) |
| studies/ | noise studies outside CI: latch-device noise against input noise (`make latch-noise`) and the run-to-run spread of the noise bench (`make noise-spread`) |
| signoff/ | comparator.toml, the locked comparator.limits.toml and the open-items list |
| tests/ | tcltest files, tests/cases (own inputs), tests/fixtures (files from elsewhere), tests/faults (deliberate test bugs) |
| doc/ | first-cut sizing, reference topologies, delay, offset, window and noise model, offset bench and its figures, noise bench and its figures, probit fit of the noise bench, design review table, layout tests over the sizer's range |

## 4 Specification

The limits are locked in signoff/comparator.limits.toml and are never edited in the project. Every binding row must hold on the extracted netlist at tt, ss and ff from -40 C to 125 C. Every figure is measured with a 250 MHz clock of 20 ps edges and ideal input sources. With 1 kohm in series with each input and a 100 ps clock edge through 200 ohm, the delay row fails at ss_cold and ss_hot, offset_sigma fails at tt, ss_hot and ff_cold, decisions at Vcm 1.1 V fail at ss_cold, and the energy row fails at ff_hot. Sign-off runs tt at 27 C only. At tt and -40 C the low end of the window (Vcm 0.45 V) and the offset rows also fail. The rows that are not met yet, and the parts not built yet, are listed in signoff/pending with the best figure reached. signoff/comparator.toml adds rows of the project's own. Among them, common_mode_late applies each new input 1 ns before the rising clock edge (benches/decide_late.sp) and requires every decision right at Vcm 0.6, 0.8 and 1.1 V at every corner (doc/first_cut.md, section 8.7). Every decision figure holds for each new input applied 1 ns or more before the rising clock edge. An input that changes 0.2 ns before the edge is decided as the previous one at Vcm 1.1 V at ss_cold, and at ss_hot one decision of 8 fails when each input ramps over 100 ps (doc/first_cut.md, section 8.7).
