# Leeward-Bias build

PYTHON ?= python3
XSCHEM ?= xschem
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD = build

# top_is_subckt makes the netlist a .subckt, with the ports in the order of the leaf's .sym.
# The undo buffer stays in memory and the kit's viewer TCP port is off, because parallel
# runs would share them.
XSCHEM_TCL = set undo_type memory; set top_is_subckt 1; set bespice_listen_port {}; append XSCHEM_LIBRARY_PATH :$(abspath xschem)
XSCHEM_FLAGS = -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)'

# the steering cells are parts of the bank, netlisted inside it
PARTS := leeward_steer_src leeward_steer_snk
LEAVES := $(filter-out $(PARTS),$(basename $(notdir $(wildcard xschem/*.sch))))
NETLISTS := $(LEAVES:%=$(BUILD)/%.spice)

.PHONY: all netlist schematics model sim test clean
.DELETE_ON_ERROR:

all: netlist model

netlist: $(NETLISTS)

# the resistor strings of leeward_rref and leeward_divider are typed out, every other leaf is drawn
schematics:
	$(PYTHON) xschem/rref_string.py
	$(PYTHON) xschem/divider_string.py

$(BUILD)/leeward_bank.spice: $(PARTS:%=xschem/%.sch) $(PARTS:%=xschem/%.sym)

# Without X, xschem writes undriven nets only to its --log file (and exits 10). It exits 0
# when a symbol is missing, so the netlist is searched for that warning.
$(BUILD)/%.spice: xschem/%.sch xschem/%.sym
	@test -f $(XSCHEMRC) || { echo "no xschemrc at $(XSCHEMRC), is PDK_ROOT set?"; exit 1; }
	@mkdir -p $(BUILD) "$$HOME/.xschem"
	@echo "netlist $@"
	@$(XSCHEM) $(XSCHEM_FLAGS) --log $(abspath $(BUILD))/$*.log -o $(abspath $(BUILD)) -N $*.spice $< \
		> $(BUILD)/$*.out 2>&1 || { cat $(BUILD)/$*.out $(BUILD)/$*.log; exit 1; }
	@! grep -H 'IS MISSING' $@
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# Verilog-A model, loaded by the sign-off configuration and the model bench
model: $(BUILD)/leeward_bias.osdi

$(BUILD)/leeward_bias.osdi: model/leeward_bias.va
	@mkdir -p $(BUILD)
	openvaf $< -o $@

# eight output currents at tt after trim
sim: netlist
	$(PYTHON) -m leeward.bench accuracy --corner tt

# unit tests, then every sign-off configuration, then what is still open
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlist layout model
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

# Layouts, each drawn by a Magic script from the kit's own devices. The top
# cell leeward_bias reads the leaves' GDS.
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/leeward_*.tcl)))
LEAF_LAYOUTS := $(filter-out leeward_bias,$(DRAWN))

.PHONY: layout
layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/leeward_bias.gds: $(LEAF_LAYOUTS:%=$(BUILD)/layout/%.gds)

# The top-level script also writes the LEF and the extraction of its own
# wiring, from which the wire loads of spice/leeward_loads.spice are made
layout: $(BUILD)/layout/leeward_loads.spice

$(BUILD)/layout/leeward_loads.spice: $(BUILD)/layout/leeward_bias.gds leeward/loads.py
	$(PYTHON) -m leeward.loads $(BUILD)/layout/leeward_wiring.spice $@

.PHONY: loads
loads: $(BUILD)/layout/leeward_loads.spice
	cp $< spice/leeward_loads.spice

$(BUILD)/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(BUILD)/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > $(BUILD)/layout/$*.log 2>&1
	@test -f $@ || { tail -20 $(BUILD)/layout/$*.log; exit 1; }
	@grep -E '^(placing|drawing|writing|magic drc: [0-9])' $(BUILD)/layout/$*.log

# extracted netlists of the drawn leaves in build/extracted/, for runs outside sign-off
.PHONY: extract
extract: netlist layout
	@for leaf in $(LEAF_LAYOUTS); do signoff extract signoff/$$leaf.toml || exit 1; done

# datasheet plots from standalone bench runs on the extracted bank, and the layout plot
.PHONY: plots
plots: netlist layout model extract
	$(PYTHON) -m leeward.plots --jobs 6
	$(PYTHON_EXE) layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/layout/leeward_bias.gds doc/leeward_bias_layout.png

# each row's bench once at the crossings of the ranges, outside CI; writes doc/crossings.md
.PHONY: crossings
crossings: netlist layout extract
	$(PYTHON) -m leeward.crossings --jobs 4
