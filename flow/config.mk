# ============================================================================
# config.mk  stock-flow settings of cedstore_ctrl on sky130hd
# ============================================================================

export DESIGN_NAME     = cedstore_ctrl
export DESIGN_NICKNAME = cedstore_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(CEDSTORE_ROOT)/rtl/cedstore_ctrl.sv
export SDC_FILE      = $(CEDSTORE_ROOT)/flow/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The logic runs from the 1.40-1.85 V rail over 0-70 C. At 1.40 V the kit's
# slow cells are slower cold on rising edges and hot on falling ones, so
# neither slow library at 1.40 V bounds both. ss at -40 C and 1.28 V is
# slower than either on both edges. ff at -40 C and 1.95 V is the fastest
# library at or above the 1.85 V rail top, and its falling edges are the
# fastest of the kit. Its rising edges are 8 % slower than ff at 100 C and
# 1.95 V, which the 0.1 V above the rail covers against 70 C and 1.85 V.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------

# a 40 um core square, the least that holds a strap pair of each upper grid layer
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.30

# The logic's leakage is budgeted at 0.1 nA, and nothing here is fast, so
# synthesis maps for area, ports keep no buffers, and the clock tree takes the
# smallest clock buffer with no dummy loads.
export ABC_AREA          = 1
export DONT_BUFFER_PORTS = 1
export CTS_ARGS          = -buf_list sky130_fd_sc_hd__clkbuf_1 -root_buf sky130_fd_sc_hd__clkbuf_1 \
                           -dont_use_dummy_load -repair_clock_nets

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0
export TNS_END_PERCENT    = 100

export NUM_CORES = 2
