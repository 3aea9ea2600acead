export DESIGN_NAME = squelch_seq
export DESIGN_NICKNAME = squelch_seq
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(DESIGN_CONFIG))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# NETLIST
# The netlist of make seq, which the pd bench also simulates, so synthesis is skipped here.
export SYNTH_NETLIST_FILES = $(SEQ_NETLIST)
export SDC_FILE = $(FLOW_DIR)squelch_seq.sdc

# TIMING CORNERS
# The slow library is the cold one, because sky130_fd_sc_hd is slower cold at 1.60 V. The kit
# has no 1.98 V library, so the fast corner is 1.95 V at 100 C and the hold margin covers the
# difference.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl
