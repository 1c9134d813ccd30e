# ----------------------------------------------------------------------------
#  Makefile    views, tests and sign-off of hvcells
# ----------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
VENV   := build/venv
SIGNOFF ?= signoff

CELLS := hv_inv_1 hv_tap_1
GDS   := $(foreach cell,$(CELLS),build/gds/$(cell).gds)
PCELLS := $(wildcard pcells/*.py) spec/template.toml

# Liberty files as the locked corners name them
LIBS    := $(patsubst lib/%,build/lib/%,$(shell sed -n 's/^lib *= *\["\(.*\)"\]/\1/p' signoff/hvcells.limits.toml))
$(if $(LIBS),,$(error signoff/hvcells.limits.toml names no Liberty file))
EXTRACTED := $(foreach cell,$(CELLS) sg13g2_inv_1,build/extracted/$(cell).spice)

.PHONY: all gds lef extract lib specify fo4 test pytest pending signoff clean

all: gds lef lib

# ============================================================================
#  Layout and abstracts
# ============================================================================

gds: $(GDS)

define gds_rule
build/gds/$(1).gds: cells/$(1)/$(1).py cells/$(1)/$(1).spice $(PCELLS)
	$(PYTHON) cells/$(1)/$(1).py --out $$@
endef
$(foreach cell,$(CELLS),$(eval $(call gds_rule,$(cell))))

lef: build/lef/hvcells.lef

build/lef/hvcells.lef: $(GDS) lef/abstract.py $(foreach cell,$(CELLS),cells/$(cell)/cell.toml)
	$(PYTHON) lef/abstract.py $(CELLS)

# ============================================================================
#  Extraction and Liberty
# ============================================================================

extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice) signoff/hvcells.toml
	$(SIGNOFF) extract signoff/hvcells.toml $(CELLS) sg13g2_inv_1

lib: $(LIBS)

$(LIBS) &: $(EXTRACTED) $(wildcard char/*.py) $(foreach cell,$(CELLS),cells/$(cell)/cell.toml)
	$(PYTHON) -m char $(CELLS)

# rewrites the generated specify blocks of the Verilog models from lib/
specify:
	$(PYTHON) -m char.specify $(CELLS)

# FO4 of hv_inv_1 and sg13g2_inv_1 in one ngspice run at tt
fo4: $(EXTRACTED)
	$(SIGNOFF) sim signoff/hvcells.toml fo4 --corner tt

# ============================================================================
#  Tests and sign-off
# ============================================================================

$(VENV)/ok: requirements-test.txt
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet -r requirements-test.txt
	touch $@

# each step prints its time; the budget itself is held as counts
timed = start=$$(date +%s); status=0; $(MAKE) --no-print-directory $(1) || status=$$?; \
	printf '== step %-8s %5d s\n' $(1) $$(( $$(date +%s) - start )); exit $$status

test:
	@$(call timed,gds)
	@$(call timed,lef)
	@$(call timed,extract)
	@$(call timed,lib)
	@$(call timed,pytest)
	@$(call timed,fo4)
	@$(MAKE) --no-print-directory pending
	@$(call timed,signoff)

pytest: $(VENV)/ok all
	$(VENV)/bin/python -m pytest -q tests

pending:
	@echo "== open items (signoff/pending)"
	@grep -v -E '^\s*(#|$$)' signoff/pending

signoff: all
	$(SIGNOFF) run signoff/hvcells.toml

clean:
	rm -rf build
