PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

BUILD := build/sky130
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc

.PHONY: all deps netlist params layout signoff test clean

all: netlist params layout

# python packages of the project and its tests
deps: build/.deps
build/.deps: pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	mkdir -p build && touch $@

# netlists from the schematics
netlist: $(BUILD)/termination.spice
$(BUILD)/%.spice: xschem/sky130/%.sch xschem/xschemrc
	mkdir -p $(BUILD) "$(HOME)/.xschem"
	$(XSCHEM) --tcl 'set top_subckt 1; set lvs_netlist 1' -o $(BUILD) -N $*.spice $<

# layout
layout: $(BUILD)/termination.gds
$(BUILD)/termination_sizes.tcl: designs/sky130/design.toml reed_match/emit.py reed_match/design.py
	mkdir -p $(BUILD)
	$(PYTHON) -m reed_match layout-sizes $< $@

$(BUILD)/termination.gds: layout/sky130/termination.tcl $(wildcard layout/sky130/*.tcl) $(BUILD)/termination_sizes.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null

# bench parameters from the design
params: $(BUILD)/termination_params.spice
$(BUILD)/termination_params.spice: designs/sky130/design.toml reed_match/emit.py reed_match/design.py
	mkdir -p $(BUILD)
	$(PYTHON) -m reed_match bench-params $< $@

signoff: all deps
	signoff run signoff/output_stage_sky130.toml

test: all deps
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
