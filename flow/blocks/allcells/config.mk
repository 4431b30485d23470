# Block that places every urow333 cell at least once (issue 7, part 3).
# Run by `make block` (src/urowlift/block.py); PLATFORM_DIR and WORK_HOME are set there.
export PLATFORM = urow333
export DESIGN_NAME = allcells
BLOCK_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(BLOCK_DIR)/allcells.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75
export PLACE_DENSITY = 0.45
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
# the flow repairs hold on the tt Liberty only; this margin covers the ss corner
# (without it the input-to-latch path d[7] -> dlxtn_1 missed hold at ss by 86 ps)
export HOLD_SLACK_MARGIN = 0.2
