# ----------------------------------------------------------------------------
#  Makefile    views, tests and sign-off of hvcells
# ----------------------------------------------------------------------------

# both come from the environment, as in CI
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
ifeq ($(strip $(PYTHON_EXE)),)
$(error PYTHON_EXE is not set; it must name a Python 3.11 with the klayout module)
endif
export PDK_ROOT
PYTHON := $(PYTHON_EXE)

# a recipe that fails leaves no target that a later make takes as built
.DELETE_ON_ERROR:

VENV   := build/venv
SIGNOFF ?= signoff

# cells as the sign-off configuration lists them
CELLS := $(shell $(PYTHON) -c 'import tomllib; print(*tomllib.load(open("signoff/hvcells.toml", "rb"))["library"]["cells"])')
$(if $(CELLS),,$(error signoff/hvcells.toml lists no cells))
GDS   := $(foreach cell,$(CELLS),build/gds/$(cell).gds)
PCELLS := $(wildcard pcells/*.py) spec/template.toml char/config.py decks/template.py decks/report.py

# Liberty files as the locked corners name them
LIBS    := $(patsubst lib/%,build/lib/%,$(shell $(PYTHON) -c 'import tomllib; print(*(lib for corner in tomllib.load(open("signoff/hvcells.limits.toml", "rb"))["corner"] for lib in corner.get("lib", [])))'))
$(if $(LIBS),,$(error signoff/hvcells.limits.toml names no Liberty file))
TT_LIB  := $(strip $(foreach lib,$(LIBS),$(if $(findstring _tt_,$(notdir $(lib))),$(lib))))
$(if $(filter 1,$(words $(TT_LIB))),,$(error signoff/hvcells.limits.toml names no single tt Liberty file))
EXTRACTED := $(foreach cell,$(CELLS) sg13g2_inv_1,build/extracted/$(cell).spice)
VERILOG := $(foreach cell,$(CELLS),build/verilog/$(cell).v)

.PHONY: all gds lef pinaccess extract lib verilog specify fo4 cin block decks template template-check \
        test pytest pending signoff clean

all: gds lef lib verilog

# ============================================================================
#  Layout and abstracts
# ============================================================================

gds: $(GDS)

define gds_rule
build/gds/$(1).gds: cells/$(1)/$(1).py cells/$(1)/$(1).spice cells/$(1)/cell.toml spec/upset.toml $(PCELLS)
	$(PYTHON) cells/$(1)/$(1).py --out $$@
endef
$(foreach cell,$(CELLS),$(eval $(call gds_rule,$(cell))))

lef: build/lef/hvcells.lef

build/lef/hvcells.lef $(foreach cell,$(CELLS),build/lef/$(cell).lef) &: $(GDS) lef/abstract.py \
    $(foreach cell,$(CELLS),cells/$(cell)/cell.toml cells/$(cell)/$(cell).spice) spec/template.toml
	$(PYTHON) lef/abstract.py $(CELLS)

# every signal pin reached by the detailed router, each cell in all four row orientations
pinaccess: build/lef/hvcells.lef
	$(PYTHON) -m pinaccess --lef build/lef/hvcells.lef

# ============================================================================
#  Extraction and Liberty
# ============================================================================

extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice) signoff/hvcells.toml
	$(SIGNOFF) extract signoff/hvcells.toml $(CELLS) sg13g2_inv_1

lib: $(LIBS)

$(LIBS) &: $(EXTRACTED) $(wildcard char/*.py) $(foreach cell,$(CELLS),cells/$(cell)/cell.toml)
	$(PYTHON) -m char $(CELLS)

# Verilog models with specify blocks from the built tt Liberty
verilog: $(VERILOG)

$(VERILOG) &: $(TT_LIB) char/specify.py $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)
	$(PYTHON) -m char.specify --lib $(TT_LIB) --out build/verilog $(CELLS)

# copies the built models over the committed ones
specify: $(VERILOG)
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done

# FO4 of hv_inv_1 and sg13g2_inv_1 in one ngspice run at tt
fo4: $(EXTRACTED)
	$(SIGNOFF) sim signoff/hvcells.toml fo4 --corner tt

# input capacitance of both inverters by one method, one run at tt
cin: $(EXTRACTED)
	$(SIGNOFF) sim signoff/hvcells.toml cin --corner tt

# ============================================================================
#  Routed block
# ============================================================================

KIT_LEF_DIR   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
BLOCK         := build/block
BLOCK_THREADS ?= 2
BLOCK_ENV     := BLOCK_TECH_LEF=$(KIT_LEF_DIR)/sg13g2_tech.lef \
                 BLOCK_KIT_LEF=$(KIT_LEF_DIR)/sg13g2_stdcell.lef \
                 BLOCK_SITE_LEF=lef/hvcells_site.lef \
                 BLOCK_LEF=lef/hvcells.lef \
                 BLOCK_LIB=lib/hvcells_tt_3p30V_25C.lib \
                 BLOCK_NETLIST=$(BLOCK)/crc8_rm.v \
                 BLOCK_SDC=block/crc8_rm.sdc \
                 BLOCK_RCX=$(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules \
                 BLOCK_TEMPLATE=spec/template.toml \
                 BLOCK_OUT=$(BLOCK) \
                 BLOCK_THREADS=$(BLOCK_THREADS)

block: $(BLOCK)/6_final.gds
	$(PYTHON) block/report.py --log $(BLOCK)/flow.log --out build/reports/block.txt
	$(PYTHON) block/timing.py --out build/reports/block_timing.txt

# mapped with the library's own Liberty alone
$(BLOCK)/crc8_rm.v: block/crc8_rm.sv block/synth.ys lib/hvcells_tt_3p30V_25C.lib
	mkdir -p $(BLOCK)
	yosys -q -l $(BLOCK)/synth.log block/synth.ys
	$(PYTHON) block/masters.py --lef lef/hvcells.lef --netlist $@

$(BLOCK)/6_final.odb: $(BLOCK)/crc8_rm.v block/flow.tcl block/grid_rules.tcl block/crc8_rm.sdc \
                      lef/hvcells.lef lef/hvcells_site.lef spec/template.toml
	$(BLOCK_ENV) openroad -exit -no_init block/flow.tcl > $(BLOCK)/flow.log 2>&1 \
	  || { tail -40 $(BLOCK)/flow.log; exit 1; }
	grep '^block: ' $(BLOCK)/flow.log
	$(PYTHON) block/masters.py --lef lef/hvcells.lef --odb $@

$(BLOCK)/6_final.gds: $(BLOCK)/6_final.odb block/stream.py $(GDS)
	$(PYTHON) block/stream.py --def $(BLOCK)/6_final.def --top crc8_rm --out $@ \
	  --lef $(KIT_LEF_DIR)/sg13g2_tech.lef --lef $(BLOCK)/coresite.lef \
	  --lef lef/hvcells_site.lef --lef lef/hvcells.lef $(foreach gds,$(GDS),--gds $(gds))

# ============================================================================
#  Decks
# ============================================================================

KIT_GDS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
TEMPLATE_INPUTS := --cells $(GDS) --lef build/lef/hvcells.lef --site-lef lef/hvcells_site.lef \
                   --spec spec/template.toml --kit $(KIT_GDS) --placed $(BLOCK)/6_final.gds \
                   --foreign $(KIT_GDS)

decks: template

# fails where the findings pass the locked row template_clean
template: $(GDS) build/lef/hvcells.lef $(BLOCK)/6_final.gds decks/template.py decks/report.py
	$(PYTHON) -m decks.template $(TEMPLATE_INPUTS) --limit signoff/hvcells.limits.toml \
	  --array-out build/reports/template_array.gds

# the same on what is built, with nothing built again, for signoff's bench and fault
template-check:
	$(PYTHON) -m decks.template $(TEMPLATE_INPUTS) --limit signoff/hvcells.limits.toml --figure

# ============================================================================
#  Tests and sign-off
# ============================================================================

$(VENV)/ok: requirements-test.txt
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet -r requirements-test.txt
	touch $@

# each step prints its time; the budget itself is held as counts
timed = start=$$(date +%s); status=0; $(MAKE) --no-print-directory $(1) || status=$$?; \
	printf '== step %-9s %5d s\n' $(1) $$(( $$(date +%s) - start )); exit $$status

test:
	@$(call timed,gds)
	@$(call timed,lef)
	@$(call timed,pinaccess)
	@$(call timed,extract)
	@$(call timed,lib)
	@$(call timed,block)
	@$(call timed,decks)
	@$(call timed,pytest)
	@$(call timed,fo4)
	@$(call timed,cin)
	@$(MAKE) --no-print-directory pending
	@$(call timed,signoff)

# One pytest worker for each core that the process may use. xdist's -n auto
# is not used because it counts every physical core through psutil, whatever
# taskset allows.
pytest: $(VENV)/ok all block decks
	$(VENV)/bin/python -m pytest -q -n $$($(VENV)/bin/python -c 'import os; print(len(os.sched_getaffinity(0)))') tests

# grep exits 1 on an empty list, which is not an error here
pending:
	@echo "== open items (signoff/pending)"
	@test -f signoff/pending || { echo "make: signoff/pending is missing" >&2; exit 1; }
	@grep -v -E '^\s*(#|$$)' signoff/pending || { [ $$? -eq 1 ] && echo "(none)"; }

signoff: all
	$(SIGNOFF) run signoff/hvcells.toml

clean:
	rm -rf build
