# ============================================================================
# config.mk  -  sequencer in the OpenROAD flow, sky130hd
# ============================================================================
export DESIGN_NAME        = sequencer
export PLATFORM           = sky130hd

FLOW_DIR                 := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Corners
LIB_DIR                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA           = 0 0 40 40
export CORE_AREA          = 2.76 2.72 37.26 37.28
export PLACE_DENSITY      = 0.50

# Clock tree
# The tree is built without dummy loads. The final report's layout images
# otherwise stop on a dummy load's open output and the report never ends.
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# Repair
# The flow repairs with nominal wire RC, and the report times maximum and
# minimum RC, so both margins are kept at 0.1 ns.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export NUM_CORES          = 2
