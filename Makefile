CELLS := bootstrap_switch capacitor_dac threshold_ladder strongarm_comparator residue_amplifier
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# the Python packages live in a virtual environment under build/, first on PATH for the benches too
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all setup netlists rtl stage layout test unit crossings clean

all: setup netlists rtl stage

setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p build
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem exits early without a settings folder, and parallel runs need the undo buffer in memory
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build $<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

rtl: build/dither_generator.vvp

build/dither_generator.vvp: rtl/dither_generator.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

layout: build/residue_amplifier.gds build/residue_amplifier_merged.spice build/extracted/.standard_cells

# magic keeps going after a script error, so an empty or missing stream is the only sign of one
build/residue_amplifier.gds: layout/residue_amplifier.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/residue_amplifier.tcl < /dev/null
	@test -s $@ || { echo "magic wrote no layout"; exit 1; }

# the netlist that the benches simulate: signoff's extraction of the drawn core (capacitance only), with the
# equal parallel fingers of each transistor merged into one instance with m and mult
build/residue_amplifier_merged.spice: build/residue_amplifier.gds build/residue_amplifier.spice layout/merge_fingers.py
	signoff extract layout/extract.toml residue_amplifier
	python3 layout/merge_fingers.py build/extracted/residue_amplifier.spice $@

# Magic's views of the kit's standard cells, with junction areas, for the stress testbench
build/extracted/.standard_cells: layout/standard_cells.toml
	signoff extract layout/standard_cells.toml
	touch $@

stage: netlists rtl layout
	signoff sim signoff/stage.toml function_steps --corner tt
	signoff sim signoff/stage.toml function_sine --corner tt

unit: setup netlists rtl
	$(PYTHON) -m pytest -q tests

test: setup netlists rtl layout unit
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# outside CI: each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.md
CROSSING_BENCHES := sampler thresholds amplifier_dc stability startup backend_track array_timing
crossings: setup netlists rtl layout
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --out build/crossings
	$(PYTHON) doc/crossings.py build/crossings "commit $$(git rev-parse --short HEAD), $$(date -u +%F)"

clean:
	rm -rf build
