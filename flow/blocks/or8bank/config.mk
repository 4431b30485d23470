# OR8 bank on urow333_site (issue 7, part 2).  Run by `make block`.
export PLATFORM = urow333
export DESIGN_NAME = or8bank
BLOCK_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(BLOCK_DIR)/or8bank.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc
export CORE_UTILIZATION = 40
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55
