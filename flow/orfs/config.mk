export DESIGN_NAME = sar_ctrl
export PLATFORM    = sky130hd

ORFS_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
REPOSITORY_DIR  := $(abspath $(ORFS_CONFIG_DIR)/../..)
CELL_LIBRARY    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SYNTHESIS
export VERILOG_FILES         = $(REPOSITORY_DIR)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND    = slang
export SYNTH_CANONICALIZE_TCL = $(ORFS_CONFIG_DIR)/keep_phases.tcl

# CONSTRAINTS
export SDC_FILE          = $(ORFS_CONFIG_DIR)/constraint.sdc
export SAR_CTRL_SDC_FILE = $(SDC_FILE)

# TIMING CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40

# TIMING REPAIR
# The input and output delays count from the built tree, so timing is
# repaired after the SDC is read again in the post-CTS hook.
export HOLD_SLACK_MARGIN      = 0.25
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ORFS_CONFIG_DIR)/post_cts.tcl

# ROUTING
export OR_SEED = 1
