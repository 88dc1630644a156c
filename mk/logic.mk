# glosar SAR logic targets

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
LOGIC_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_RTL := rtl/glosar_sar.sv
FLOW_SOURCES := flow/run_flow.sh flow/config.mk flow/glosar_sar.sdc flow/corner_slack.tcl
ROUTED_CDL := build/flow/results/sky130hd/glosar_sar/base/6_final.cdl

.PHONY: synth routed logic-test

# Compile the co-simulation image for d_cosim
build/glosar_sar_cosim.vvp: rtl/glosar_sar_cosim.sv $(LOGIC_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/glosar_sar_cosim.sv $(LOGIC_RTL)

# Synthesize
# The liberty file is linked into build/synth because the Yosys script cannot read $(PDK_ROOT).
synth: build/synth/glosar_sar.v

build/synth/glosar_sar.v: synth/glosar_sar.ys $(LOGIC_RTL)
	mkdir -p $(@D)
	ln -sf $(LOGIC_LIBERTY) build/synth/sky130_fd_sc_hd__tt_025C_1v80.lib
	TMPDIR=/tmp yosys -q -l build/synth/glosar_sar.log -s synth/glosar_sar.ys
	awk '/Printing statistics/ { block = "" } { block = block $$0 "\n" } /Chip area/ { last = block } END { printf "%s", last }' build/synth/glosar_sar.log

# Place and route, and write the routed netlist for the current bench
# Start the flow from an empty folder, so that a change to its configuration reruns every step.
routed: build/routed/glosar_sar.spice

build/routed/glosar_sar.spice: $(LOGIC_RTL) $(FLOW_SOURCES) benches/current.sp glosar/routed_ports.py
	rm -rf build/flow
	flow/run_flow.sh build/flow
	$(PYTHON) -m glosar.flow_reports build/flow
	$(PYTHON) -m glosar.routed_ports $(ROUTED_CDL) benches/current.sp
	mkdir -p $(@D)
	cp $(ROUTED_CDL) $@

# Run the SAR sequence testbench
logic-test:
	$(PYTHON) -m pytest -q tests/test_sar_sequence.py
