# Settings that every Hoiram logic block shares on sky130hd. A design's
# config.mk sets HOIRAM_FLOW, HOIRAM_ROOT, DESIGN_NAME, VERILOG_FILES and
# its floorplan, then includes this file.

HOIRAM_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd

# One thread: the router's pin access spends more CPU time with two
export NUM_CORES = 1

# Design, read by the same front end as the macro netlist
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HOIRAM_FLOW)/constraint.sdc

# Corners: the kit's slowest and fastest standard-cell Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HOIRAM_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(HOIRAM_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export PLACE_DENSITY = 0.35

# Port buffers. Left to itself, buffer_ports picks a delay cell
# (clkdlybuf4s50_1), which adds 4 ns to each pin at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Timing repair with the port constraints read again once the tree is built
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HOIRAM_ROOT)/flow/post_cts.tcl
export HOIRAM_SDC = $(HOIRAM_FLOW)/constraint.sdc
