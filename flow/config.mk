# ------------------------------------------------------------------
# config.mk                stock flow settings of the test logic
# ------------------------------------------------------------------

export DESIGN_NAME        = wr_test_logic
export DESIGN_NICKNAME    = wr_test_logic
export PLATFORM           = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ==================================================================
# Sources and synthesis
# ==================================================================

export VERILOG_FILES      = $(RTL_DIR)/wr_test_logic.sv $(RTL_DIR)/wr_test_front.sv $(RTL_DIR)/wr_test_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/wr_test_logic.sdc
export WR_TEST_LOGIC_SDC  = $(FLOW_DIR)/wr_test_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's adder map made the count's incrementer a ripple of half
# adders, 0.25 ns too slow for a 160 MHz DIV4 at the slow corner.
export ADDER_MAP_FILE    :=

# ==================================================================
# Corners and timing repair
# ==================================================================

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ==================================================================
# Floorplan
# ==================================================================

# 46 rows of 271 sites; rows 3 to 42 take the tap rows at the left edge
export DIE_AREA           = 0 0 130.18 130.56
export CORE_AREA          = 2.76 2.72 127.42 127.84
export PLACE_DENSITY      = 0.6

export PRE_FLOORPLAN_TCL  = $(FLOW_DIR)/front_keep.tcl
export IO_CONSTRAINTS     = $(FLOW_DIR)/front_pins.tcl
export PRE_PDN_TCL        = $(FLOW_DIR)/front_release.tcl
export POST_PDN_TCL       = $(FLOW_DIR)/front_place.tcl
