# Block that places every urow333 cell at least once (issue 7, part 3; issue 15).
# Run by `make block` (src/urowlift/block.py); PLATFORM_DIR and WORK_HOME are set there.
export PLATFORM = urow333
export DESIGN_NAME = allcells
BLOCK_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
# written by urowlift.allcells from allcells.v.in and the cell list (block.py)
export VERILOG_FILES = $(WORK_HOME)/allcells.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc
# the core grows with the library (every new cell adds an instance)
export CORE_UTILIZATION = 35
export CORE_MARGIN = 5
export PLACE_DENSITY = 0.45
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
# the flow repairs hold on the tt Liberty only; this margin covers the ss corner
# (without it the input-to-latch path d[7] -> dlxtn_1 missed hold at ss by 86 ps)
export HOLD_SLACK_MARGIN = 0.2
