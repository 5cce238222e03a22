export DESIGN_NAME = eisfir_seq
export DESIGN_NICKNAME = eisfir_seq
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export SEQUENCER_RTL ?= $(abspath $(FLOW_DIR)/../rtl)

# sources
export VERILOG_FILES = $(SEQUENCER_RTL)/eisfir_seq.sv
export VERILOG_INCLUDE_DIRS = $(SEQUENCER_RTL)
export SYNTH_HDL_FRONTEND = slang

# Without the map, the register of pd (reset to 1) becomes a reset flip-flop and an inverter.
export DFF_MAP_FILE = $(FLOW_DIR)/dff_map.v

# constraints
# The flow erases SDC_FILE before clock tree synthesis, so the post-tree repair reads it under a name of its own.
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SEQUENCER_SDC = $(FLOW_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 190 190
export CORE_AREA = 20 20 170 170
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree too. Leaves are clustered by 8, and a buffer every
# 50 um keeps the root within 8 (at 100 um it drove 16 branches).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Decap cells break rule M1.b in the kit's deck, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
