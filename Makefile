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

STEP = @printf '== step %-10s %4d s\n'

.PHONY: all gds lef test pytest pending signoff clean

all: gds lef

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

build/lef/hvcells.lef: $(GDS) lef/abstract.py $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)
	$(PYTHON) lef/abstract.py $(CELLS)

# ============================================================================
#  Tests and sign-off
# ============================================================================

$(VENV)/ok: requirements-test.txt
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet -r requirements-test.txt
	touch $@

test:
	@start=$$(date +%s); $(MAKE) --no-print-directory all; \
	  printf '== step %-10s %4d s\n' build $$(( $$(date +%s) - start ))
	@start=$$(date +%s); $(MAKE) --no-print-directory pytest; \
	  printf '== step %-10s %4d s\n' pytest $$(( $$(date +%s) - start ))
	@$(MAKE) --no-print-directory pending
	@start=$$(date +%s); status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	  printf '== step %-10s %4d s\n' signoff $$(( $$(date +%s) - start )); exit $$status

pytest: $(VENV)/ok all
	$(VENV)/bin/python -m pytest -q tests

pending:
	@echo "== open items (signoff/pending)"
	@grep -v -E '^\s*(#|$$)' signoff/pending

signoff: all
	$(SIGNOFF) run signoff/hvcells.toml

clean:
	rm -rf build
