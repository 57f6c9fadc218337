# island-latch: builds everything from source.
#   make netlists   xschem netlists of every leaf cell in cells/ (build/netlist/CELL.spice)
#   make lane       the lane at the typical corner: block simulations, the model, the training logic on
#                   it, then PRBS7 through channel and pads at the codes the logic found (build/link/lane-tt)
#   make model      the same without the transistor lane: training time, error-rate estimate, model eye
#   make logic      the logic bench (cocotb on Icarus, closed around the model): failures
#   make reset      the logic's reset test in Icarus: unknown outputs
#   make params     regenerate the logic bench's parameter sets tests/cases/model/params_*.json
#                   (block simulations at tt, slow and fast on the present circuits)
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

.PHONY: all venv netlists lane model logic reset params test clean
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
	$(PY) benches/link.py lane --corner tt

model: venv netlists
	$(PY) benches/link.py model --corner tt

logic: venv
	$(PY) tb/run_logic.py

reset: venv
	$(PY) tb/run_reset.py

params: venv netlists
	for c in tt slow fast; do $(PY) -m model.blocksim --corner $$c --out tests/cases/model/params_$$c.json || exit 1; done

test: venv netlists
	$(PY) -m pytest -q tests

clean:
	rm -rf build
