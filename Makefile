# urowlift: build and sign off the standard-cell libraries.
#
#   make setup      Python venv with the pinned packages
#   make cells      redraw every .mag from its Magic script (cells/<lib>/<cell>/<cell>.tcl)
#   make sch        schematic netlists          build/<lib>/sch/<lib>__<cell>.spice
#   make drc        GDS + Magic full DRC + the kit's KLayout deck, between taps and in the array
#   make lvs        extraction + netgen LVS     build/<lib>/ext/<lib>__<cell>.spice (with C)
#   make sim        extracted simulation at tt and ss against each cell's Verilog model
#   make xor        KLayout XOR against every kit hd and hs cell
#   make lef        LEF from Magic into lib/<lib>/
#   make signoff    all of the above for every cell (make -j runs cells in parallel)
#   make check      signoff, then the test suite (the README's test command)
#
# Each step leaves build/<lib>/ok/<cell>.<step> only when the cell passes.

LIB    ?= urow272
PY     := .venv/bin/python
NPROC  := $(shell nproc)
B      := build/$(LIB)
CELLS  := $(sort $(patsubst cells/$(LIB)/%/,%,$(dir $(wildcard cells/$(LIB)/*/*.tcl))))
TAP    := tap_1
SIG    := $(PY) -m urowlift.signoff
STEPS  := sch drc klayout ext lvs sim_tt sim_ss lef

export PDK_ROOT ?= /opt/pdk

.PHONY: all setup cells sch drc lvs sim lef xor signoff check test summary clean
all: signoff

setup: .venv/.done
.venv/.done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e '.[test]'
	touch $@

cells:
	@for c in $(CELLS); do echo "draw $(LIB)__$$c"; flow/draw.sh $(LIB) $$c || exit 1; done

ok = $(B)/ok/$(1).$(2)

define CELL_RULES
$(call ok,$(1),sch): cells/$(LIB)/$(1)/$(1).sch | setup
	@$(SIG) sch --lib $(LIB) --cell $(1) && mkdir -p $$(@D) && touch $$@
$(call ok,$(1),drc): cells/$(LIB)/$(1)/$(LIB)__$(1).mag cells/$(LIB)/$(TAP)/$(LIB)__$(TAP).mag | setup
	@$(SIG) drc --lib $(LIB) --cell $(1) --tap $(TAP) && mkdir -p $$(@D) && touch $$@
$(call ok,$(1),klayout): $(call ok,$(1),drc)
	@$(SIG) klayout --lib $(LIB) --cell $(1) && touch $$@
$(call ok,$(1),ext): cells/$(LIB)/$(1)/$(LIB)__$(1).mag | setup
	@$(SIG) ext --lib $(LIB) --cell $(1) && mkdir -p $$(@D) && touch $$@
$(call ok,$(1),lvs): $(call ok,$(1),ext) $(call ok,$(1),sch)
	@$(SIG) lvs --lib $(LIB) --cell $(1) && touch $$@
$(call ok,$(1),sim_tt): $(call ok,$(1),ext) cells/$(LIB)/$(1)/$(1).v
	@$(PY) -m urowlift.sim --lib $(LIB) --cell $(1) --corner tt --ext $(B)/ext/$(LIB)__$(1).spice \
	  --model cells/$(LIB)/$(1)/$(1).v --out $(B)/sim/$(LIB)__$(1).tt.txt && touch $$@
$(call ok,$(1),sim_ss): $(call ok,$(1),ext) cells/$(LIB)/$(1)/$(1).v
	@$(PY) -m urowlift.sim --lib $(LIB) --cell $(1) --corner ss --ext $(B)/ext/$(LIB)__$(1).spice \
	  --model cells/$(LIB)/$(1)/$(1).v --out $(B)/sim/$(LIB)__$(1).ss.txt && touch $$@
$(call ok,$(1),lef): cells/$(LIB)/$(1)/$(LIB)__$(1).mag | setup
	@$(SIG) lef --lib $(LIB) --cell $(1) && mkdir -p $$(@D) && touch $$@
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))

oks = $(foreach c,$(CELLS),$(call ok,$(c),$(1)))
sch: $(call oks,sch)
drc: $(call oks,drc) $(call oks,klayout)
lvs: $(call oks,lvs)
sim: $(call oks,sim_tt) $(call oks,sim_ss)
lef: $(call oks,lef)

xor: $(B)/ok/xor
$(B)/ok/xor: $(call oks,drc)
	@$(PY) -m urowlift.xor $(foreach c,$(CELLS),$(B)/gds/$(LIB)__$(c).gds) --report $(B)/xor.txt && touch $@

# -k: one failing cell does not hide the others; the summary says which.
signoff: setup
	@$(MAKE) --no-print-directory -k -j$(NPROC) sch drc lvs sim lef xor; rc=$$?; \
	  $(PY) -m urowlift.report --lib $(LIB); exit $$rc

summary:
	@$(PY) -m urowlift.report --lib $(LIB)

check: setup
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff; \
	  echo "sign-off took $$(( $$(date +%s) - start )) s"
	.venv/bin/pytest -n $(NPROC) -q

test: check

clean:
	rm -rf build
