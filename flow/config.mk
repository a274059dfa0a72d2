FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = kenola_align
export DESIGN_NICKNAME = kenola_align
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/kenola_align.sv
export SDC_FILE = $(FLOW_DIR)/kenola_align.sdc
export KENOLA_SDC = $(FLOW_DIR)/kenola_align.sdc

# hard-mapped full adders keep the flash count at the head of a carry chain, so the half
# cycle from the flash capture to d is left to ABC as plain logic.
export ADDER_MAP_FILE :=

export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60

# both corners repaired, with hold margin
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.10
export SETUP_SLACK_MARGIN = 0.10

# the SDC is read again once the tree is built, then timing is repaired
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
