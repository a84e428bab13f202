# -----------------------------------------------------------------------------
# config.mk    Trim register on sky130hd, stock flow settings
# -----------------------------------------------------------------------------

FLOW_DIR     := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/../..)
CELL_LIBS    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design --------------------------------------------------------------------
export DESIGN_NAME        = trim_reg
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/trim_reg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE before the clock tree step, so the post-tree hook
# reads the path under this name.
export TRIM_REG_SDC       = $(FLOW_DIR)/constraint.sdc

# ---- floorplan -----------------------------------------------------------------
# Fixed die for ten cells and their buffers. The core edge sits on the
# unithd grid and leaves room for the met4 and met5 straps of the stock grid.
export DIE_AREA           = 0 0 50 50
export CORE_AREA          = 5.52 5.44 44.62 43.52

# ---- corners -------------------------------------------------------------------
# Repair sees the slow and the fast corner, not the typical one alone.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---- timing repair after the tree ----------------------------------------------
# Port delays count from the mean clock arrival, known only once the tree is
# built, so the stock repair in the tree step is replaced by the hook.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ---- legalisation --------------------------------------------------------------
# conb_1 beside some cells breaks npc.2, so it is padded before each
# legalisation.
export PRE_DETAIL_PLACE_TCL   = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL            = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(FLOW_DIR)/padding.tcl

# ---- routing -------------------------------------------------------------------
export OR_SEED                = 42
