# es_ctrl in the ORFS asap7 flow
# Run by flow/flow.sh, which passes this file as DESIGN_CONFIG.

export PLATFORM        = asap7
export DESIGN_NAME     = es_ctrl
export DESIGN_NICKNAME = es_ctrl

# The logic is on the analog blocks' low-threshold devices
export ASAP7_USE_VT = LVT

# sources
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/es_regs_pkg.sv \
    $(filter-out %/es_regs_pkg.sv %/es_mash_cosim.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# corners
# Synthesis maps at the slow corner; placement, the tree and routing repair at both.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# Hold repair aims 20 ps past zero
export HOLD_SLACK_MARGIN = 20

# floorplan
# Spread cells: the router needs a quarter less time than at 45 % with a density of 0.6.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45
