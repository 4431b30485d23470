# Domino OR8 benches on the extracted netlists (run from the repo root:
#   make -C char/domino            every domino cell that has been extracted
#   make -C char/domino delay      the iso-delay check only (fails outside TARGET_PS +- 3 %, bench.py)
# The extracted netlists come from the main flow: make lvs (build/urow272/ext/).
ROOT  := $(abspath ../..)
PY    := $(ROOT)/.venv/bin/python
CELLS := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard $(ROOT)/cells/urow272/domor8_*/*.tcl)))))
OUT   := $(ROOT)/build/urow272/char

.PHONY: all delay
all: $(CELLS:%=$(OUT)/%.all)
delay: $(CELLS:%=$(OUT)/%.delay.txt)

$(OUT)/%.all: $(ROOT)/build/urow272/ext/urow272__%.spice
	cd $(ROOT) && $(PY) char/domino/bench.py all $* && touch $@

$(OUT)/%.delay.txt: $(ROOT)/build/urow272/ext/urow272__%.spice
	cd $(ROOT) && $(PY) char/domino/bench.py delay $*
