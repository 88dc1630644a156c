# glosar_sar on sky130hd, stock OpenROAD flow

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = glosar_sar
export DESIGN_NICKNAME = glosar_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/glosar_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/glosar_sar.sdc

# Timing corners
# Slow is ss at 1.60 V and -40 C, the kit's file nearest ss_cold (1.62 V, -40 C). Fast is ff at
# 1.95 V and -40 C, the faster of the kit's two 1.95 V files, so hold is judged where it is worst.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/corner_slack.tcl

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Buffer the ports with buf_2
# Left to itself the flow picks the delay buffer clkdlybuf4s15_1, which gives slow edges on
# cmpclk and on the DAC controls.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Clock tree of small buffers
# The clock runs at 8 MHz, so the default clkbuf_16 tree buys nothing but current.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

# Routing with a fixed seed
export OR_SEED = 1
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
