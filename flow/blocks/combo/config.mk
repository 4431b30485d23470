# Combinational block (issue 7): inv, buf, conb only, so that it needs no
# clocked Liberty.  Run by `make block`.
export PLATFORM = urow333
export DESIGN_NAME = combo
BLOCK_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(BLOCK_DIR)/combo.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.45
