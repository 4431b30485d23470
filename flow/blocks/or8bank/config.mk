# OR8 bank on urow333_site (issue 7, part 2).  Run by `make block`.
export PLATFORM = urow333
export DESIGN_NAME = or8bank
BLOCK_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(BLOCK_DIR)/or8bank.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc
export DIE_AREA = 0 0 100 100
export CORE_AREA = 5 5 95 95
export PLACE_DENSITY = 0.55
