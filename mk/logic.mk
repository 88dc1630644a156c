# glosar SAR logic targets

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
LOGIC_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_RTL := rtl/glosar_sar.sv

.PHONY: synth logic-test

# Compile the co-simulation image for d_cosim
build/glosar_sar_cosim.vvp: rtl/glosar_sar_cosim.sv $(LOGIC_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/glosar_sar_cosim.sv $(LOGIC_RTL)

# Synthesize and convert to a SPICE subcircuit
# The liberty file is linked into build/synth because the Yosys script cannot read $(PDK_ROOT).
synth: build/synth/glosar_sar_gates.spice

build/synth/glosar_sar.v: synth/glosar_sar.ys $(LOGIC_RTL)
	mkdir -p $(@D)
	ln -sf $(LOGIC_LIBERTY) build/synth/sky130_fd_sc_hd__tt_025C_1v80.lib
	TMPDIR=/tmp yosys -q -l build/synth/glosar_sar.log -s synth/glosar_sar.ys
	awk '/Printing statistics/ { block = "" } { block = block $$0 "\n" } /Chip area/ { last = block } END { printf "%s", last }' build/synth/glosar_sar.log

build/synth/glosar_sar_gates.spice: build/synth/glosar_sar.v scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py --kit $(LOGIC_KIT_SPICE) $< $@

# Run the self-checking logic bench and the reset test
logic-test:
	$(PYTHON) -m glosar.logic_bench
