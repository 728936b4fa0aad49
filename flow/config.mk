# gurnard_ctrl on the asap7 platform of OpenROAD-flow-scripts
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM = asap7
export DESIGN_NAME = gurnard_ctrl
export VERILOG_FILES = $(filter-out %/gurnard_cosim.sv,$(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv)))
export SDC_FILE = $(FLOW_DIR)/gurnard_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# low-threshold cells, as in the analog top
export ASAP7_USE_VT = LVT

# synthesis on the slow library, repair at both ends
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# tree leaves within the SDC's fanout limit of 16
export CTS_CLUSTER_SIZE = 16
