# The flow's gcd on the kit's hs cells and the flow's sky130hs platform: the
# reference for flow/blocks/gcd (issue 15).  gcd.v unchanged from the flow;
# the ORFS settings of designs/sky130hs/gcd/config.mk, which gcd (urow333)
# uses too; the SDC of flow/blocks/gcd.  Routed and timed only (make
# block-compare, bench/min_period.py); not signed off, not in CI.
export PLATFORM = sky130hs
export DESIGN_NAME = gcd
export DESIGN_NICKNAME = gcd_hs
BLOCK_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_HOME)/designs/src/gcd/gcd.v
export SDC_FILE = $(BLOCK_DIR)/../gcd/constraint.sdc
export ABC_AREA = 1
# Adders degrade GCD (the flow's own note)
export ADDER_MAP_FILE :=
export CORE_UTILIZATION = 50
export PLACE_DENSITY_LB_ADDON = 0.1
export TNS_END_PERCENT = 100
export EQUIVALENCE_CHECK ?= 0
