# island-latch: builds everything from source.
#   make netlists   xschem netlists of every leaf cell in cells/ (build/netlist/CELL.spice)
#   make lane       the lane at the typical corner: PRBS7 through channel and pads, errors, bits and eye
#   make test       the project's pytest suite (README's test command)
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
VENV := build/venv
PY := $(VENV)/bin/python
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells"

.PHONY: all venv netlists lane test clean
all: venv netlists

venv: $(VENV)/.stamp
$(VENV)/.stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

netlists: $(NETLISTS)
build/netlist/%.spice: cells/%.sch $(wildcard cells/sym/*.sym)
	@mkdir -p "$(HOME)/.xschem" build/netlist
	$(XSCHEM) -o $(CURDIR)/build/netlist $< </dev/null
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

lane: venv netlists
	$(PY) benches/lane.py

test: venv netlists
	$(PY) -m pytest -q tests

clean:
	rm -rf build
