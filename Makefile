# Sakit build and tests
SIZES ?= build/size/int1.tcl
OTA ?= specs/reference_ota.tcl
LIMITS ?= signoff/int1.limits.toml
SPEC ?= specs/reference.tcl
CIRCUIT ?= specs/reference_circuit.tcl
CELLS := int1_pair int1_caparray
PLANNED := int1_caparray
SAKIT := bin/sakit
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

# Python leaves no bytecode beside the sources, so a test run leaves the tree as it was
export PYTHONDONTWRITEBYTECODE = 1
DOCDIR ?= doc
POINTS ?= 16384
SEED ?= 1

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/spice/%.spice)
PLANS := $(PLANNED:%=build/plan/%.tsv)
NAME := $(basename $(notdir $(SPEC)))
SYSTEM := build/system/$(NAME).tcl
LOADS := build/size/int1_loads.spice
STREAMS := $(foreach level,-40 -10 -1.5,build/system/stream_$(level).txt)
PACKAGE := $(wildcard sakit/*.tcl)
RUN := build/system/run_$(POINTS)_$(SEED)
TABLES := $(shell $(SAKIT) gmid --limits $(LIMITS) --list)
MISMATCH := build/gmid/mismatch.tcl

.PHONY: all plan layout netlist system size loads independent check-loads bench doc test clean

all: gmid system size loads plan layout netlist

plan: $(PLANS)
layout: $(GDS)
netlist: $(NETLISTS)
system: $(SYSTEM)
size: $(SIZES)
loads: $(LOADS)

# The capacitor array's arrangement is decided once, in its plan, which
# the layout, the netlist and the layout check all read
build/plan/%.tsv: $(SIZES) $(PACKAGE)
	$(SAKIT) plan --sizes $(SIZES) $*

build/gds/%.gds: layout/%.tcl layout/common.tcl $(SIZES) $(PLANS) $(PACKAGE)
	$(SAKIT) layout --sizes $(SIZES) $*

build/spice/%.spice: xschem/%.sch layout/%.tcl $(SIZES) $(PLANS) $(PACKAGE)
	$(SAKIT) netlist --sizes $(SIZES) $*

# A stamp named after the record length and seed, so that changing either
# reruns the loop
$(RUN):
	mkdir -p build/system
	rm -f build/system/run_*
	touch $@

$(SYSTEM): $(SPEC) $(CIRCUIT) $(PACKAGE) $(RUN)
	$(SAKIT) system --spec $(SPEC) --circuit $(CIRCUIT) --points $(POINTS) --seed $(SEED)

# Sizing rewrites the system result with the sized table, and writes the
# sizes file last, so that it stays newer than the result it read
$(SIZES): $(SYSTEM) $(OTA) $(TABLES) $(MISMATCH) $(PACKAGE)
	$(SAKIT) size --system $(SYSTEM) --ota $(OTA) --limits $(LIMITS)

$(LOADS): $(SIZES)
	$(SAKIT) loads --system $(SYSTEM)

# Device mismatch from a fixed-seed Monte Carlo at the tt corner
.PHONY: mismatch
mismatch: build/gmid/mismatch.tcl

build/gmid/mismatch.tcl: signoff/int1.limits.toml $(PACKAGE)
	$(SAKIT) mismatch --limits signoff/int1.limits.toml

# Device tables, one target per corner and device so that make -j runs
# them side by side
.PHONY: gmid
gmid: $(TABLES) build/gmid/mismatch.tcl
	@test -n "$(TABLES)" || { echo "make: sakit gmid --list named no tables" >&2; exit 1; }

build/gmid/%.tsv: sakit/gmid.tcl sakit/corners.tcl sakit/ngspice.tcl $(LIMITS)
	name=$*; $(SAKIT) gmid --limits $(LIMITS) --corner $${name%-*} --device $${name##*-}

build/system/stream_%.txt: $(SPEC) $(PACKAGE) $(RUN)
	$(SAKIT) loop --spec $(SPEC) --level $* --points $(POINTS) --seed $(SEED) --codes $@

build/system/spectrum_%.tsv: $(SPEC) $(PACKAGE) $(RUN)
	$(SAKIT) loop --spec $(SPEC) --level $* --points $(POINTS) --seed $(SEED) --spectrum $@

# The OSR and level count are given here rather than read from Sakit, so
# the check stays independent of the code it checks.
independent: $(STREAMS) $(SYSTEM) $(LOADS)
	$(PYTHON) tests/independent/sqnr_check.py --osr 32 --levels 16 $(STREAMS)
	$(MAKE) check-loads

# No prerequisites, so a fault's copy is checked as its build left it
check-loads:
	$(PYTHON) tests/independent/loads_check.py $(SYSTEM) $(LOADS)

bench:
	tclsh tests/bench/loop.tcl
	tclsh tests/bench/gmid.tcl
	tclsh tests/bench/size.tcl

doc: $(SYSTEM) build/system/spectrum_-1.5.tsv doc/system.gp doc/devices.gp gmid
	mkdir -p $(DOCDIR)
	gnuplot -e "sweep='build/system/$(NAME)_sqnr.tsv'; spectrum='build/system/spectrum_-1.5.tsv'; run='$(POINTS) points, seed $(SEED)'; out='$(DOCDIR)'" doc/system.gp
	gnuplot -e "gmid='build/gmid'; out='$(DOCDIR)'" doc/devices.gp

test:
	tests/stage gmid $(MAKE) -j4 gmid
	tests/stage build $(MAKE) all
	tests/stage unit tclsh tests/all.tcl
	tests/stage tablecheck $(SAKIT) tablecheck
	tests/stage independent-tests $(PYTHON) tests/layout/run.py tests/independent
	tests/stage independent $(MAKE) independent
	tests/stage doc $(MAKE) doc DOCDIR=build/doc
	tests/stage layout-check-tests $(PYTHON) tests/layout/run.py
	tests/stage layout-check-pair $(PYTHON) sakit/pair_check.py build/gds/int1_pair.gds
	tests/stage layout-check-caparray $(PYTHON) sakit/caparray_check.py --plan build/plan/int1_caparray.tsv build/gds/int1_caparray.gds
	tests/stage signoff signoff run signoff/int1.toml -v

clean:
	rm -rf build
