STDCELL_DIR ?= $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
SELECTOR_LIBERTY := $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE ?= $(STDCELL_DIR)/spice/sg13g2_stdcell.spice

.PHONY: selector

all: selector

selector: build/selector/selector.spice

# abc writes its scratch files under TMPDIR
build/selector/selector.json: rtl/selector.sv synth/selector.tcl
	@mkdir -p $(dir $@)
	TMPDIR=/tmp LIBERTY=$(SELECTOR_LIBERTY) NETLIST=$@ VERILOG=build/selector/selector.v \
	  REPORT=build/selector/cells.txt yosys -q -l build/selector/yosys.log -c synth/selector.tcl

build/selector/selector.spice: build/selector/selector.json tools/stdcell_spice.py
	$(PYTHON) tools/stdcell_spice.py --top selector --power VDDL --ground VSS $< $(STDCELL_SPICE) $@
