# Sakit build and tests
SIZES ?= tests/cases/int1_first_cut.tcl
CELLS := int1_pair int1_caparray
SAKIT := bin/sakit
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/spice/%.spice)

.PHONY: all layout netlist test clean

all: layout netlist

layout: $(GDS)
netlist: $(NETLISTS)

build/gds/%.gds: layout/%.tcl layout/common.tcl $(SIZES) $(wildcard sakit/*.tcl)
	$(SAKIT) layout --sizes $(SIZES) $*

build/spice/%.spice: xschem/%.sch layout/%.tcl $(SIZES) $(wildcard sakit/*.tcl)
	$(SAKIT) netlist --sizes $(SIZES) $*

test:
	tests/stage build $(MAKE) all
	tests/stage unit tclsh tests/all.tcl
	tests/stage layout-check-tests $(PYTHON) tests/layout/run.py
	tests/stage layout-check $(PYTHON) sakit/layout_check.py build/gds/int1_pair.gds
	tests/stage signoff signoff run signoff/int1.toml -v

clean:
	rm -rf build
