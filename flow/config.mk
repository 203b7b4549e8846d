# ============================================================================
# config.mk  OpenROAD flow settings for the phase generator
# ============================================================================

export DESIGN_NAME     = phase_gen
export DESIGN_NICKNAME = phase_gen
export PLATFORM        = ihp-sg13g2

# The gate netlist from rtl/synth.ys is laid out as it is, so the flow times the
# same cells that the transistor runs simulate.
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/logic/phase_gen.v
export VERILOG_FILES       = $(PROJECT_ROOT)/build/logic/phase_gen.v
export SDC_FILE            = $(PROJECT_ROOT)/flow/phase_gen.sdc

# Corners
export CORNERS = slow fast

# Floorplan and placement
# The stock grid's TopMetal1 straps need a core about 100 um wide, far more
# than the cells need.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY     = 0.60

# The gap delay cells are buffers to the resizer, and remove_buffers would take
# them out. Timing-driven placement calls it, so it is turned off, and run.sh
# counts the delay cells in the final netlist.
export GPL_TIMING_DRIVEN  = 0
export REMOVE_ABC_BUFFERS = 0

# Clock tree and repair
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT   = 100

export USE_FILL = 1
