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

.DEFAULT_GOAL := netlist
.PHONY: netlist schematic check-schematic draw-schematic
.DELETE_ON_ERROR:

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

# redraw schematic and symbol
draw-schematic:
	$(TCLSH) $(COMPARATOR)/draw_schematic.tcl

schematic:
	$(KARLATCH) schematic $(SIZES) $(SCHEMATIC)

check-schematic:
	$(KARLATCH) check-schematic $(SIZES) $(SCHEMATIC)

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

netlist: $(NETLIST)

# A schematic whose sizes lag behind sizes.tcl stops the netlist here.
$(NETLIST): $(SCHEMATIC) $(SYMBOL) $(SIZES) bin/xschem-netlist lib/karlatch/schematic.tcl
	$(KARLATCH) check-schematic $(SIZES) $(SCHEMATIC)
	KARLATCH_BUILD=$(abspath $(BUILD)) sh bin/xschem-netlist $(SCHEMATIC) $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT   := $(BUILD)/layout/comparator.mag

.PHONY: layout
layout: $(LAYOUT)

# Magic reads its script from stdin when it fails, so stdin is closed.
$(LAYOUT): layout/comparator.tcl layout/circuit.tcl $(SIZES)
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

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

.PHONY: tools build signoff test
tools:
	bin/setup-tools

build: tools
	$(MAKE) netlist layout tables

signoff: build
	signoff run signoff/comparator.toml

test: build
	$(TCLSH) tests/all.tcl
	$(TCLSH) tests/layout_nf.tcl
	signoff run signoff/comparator.toml
