# urowlift: build and sign off the standard-cell libraries.
#
#   make setup      Python venv with the pinned packages
#   make cells      redraw every .mag from its Magic script (cells/<lib>/<cell>/<cell>.tcl)
#   make sch        schematic netlists          build/<lib>/sch/<lib>__<cell>.spice
#   make drc        GDS + Magic full DRC (per cell), then the kit's KLayout deck over all
#                   cells in one run, between taps and in the array
#   make lvs        extraction + netgen LVS     build/<lib>/ext/<lib>__<cell>.spice (with C)
#   make sim        extracted simulation at tt and ss against each cell's Verilog model
#   make xor        KLayout XOR against every kit hd and hs cell
#   make lef        LEF from Magic into lib/<lib>/
#   make retarget   urow272 -> urow333 (build/urow333/cells/), by urowlift retarget
#   make roundtrip  urow333 -> urow272 as build/urow272r, signed off, docs/roundtrip.md
#   make sites      sites of every cell before/after the retarget into docs/retarget.md
#   make signoff    all of the above for every cell of both libraries
#   make lib        Liberty (3 corners), Verilog, flip-flop metastability sweeps and
#                   datasheets from the extracted cells
#   make block      route and sign off the urow333 blocks (docs/block.md; needs signoff, lib)
#   make block-compare  the OR8 bank and gcd from the kit's hs cells on sky130hs (not in check)
#   make min-period the minimum clock period of gcd and gcd_hs (bench/min_period.py; not in check)
#   make check      signoff, lib, block, the test suite, then the unmet table (the README's test command)
#   make unmet      measure every target of rules/targets.yaml; print the table of those not met
#   make release    refuse while that table has a row; else pack lib/ and docs/ into build/release/
#
# Each step leaves build/<lib>/ok/<cell>.<step> only when the cell passes.

LIB    ?= urow272
LIBS   := urow272 urow333
PY     := .venv/bin/python
NPROC  := $(shell nproc)
B      := build/$(LIB)
# urow333 is made by the retargeter from urow272: its cells are build products.
# urow272r is the round trip, urow333 lifted back onto the urow272 row
# (`make roundtrip`): a build-only library on the 2.72 row.
SRC_urow333 := urow272
SRC_urow272r := urow333
ROW_urow272r := urow272
SRCLIB := $(or $(SRC_$(LIB)),$(LIB))
DRAWN  := $(or $(SRC_$(SRCLIB)),$(SRCLIB))
CELLS  := $(sort $(patsubst cells/$(DRAWN)/%/,%,$(dir $(wildcard cells/$(DRAWN)/*/*.tcl))))
CELLDIR := $(if $(SRC_$(LIB)),build/$(LIB)/cells,cells/$(LIB))
SRCDIR := $(if $(SRC_$(SRCLIB)),build/$(SRCLIB)/cells,cells/$(SRCLIB))
ROW    := $(or $(ROW_$(LIB)),$(LIB))
TAP    := tap_1
SIG    := $(PY) -m urowlift.signoff

export PDK_ROOT ?= /opt/pdk

.PHONY: all setup cells sch magic-drc klayout drc lvs sim lef lib xor signoff retarget roundtrip sites before-after block block-compare min-period check test summary unmet release clean
all: signoff

setup: .venv/.done
.venv/.done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e '.[test]'
	touch $@

cells:
	@for c in $(CELLS); do echo "draw $(LIB)__$$c"; flow/draw.sh $(LIB) $$c || exit 1; done

ok = $(B)/ok/$(1).$(2)

# a change to the retargeter remakes every urow333 cell
RETARGET_SRC := src/urowlift/retarget.py src/urowlift/magfile.py src/urowlift/rules.py

ifeq ($(SRCLIB),$(LIB))
define SCH_RULE
$(call ok,$(1),sch): cells/$(LIB)/$(1)/$(1).sch | setup
	@$(SIG) sch --lib $(LIB) --cell $(1) && mkdir -p $$(@D) && touch $$@
$(CELLDIR)/$(1)/$(LIB)__$(1).mag: ;
endef
else
# the retargeter writes the cell's .mag, model and schematic netlist together
define SCH_RULE
$(call ok,$(1),sch): $(SRCDIR)/$(1)/$(SRCLIB)__$(1).mag build/$(SRCLIB)/ok/$(1).sch rules/rows.yaml $(RETARGET_SRC) | setup
	@$(PY) -m urowlift.retarget $(1) --from $(SRCLIB) --to $(ROW) --lib $(LIB) && mkdir -p $$(@D) && touch $$@
$(CELLDIR)/$(1)/$(LIB)__$(1).mag: $(call ok,$(1),sch) ;
endef
endif

define CELL_RULES
$(call SCH_RULE,$(1))
$(call ok,$(1),drc): $(CELLDIR)/$(1)/$(LIB)__$(1).mag $(CELLDIR)/$(TAP)/$(LIB)__$(TAP).mag | setup
	@$(SIG) drc --lib $(LIB) --cell $(1) --tap $(TAP) && mkdir -p $$(@D) && touch $$@
$(call ok,$(1),ext): $(CELLDIR)/$(1)/$(LIB)__$(1).mag | setup
	@$(SIG) ext --lib $(LIB) --cell $(1) && mkdir -p $$(@D) && touch $$@
$(call ok,$(1),lvs): $(call ok,$(1),ext) $(call ok,$(1),sch)
	@$(SIG) lvs --lib $(LIB) --cell $(1) && touch $$@
$(call ok,$(1),sim_tt): $(call ok,$(1),ext)
	@$(PY) -m urowlift.sim --lib $(LIB) --cell $(1) --corner tt --ext $(B)/ext/$(LIB)__$(1).spice \
	  --model $(CELLDIR)/$(1)/$(1).v --out $(B)/sim/$(LIB)__$(1).tt.txt && touch $$@
$(call ok,$(1),sim_ss): $(call ok,$(1),ext)
	@$(PY) -m urowlift.sim --lib $(LIB) --cell $(1) --corner ss --ext $(B)/ext/$(LIB)__$(1).spice \
	  --model $(CELLDIR)/$(1)/$(1).v --out $(B)/sim/$(LIB)__$(1).ss.txt && touch $$@
$(call ok,$(1),lef): $(CELLDIR)/$(1)/$(LIB)__$(1).mag | setup
	@$(SIG) lef --lib $(LIB) --cell $(1) && mkdir -p $$(@D) && touch $$@
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))

oks = $(foreach c,$(CELLS),$(call ok,$(c),$(1)))
sch: $(call oks,sch)
# Magic DRC per cell (in parallel), then the kit's KLayout deck over every cell
# that passed it, in one run (its start-up dominated when it ran once per cell)
magic-drc: $(call oks,drc)
klayout: | setup
	@$(SIG) klayout-batch --lib $(LIB) --cells "$(CELLS)"
drc: magic-drc
	@$(MAKE) --no-print-directory LIB=$(LIB) CELLS="$(CELLS)" klayout
lvs: $(call oks,lvs)
sim: $(call oks,sim_tt) $(call oks,sim_ss)
lef: $(call oks,lef)

xor: $(B)/ok/xor
$(B)/ok/xor: $(call oks,drc)
	@$(PY) -m urowlift.xor $(foreach c,$(CELLS),$(B)/gds/$(LIB)__$(c).gds) --report $(B)/xor.txt && touch $@

# -k: one failing cell does not hide the others; the summary says which.
# The source library goes first: the retargeter reads its schematic netlists.
signoff: setup
	@rc=0; for l in $(LIBS); do \
	  $(MAKE) --no-print-directory -k -j$(NPROC) LIB=$$l sch magic-drc lvs sim lef || rc=1; \
	  $(MAKE) --no-print-directory LIB=$$l klayout || rc=1; \
	  $(MAKE) --no-print-directory LIB=$$l xor || rc=1; \
	  $(PY) -m urowlift.report --lib $$l; done; exit $$rc

retarget: setup
	@$(MAKE) --no-print-directory -j$(NPROC) LIB=urow272 sch
	@$(MAKE) --no-print-directory -j$(NPROC) LIB=urow333 sch

# Liberty, Verilog and datasheets for both libraries at three corners (needs make signoff)
lib: setup
	$(PY) -m urowlift.characterize
	$(PY) char/flop/meta.py
	$(PY) -m urowlift.datasheet

# Routed blocks on urow333_site (flow/blocks/, docs/block.md).  One block at a
# time: the flow and the checks use the cores themselves (at most 4).
# allcells is out of the list while its routed layout fails (npc.2 at the right edge of
# the retargeted domor8_cd_1 and domor8_cdf_1 beside their neighbours, met1.2 at
# sdlclkp_1's pins): a row of the unmet table (blocks/signed-off/allcells) until fixed;
# make block BLOCK_LIST=allcells builds it
BLOCK_LIST ?= combo or8bank gcd
BLOCK_CORES := $(shell n=$(NPROC); [ $$n -gt 4 ] && n=4; echo $$n)
block: setup
	@$(PY) -m urowlift.block run $(BLOCK_LIST) --cores $(BLOCK_CORES); rc=$$?; \
	  $(PY) -m urowlift.block report; exit $$rc

block-compare: setup
	@$(PY) -m urowlift.block run or8bank_hs gcd_hs --cores $(BLOCK_CORES); rc=$$?; \
	  $(PY) -m urowlift.block report; exit $$rc

# The round trip urow272 -> urow333 -> urow272 (issue 12 item 5): every
# urow333 cell lifted back onto the 2.72 row as build/urow272r, signed off
# like a urow272 cell, and the table against the drawn urow272 cells
# (needs make signoff; not part of make check).
roundtrip: setup
	@rc=0; $(MAKE) --no-print-directory -k -j$(NPROC) LIB=urow272r sch magic-drc lvs sim lef || rc=1; \
	  $(MAKE) --no-print-directory LIB=urow272r klayout || rc=1; \
	  $(MAKE) --no-print-directory LIB=urow272r xor || rc=1; \
	  $(PY) -m urowlift.report --lib urow272r; \
	  $(PY) -m urowlift.roundtrip -j $(NPROC) --out docs/roundtrip.md || rc=1; exit $$rc

# sites of every cell before and after the retarget, generated into docs/retarget.md
sites: setup
	$(PY) -m urowlift.roundtrip --sites docs/retarget.md

# minimum clock period of gcd on urow333 and on the kit's hs cells (a
# benchmark, not in check: bench/min_period.py, docs/block.md)
PERIOD_BLOCKS ?= gcd_hs gcd
min-period: setup
	$(PY) bench/min_period.py $(PERIOD_BLOCKS) --cores $(BLOCK_CORES)

# the before/after table of the retarget (needs make signoff)
before-after: setup
	$(PY) -m urowlift.compare_rows -j $(NPROC) --out docs/before_after.md

summary:
	@for l in $(LIBS); do $(PY) -m urowlift.report --lib $$l; done

# The unmet table ends every run; it never fails the run by itself (make release does).
check: setup
	@mkdir -p build; echo "cores $(NPROC)" > build/stage_times.txt; rc=0; for stage in signoff lib block; do start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage || { rc=1; echo "FAILED: make $$stage"; }; \
	  echo "stage $$stage took $$(( $$(date +%s) - start )) s" | tee -a build/stage_times.txt; done; \
	  start=$$(date +%s); .venv/bin/pytest -n $(NPROC) -q || rc=1; \
	  echo "stage tests took $$(( $$(date +%s) - start )) s" | tee -a build/stage_times.txt; \
	  start=$$(date +%s); $(MAKE) --no-print-directory unmet || rc=1; \
	  echo "stage unmet took $$(( $$(date +%s) - start )) s" | tee -a build/stage_times.txt; exit $$rc

# Every promised figure (rules/targets.yaml) measured from this build; the table
# lists those not met (build/unmet.md has them all).  Exit 0 whatever the table
# says: only a broken measurement tool fails it.
unmet: setup
	@$(PY) -m urowlift.unmet -j $(NPROC)

# A release is refused while the unmet table has a row.
VERSION := $(shell sed -n 's/^version = "\(.*\)"/\1/p' pyproject.toml)
release: setup
	@$(PY) -m urowlift.unmet -j $(NPROC) --strict || { echo "make release: refused, the unmet table has rows"; exit 1; }
	@mkdir -p build/release && tar czf build/release/urowlift-$(VERSION).tar.gz lib docs rules README.md \
	  && echo "build/release/urowlift-$(VERSION).tar.gz"

test: check

clean:
	rm -rf build
