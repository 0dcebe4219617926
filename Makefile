# ------------------------------------------------------------------------------
# Makefile  build and check targets of karlatch
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
TCLSH     ?= tclsh
XSCHEM    ?= xschem
NGSPICE   ?= ngspice
KARLATCH  := $(TCLSH) bin/karlatch

export XSCHEM NGSPICE PDK_ROOT

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

BUILD       := build
COMPARATOR  := design/comparator
SIZES       := $(COMPARATOR)/sizes.tcl
SCHEMATIC   := $(COMPARATOR)/comparator.sch
SYMBOL      := $(COMPARATOR)/comparator.sym
NETLIST     := $(BUILD)/netlist/comparator.spice

# reference topologies, netlisted but not laid out
TOPOLOGIES  := conventional double_tail modified
NETLISTS    := $(NETLIST) $(TOPOLOGIES:%=$(BUILD)/netlist/%.spice)
MODIFIED    := design/modified/sizes.tcl

.DEFAULT_GOAL := netlist
.PHONY: netlist schematic check-schematic draw-schematic modified-sizes
.DELETE_ON_ERROR:

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

# The modified cell is the comparator without MEQ, so its sizes are copied
# from the comparator's and never edited by hand.
modified-sizes:
	$(KARLATCH) derive-sizes $(SIZES) $(MODIFIED) MEQ

# redraw schematics and symbols
draw-schematic: modified-sizes
	$(TCLSH) $(COMPARATOR)/draw_schematic.tcl
	for cell in $(TOPOLOGIES); do \
	    $(TCLSH) design/$$cell/draw_schematic.tcl || exit 1; \
	done

schematic: modified-sizes
	$(KARLATCH) schematic $(SIZES) $(SCHEMATIC)
	for cell in $(TOPOLOGIES); do \
	    $(KARLATCH) schematic design/$$cell/sizes.tcl design/$$cell/$$cell.sch || exit 1; \
	done

check-schematic:
	$(KARLATCH) check-schematic $(SIZES) $(SCHEMATIC)
	$(KARLATCH) check-derived $(SIZES) $(MODIFIED) MEQ
	for cell in $(TOPOLOGIES); do \
	    $(KARLATCH) check-schematic design/$$cell/sizes.tcl design/$$cell/$$cell.sch || exit 1; \
	done

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

# A schematic whose sizes lag behind its sizes.tcl stops the netlist here.
.SECONDEXPANSION:
$(NETLISTS): $(BUILD)/netlist/%.spice: design/%/$$*.sch design/%/$$*.sym \
        design/%/sizes.tcl bin/xschem-netlist lib/karlatch/schematic.tcl
	$(KARLATCH) check-schematic design/$*/sizes.tcl design/$*/$*.sch
	KARLATCH_BUILD=$(abspath $(BUILD)) sh bin/xschem-netlist design/$*/$*.sch $@

# Sizes of the modified cell that drift from the comparator's stop its netlist.
$(BUILD)/netlist/modified.spice: $(BUILD)/check/modified-sizes

$(BUILD)/check/modified-sizes: $(SIZES) $(MODIFIED) lib/karlatch/schematic.tcl
	$(KARLATCH) check-derived $(SIZES) $(MODIFIED) MEQ
	mkdir -p $(@D)
	touch $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

MAGIC       ?= magic
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT      := $(BUILD)/layout/comparator.mag
LAYOUT_LIB  := $(wildcard layout/lib/*.tcl)

.PHONY: layout
layout: $(LAYOUT)

# Magic reads its script from stdin when it fails, so stdin is closed.
$(LAYOUT): layout/comparator.tcl layout/circuit.tcl $(LAYOUT_LIB) \
        lib/karlatch/schematic.tcl $(SIZES)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl </dev/null

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------

LIMITS  := signoff/comparator.limits.toml
TABLES  := $(BUILD)/tables/nfet_01v8_lvt_tt.tbl

.PHONY: tables
tables: $(TABLES)

$(TABLES): $(LIMITS) lib/karlatch/tables.tcl bin/karlatch
	$(KARLATCH) tables $(LIMITS) $(BUILD)/tables

# mismatch coefficients from Monte Carlo pairs at tt
MISMATCH  := $(BUILD)/tables/mismatch.txt

.PHONY: mismatch
mismatch: $(MISMATCH)

$(MISMATCH): lib/karlatch/mismatch.tcl bin/karlatch
	$(KARLATCH) mismatch-fit $(BUILD)/mismatch $@

# channel noise densities from .noise of lone devices at every corner
NOISE_TABLES  := $(BUILD)/tables/noise_nfet_01v8_lvt_tt.tbl

.PHONY: noise-tables
noise-tables: $(NOISE_TABLES)

$(NOISE_TABLES): $(LIMITS) lib/karlatch/noise.tcl lib/karlatch/tables.tcl bin/karlatch
	$(KARLATCH) noise-tables $(LIMITS) $(BUILD)/tables

# ------------------------------------------------------------------------------
# Model proof
# ------------------------------------------------------------------------------

# The sign-off run writes the extracted netlist.
EXTRACTED := $(BUILD)/signoff/comparator/netlists/comparator.spice

.PHONY: agree agree-extracted window window-extracted
agree: $(NETLISTS) $(TABLES)
	$(KARLATCH) agree schematic

agree-extracted: $(TABLES)
	$(KARLATCH) agree extracted $(EXTRACTED)

# common-mode window model against the decide, plateau and transient benches
window: $(NETLIST) $(TABLES)
	$(KARLATCH) window-check schematic

window-extracted: $(TABLES)
	$(KARLATCH) window-check extracted $(EXTRACTED) $(BUILD)/signoff/comparator/spec

# noise model at every corner, and against the noise bench of the schematic
# with a repeatable white input, or of the sign-off run
NOISE_RUN := $(BUILD)/noise/schematic

.PHONY: noise noise-check noise-check-extracted
noise: $(TABLES) $(NOISE_TABLES)
	$(KARLATCH) noise

noise-check: $(NETLIST) $(TABLES) $(NOISE_TABLES)
	$(KARLATCH) noise-white $(NOISE_RUN)
	$(KARLATCH) noise-check schematic $(NETLIST) $(NOISE_RUN)/sim/spec

noise-check-extracted: $(TABLES) $(NOISE_TABLES)
	$(KARLATCH) noise-check extracted $(EXTRACTED) $(BUILD)/signoff/comparator/spec

# energy and standby model at every corner, and against the benches of the
# schematic or of the sign-off run
ENERGY_RUN := $(BUILD)/energy/schematic

.PHONY: energy energy-check energy-check-extracted
energy: $(TABLES)
	$(KARLATCH) energy

energy-check: $(NETLIST) $(TABLES)
	signoff sim signoff/comparator.toml energy standby --schematic --out $(ENERGY_RUN)
	$(KARLATCH) energy-check schematic $(NETLIST) $(ENERGY_RUN)/spec

energy-check-extracted: $(TABLES)
	$(KARLATCH) energy-check extracted $(EXTRACTED) $(BUILD)/signoff/comparator/spec

# noise bench with a Gaussian input of known sigma in place of trnoise
.PHONY: noise-repeat
noise-repeat: $(NETLIST)
	$(KARLATCH) noise-repeat $(BUILD)/noise/repeat

# studies outside CI: latch-device noise against input noise, and the
# run-to-run spread of the noise bench
.PHONY: latch-noise noise-spread
latch-noise: $(NETLIST)
	$(TCLSH) studies/latch_noise.tcl tt input latch:0.5 both
	$(TCLSH) studies/latch_noise.tcl ss_cold input latch:0.5 both
	$(TCLSH) studies/latch_noise.tcl ff_hot input latch:0.1 both

noise-spread: $(NETLIST)
	$(TCLSH) studies/noise_spread.tcl tt 1 1 2 3 4 5

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# The margins take the wiring of the sign-off run's extraction when there is
# one, and none otherwise.
SPEC := spec/comparator.tcl

.PHONY: size
size: $(TABLES) $(MISMATCH) $(NOISE_TABLES)
	$(KARLATCH) size $(SPEC) $(if $(wildcard $(EXTRACTED)),--netlist $(EXTRACTED)) --out $(SIZES)
	$(MAKE) schematic

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

.PHONY: tools build signoff test
tools:
	bin/setup-tools

build: tools
	$(MAKE) netlist layout tables noise-tables mismatch

signoff: build
	signoff run signoff/comparator.toml

test: build
	$(TCLSH) tests/all.tcl
	$(TCLSH) tests/layout_nf.tcl
	$(TCLSH) tests/layout_range.tcl
	$(MAKE) agree
	$(MAKE) window
	$(MAKE) noise-repeat
	$(MAKE) noise-check
	signoff run signoff/comparator.toml
	$(MAKE) agree-extracted
	$(MAKE) window-extracted
	$(MAKE) noise-check-extracted
	$(MAKE) energy-check-extracted
