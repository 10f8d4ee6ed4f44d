# dancap_sizer build

SIZER := tclsh bin/dancap_sizer
BUILD := build
CELLS := tco_scr tco_rref tco_cfb tco_vref tco_bias tco_buf tco_bal tco_vco tco_int tco_core
LIB := $(wildcard lib/dancap/*.tcl lib/dancap/cell/*.tcl lib/dancap/model/*.tcl)

.PHONY: all digital size netlist layout signoff test unit lock views crossings clean

all: signoff

size: $(CELLS:%=$(BUILD)/sizing/%.tcl)

$(BUILD)/sizing/%.tcl: design/tco.tcl $(LIB)
	@echo "stage: size $*"
	$(SIZER) size $*

# Size each cell after the cells whose sizing it reads
BLOCKS := tco_scr tco_rref tco_cfb tco_vref tco_bias tco_buf
$(BUILD)/sizing/tco_rref.tcl: $(BUILD)/sizing/tco_scr.tcl
$(BUILD)/sizing/tco_cfb.tcl: $(BUILD)/sizing/tco_scr.tcl $(BUILD)/sizing/tco_rref.tcl
$(BUILD)/sizing/tco_buf.tcl: $(BUILD)/sizing/tco_bias.tcl
$(BUILD)/sizing/tco_int.tcl: $(BUILD)/sizing/tco_rref.tcl $(BUILD)/sizing/tco_vco.tcl
$(BUILD)/sizing/tco_bal.tcl: $(BLOCKS:%=$(BUILD)/sizing/%.tcl)
$(BUILD)/layout/tco_bal.mag: $(BLOCKS:%=$(BUILD)/layout/%.mag)
CORE := tco_bal tco_int tco_vco tco_bias
$(BUILD)/sizing/tco_core.tcl: $(CORE:%=$(BUILD)/sizing/%.tcl)
$(BUILD)/layout/tco_core.mag: $(CORE:%=$(BUILD)/layout/%.mag)

# Build the modulators' d_cosim library, kept under a hash of the Verilog
digital:
	@echo "stage: digital"
	$(SIZER) digital

netlist: $(CELLS:%=$(BUILD)/netlist/%.spice)

$(BUILD)/netlist/%.spice: $(BUILD)/sizing/%.tcl
	@echo "stage: netlist $*"
	$(SIZER) netlist $*

layout: $(CELLS:%=$(BUILD)/layout/%.mag)

$(BUILD)/layout/%.mag: $(BUILD)/sizing/%.tcl
	@echo "stage: layout $*"
	$(SIZER) layout $*

# The balance bench's model takes the fine legs' switching charge from tco_rref as extracted
signoff: digital netlist layout
	@echo "stage: extract tco_rref"
	signoff extract signoff/tco.toml tco_rref
	@echo "stage: signoff"
	signoff run signoff/tco.toml

# Run each cell's bench at the crossing corners, outside CI
crossings: netlist layout
	signoff extract signoff/tco.toml $(CELLS)
	$(SIZER) crossings

# Some unit tests read the real sizing of the SCR and the paths, so the cells are sized first
unit: size
	@echo "stage: unit tests"
	tclsh tests/all.tcl

test: unit
	$(MAKE) all

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Copy the built abstracts into the committed views
views: layout
	mkdir -p lef
	cp $(CELLS:%=$(BUILD)/lef/%.lef) lef/

clean:
	rm -rf $(BUILD)
