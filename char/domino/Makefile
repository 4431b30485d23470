# Domino OR8 benches on the extracted netlists (run from the repo root:
#   make -C char/domino            every domino cell that has been extracted
#   make -C char/domino table      the keeper-margin table (table.py; docs/domino.md)
#   make -C char/domino slow       every *_1 cell evaluates over the characteriser's slow
#                                  input edges and loads at ss (bench.py slow, both rows)
#   make -C char/domino delay      the iso-delay check of the *_1 cells (fails outside
#                                  TARGET_PS +- 3 %, bench.py) and the fast drives' speed
#                                  target (the mission's 60 ps on urow333 at 10 fF)
# The extracted netlists come from the main flow: make lvs (build/urow272/ext/,
# LIB=urow333 for build/urow333/ext/).
ROOT  := $(abspath ../..)
PY    := $(ROOT)/.venv/bin/python
CELLS := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard $(ROOT)/cells/urow272/dom*/*.tcl)))))
# the iso-delay family: drive 1; higher drives are sized for speed at 10 fF
ISO   := $(filter %_1,$(CELLS))
FAST  := $(filter-out %_1,$(filter domor8_%,$(CELLS)))
OUT   := $(ROOT)/build/urow272/char
OUT3  := $(ROOT)/build/urow333/char

.PHONY: all delay table slow
all: $(CELLS:%=$(OUT)/%.all) $(FAST:%=$(OUT3)/%.delay.txt)
delay: $(ISO:%=$(OUT)/%.delay.txt) $(FAST:%=$(OUT3)/%.delay.txt)

$(OUT)/%.all: $(ROOT)/build/urow272/ext/urow272__%.spice
	cd $(ROOT) && $(PY) char/domino/bench.py all $* && touch $@

$(OUT)/%.delay.txt: $(ROOT)/build/urow272/ext/urow272__%.spice
	cd $(ROOT) && $(PY) char/domino/bench.py delay $*

$(OUT3)/%.delay.txt: $(ROOT)/build/urow333/ext/urow333__%.spice
	cd $(ROOT) && $(PY) char/domino/bench.py delay $* --lib urow333 --cload 10 --max 60

table:
	cd $(ROOT) && $(PY) char/domino/table.py

slow:
	cd $(ROOT) && for c in $(ISO); do for l in urow272 urow333; do \
	  $(PY) char/domino/bench.py slow $$c --lib $$l --corner ss || exit 1; done; done
