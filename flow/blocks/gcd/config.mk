# The flow's gcd ($FLOW_HOME/designs/src/gcd/gcd.v, unchanged) on urow333
# cells only (issue 15).  The ORFS settings of the flow's sky130hs gcd
# (designs/sky130hs/gcd/config.mk), the same as flow/blocks/gcd_hs; one SDC
# for both.  Run by `make block` (src/urowlift/block.py).
export PLATFORM = urow333
export DESIGN_NAME = gcd
BLOCK_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_HOME)/designs/src/gcd/gcd.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc
export ABC_AREA = 1
# Adders degrade GCD (the flow's own note)
export ADDER_MAP_FILE :=
export CORE_UTILIZATION = 50
export PLACE_DENSITY_LB_ADDON = 0.1
export TNS_END_PERCENT = 100
export EQUIVALENCE_CHECK ?= 0
# the flow repairs hold with the tt Liberty only; this margin covers the ff corner
# (as allcells does for ss)
export HOLD_SLACK_MARGIN = 0.15
