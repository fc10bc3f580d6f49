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

clean:
	rm -rf build
