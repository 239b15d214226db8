# ---------------------------------------------------------------------------
# config.mk -- ORFS configuration of the band search on sky130hd
# ---------------------------------------------------------------------------

FLOW_DIR                                  := $(dir $(abspath $(DESIGN_CONFIG)))
PDK_ROOT                                  ?= /opt/pdk
LIBERTY_DIR                               =  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- Design ----------------------------------------------------------------

export DESIGN_NAME                        =  ditlok_bandcal
export DESIGN_NICKNAME                    =  ditlok_bandcal
export PLATFORM                           =  sky130hd
export VERILOG_FILES                      =  $(FLOW_DIR)ditlok_bandcal.sv
export SDC_FILE                           =  $(FLOW_DIR)ditlok_bandcal.sdc
export SYNTH_HDL_FRONTEND                 =  slang

# ---- Corners ---------------------------------------------------------------

export CORNERS                            =  slow fast
export SLOW_LIB_FILES                     =  $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES                     =  $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- Floorplan -------------------------------------------------------------

export DIE_AREA                           =  0 0 100 100
export CORE_AREA                          =  10 10 90 90
export PLACE_DENSITY                      =  0.50

# A site either side of every cell keeps conb_1 clear of rule npc.2 at each
# legalisation, at little cost in a block this small.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT =  1

# ---- Timing repair ---------------------------------------------------------

# The flow repairs after the tree in flow.tcl, which reads the SDC again
# there. SDC_FILE is unset by then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING             =  1
export POST_CTS_TCL                       =  $(FLOW_DIR)flow.tcl
export BANDCAL_SDC                        =  $(SDC_FILE)
export HOLD_SLACK_MARGIN                  =  0.10
export SETUP_SLACK_MARGIN                 =  0.10

# ---- Run -------------------------------------------------------------------

export NUM_CORES                          =  2
export OR_SEED                            =  7
