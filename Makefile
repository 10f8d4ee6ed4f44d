# dancap_sizer build

SIZER := bin/dancap_sizer
BUILD := build

.PHONY: all size netlist layout signoff test unit lock views crossings clean

all: signoff

size: $(BUILD)/sizing/tco_scr.tcl

$(BUILD)/sizing/tco_scr.tcl: design/tco.tcl $(wildcard lib/dancap/*.tcl)
	@echo "stage: tables and sizing"
	tclsh $(SIZER) size

netlist: $(BUILD)/netlist/tco_scr.spice

$(BUILD)/netlist/tco_scr.spice: $(BUILD)/sizing/tco_scr.tcl lib/dancap/netlist.tcl
	@echo "stage: netlist"
	tclsh $(SIZER) netlist

layout: $(BUILD)/layout/tco_scr.mag

$(BUILD)/layout/tco_scr.mag: $(BUILD)/sizing/tco_scr.tcl lib/dancap/layout.tcl
	@echo "stage: layout"
	tclsh $(SIZER) layout

signoff: netlist layout
	@echo "stage: signoff"
	signoff run signoff/tco.toml

# Run the SCR bench at the crossing corners, outside CI
crossings: netlist layout
	signoff extract signoff/tco.toml tco_scr
	tclsh $(SIZER) crossings

unit:
	@echo "stage: unit tests"
	tclsh tests/all.tcl

test: unit
	$(MAKE) all

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Copy the built abstracts into the committed views
views: layout
	mkdir -p lef
	cp $(BUILD)/lef/tco_scr.lef lef/tco_scr.lef

clean:
	rm -rf $(BUILD)
