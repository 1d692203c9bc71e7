# ORFS design configuration of the decoder phaser_ctrl on the kit's stock flow (ihp-sg13g2).
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJ_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# run by flow/run.sh: make -C $FLOW_HOME DESIGN_CONFIG=this file WORK_HOME=build/flow
export DESIGN_NAME     = phaser_ctrl
export DESIGN_NICKNAME = phaser_ctrl
export PLATFORM        = ihp-sg13g2

# Two threads for every step, whatever the machine has: the routed result is the same on any
# machine of two cores or more, and the flow took 22 CPU-minutes on two threads against about 30
# on eight, with the same routed block (52,079 vias, worst setup slack 0.80 ns; Design failures,
# "The decoder's flow on every core")
export NUM_CORES       = 2

export VERILOG_FILES        = $(PROJ_DIR)/rtl/phaser_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(PROJ_DIR)/rtl
export SDC_FILE             = $(FLOW_DIR)/phaser_ctrl.sdc
# the same SDC under a name of our own: ORFS unsets SDC_FILE before POST_CTS_TCL runs
export DECODER_SDC          = $(FLOW_DIR)/phaser_ctrl.sdc

# Liberty: the kit's own views (the ones the decoder_flow bench times), both corners repaired; the
# corner settings follow `signoff help closing` (Every kit, ihp-sg13g2)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# Synthesis for area (ABC's area script): the datapath has 100 MHz of slack to spare at both
# corners, and each cell leaks and loads the switched rail
export ABC_AREA = 1

# Floorplan: a small block, the platform's core margin holds the power rings
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Timing repair: hold repaired with a margin over the 5% early derate of the SDC
export HOLD_SLACK_MARGIN = 0.10
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT   = 100
# the SDC is sourced again once the tree is built (clocks propagated), then setup and hold repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree too. The free-running part of the tree
# (clk to the synchroniser flops, the gate latch and the gating AND) toggles in power-down, so it
# gets small buffers, no dummy loads and no delay buffers to balance it against the gated part
# (hold is repaired on the data paths instead, which do not toggle in power-down): CTS_ARGS spells
# out what cts.tcl would build from CTS_CLUSTER_SIZE and CTS_BUF_DISTANCE, plus those three.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -buf_list {sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4} -dont_use_dummy_load \
  -delay_buffer_derate 0 -no_insertion_delay

# Routing: tracks on the cells' grid (0.48 in x, 0.42 in y on Metal1 to Metal5), layer
# adjustment 0.3
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill: no decap cells; placed before detailed routing so that the router checks them
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_route_fill.tcl
