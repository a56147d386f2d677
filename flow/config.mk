export PLATFORM    = asap7
export DESIGN_NAME = pll_top

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D KIT_CLOCK_GATE

# The kit's adder map puts its one half adder, HAxp5, on counts and adds, and repair cannot size
# it up; on the TDC word's path into D it drove 4.9 fF at a 202 ps slew. Adders are left to abc.
export ADDER_MAP_FILE =

# CORNERS
# Synthesis maps at the slow library, the flow then repairs and times both ends.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# REPAIR
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0
export OR_SEED            = 1

# REPORTS
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/final_checks.tcl
