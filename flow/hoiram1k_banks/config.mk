# Hoiram 1-kbit bank block on sky130hd

HOIRAM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
HOIRAM_ROOT := $(abspath $(HOIRAM_FLOW)/../..)
HOIRAM_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hoiram1k_banks
export PLATFORM = sky130hd
export NUM_CORES = 1

# Design
export VERILOG_FILES = $(HOIRAM_ROOT)/rtl/hoiram1k_banks.sv $(HOIRAM_ROOT)/rtl/hoiram1k_bank_ctrl.sv \
	$(HOIRAM_ROOT)/rtl/hoiram1k_bank_iso.sv $(HOIRAM_ROOT)/rtl/hoiram1k_dout_mux.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HOIRAM_FLOW)/constraint.sdc

# Corners: the kit's slowest and fastest standard-cell Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HOIRAM_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(HOIRAM_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 120 120
export CORE_AREA = 10 10 110 110
export PLACE_DENSITY = 0.35

# Port buffers of a plain buffer rather than the delay cell that buffer_ports picks
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Timing repair with the port constraints read again once the tree is built
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HOIRAM_ROOT)/flow/post_cts.tcl
export HOIRAM_SDC = $(HOIRAM_FLOW)/constraint.sdc
