# dancap_sizer build

SIZER := bin/dancap_sizer
BUILD := build

.PHONY: all size netlist layout signoff test unit lock clean

all: signoff

size: $(BUILD)/sizing/tco_scr.tcl

$(BUILD)/sizing/tco_scr.tcl: design/tco.tcl $(wildcard lib/dancap/*.tcl)
	tclsh $(SIZER) size

netlist: $(BUILD)/netlist/tco_scr.spice

$(BUILD)/netlist/tco_scr.spice: $(BUILD)/sizing/tco_scr.tcl lib/dancap/netlist.tcl
	tclsh $(SIZER) netlist

layout: $(BUILD)/layout/tco_scr.mag

$(BUILD)/layout/tco_scr.mag: $(BUILD)/sizing/tco_scr.tcl lib/dancap/layout.tcl
	tclsh $(SIZER) layout

signoff: netlist layout
	signoff run signoff/tco.toml

unit:
	tclsh tests/all.tcl

test: unit
	$(MAKE) all

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
