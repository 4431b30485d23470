# Comparison build (issue 7): the OR8 bank from the kit's hs cells on the
# flow's sky130hs platform, same SDC and core utilisation as or8bank.
# Routed and timed only (`make block-compare`); not signed off, not in CI.
export PLATFORM = sky130hs
export DESIGN_NAME = or8bank
export DESIGN_NICKNAME = or8bank_hs
BLOCK_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(BLOCK_DIR)/or8bank_hs.v
export SDC_FILE = $(BLOCK_DIR)/../or8bank/constraint.sdc
export CORE_UTILIZATION = 40
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55
# the explicit instances are kept as in or8bank
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/../../platform/keep_instances.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/../../platform/release_instances.tcl
