PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

BUILD := build/sky130
CELLS := termination constant_gm switch_pair bias_driver servo_amp output_stage
SCHEMATICS := $(foreach cell,$(CELLS),xschem/sky130/$(cell).sch xschem/sky130/$(cell).sym)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc

.PHONY: all deps schematics netlist simnet params layout views signoff test clean

all: netlist simnet params layout benches/lib/data.sp $(BUILD)/output_stage.s2p

# python packages of the project and its tests
deps: build/.deps
build/.deps: pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	mkdir -p build && touch $@

# schematics from the design, generated but committed
schematics: $(SCHEMATICS)
$(SCHEMATICS) &: designs/sky130/design.toml reed_match/emit.py $(wildcard reed_match/templates/xschem/*.j2)
	$(PYTHON) -m reed_match emit $<

# netlists from the schematics
netlist: $(CELLS:%=$(BUILD)/%.spice)
$(BUILD)/%.spice: xschem/sky130/%.sch xschem/sky130/%.sym xschem/xschemrc $(SCHEMATICS)
	mkdir -p $(BUILD) "$(HOME)/.xschem"
	$(XSCHEM) --tcl 'set top_subckt 1; set lvs_netlist 1' -o $(BUILD) -N $*.spice $<

# netlists for simulation, with the diffusion geometry that the LVS netlists leave out; xschem
# comments out the top cell's .subckt lines outside LVS mode
simnet: $(CELLS:%=$(BUILD)/sim/%.spice)
$(BUILD)/sim/%.spice: xschem/sky130/%.sch xschem/sky130/%.sym xschem/xschemrc $(SCHEMATICS)
	mkdir -p $(BUILD)/sim "$(HOME)/.xschem"
	$(XSCHEM) --tcl 'set top_subckt 1; set lvs_netlist 0' -o $(BUILD)/sim -N $*.spice $<
	sed -i 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends/.ends/' $@

# layout
layout: $(BUILD)/termination.gds
$(BUILD)/termination_sizes.tcl: designs/sky130/design.toml reed_match/emit.py reed_match/design.py
	mkdir -p $(BUILD)
	$(PYTHON) -m reed_match layout-sizes $< $@

$(BUILD)/termination.gds: layout/sky130/termination.tcl $(wildcard layout/sky130/*.tcl) $(BUILD)/termination_sizes.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null

# the data source of the benches, generated but committed
benches/lib/data.sp: benches/lib/prbs7.py
	$(PYTHON) $<

# bench parameters from the design
params: $(BUILD)/termination_params.spice
$(BUILD)/termination_params.spice: designs/sky130/design.toml reed_match/emit.py reed_match/design.py
	mkdir -p $(BUILD)
	$(PYTHON) -m reed_match bench-params $< $@

# the output port's S-parameters from the termination bench; the committed copy in views/ is checked
# as rebuilt by the sign-off
$(BUILD)/output_stage.s2p: benches/termination.sp $(wildcard benches/lib/*.sp) reed_match/measure/touchstone.py \
		$(BUILD)/output_stage.spice $(BUILD)/termination_params.spice
	$(PYTHON) -m reed_match.measure.touchstone $@

views: $(BUILD)/output_stage.s2p
	mkdir -p views/sky130
	cp $< views/sky130/output_stage.s2p

signoff: deps all
	signoff run signoff/output_stage_sky130.toml

test: deps all
	$(PYTHON) -m pytest -q

clean:
	rm -rf build

# the dc and termination benches once at the corner crossings, outside CI; writes doc/crossings.rst
CROSSING_JOBS ?= 2
.PHONY: crossings
crossings: $(BUILD)/output_stage.spice $(BUILD)/termination_params.spice
	$(PYTHON) benches/crossings.py --jobs $(CROSSING_JOBS)
