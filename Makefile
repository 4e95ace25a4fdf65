# Lucar: build the library from its schematics, and test it.
PYTHON ?= python3
LIB    ?= lucar_sc
BUILD  ?= build
JOBS   ?= $(shell nproc)

# PDK names the kit and so Lucar's rule table (tech/<PDK>.toml; unset or empty: the default kit). A kit without one
# stops every target here, before any step, in Lucar's own words (lucar/checks/kit.py)
ifneq ($(PDK),)
KIT_REFUSAL := $(shell PDK='$(subst ','\'',$(PDK))' PDK_ROOT='$(subst ','\'',$(PDK_ROOT))' \
                       PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.checks.kit)
$(if $(KIT_REFUSAL),$(error $(KIT_REFUSAL)))
endif
# a cell's layout depends on the rule tables (the kit picks one)
RULE_TABLES := $(wildcard tech/*.toml)

CELLS := $(sort $(basename $(notdir $(wildcard design/$(LIB)/*.sch))))
MAGS  := $(CELLS:%=$(BUILD)/$(LIB)/%.mag)
STAMP := $(BUILD)/.installed
# run this checkout's code, whatever another clone may have installed
LUCAR := PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.cli

.PHONY: all setup cells views check test clean
# one step after the other even under make -j: no view, LEF, Liberty, report or macro result is written before
# every cell and the abutment array pass both DRC decks (drc-passed, mk/drc.mk)
all: setup
	@$(MAKE) --no-print-directory cells
	@$(MAKE) --no-print-directory drc-passed
	@$(MAKE) --no-print-directory views
	@$(MAKE) --no-print-directory macro-report

setup: $(STAMP)
$(STAMP): pyproject.toml
	$(PYTHON) -m pip install -q -e '.[test]'
	@mkdir -p $(@D) && touch $@

cells: setup
	@$(if $(MAGS),$(MAKE) --no-print-directory -j$(JOBS) $(MAGS),echo "no cells in design/$(LIB)")

# the cells' layout is a product: a sub-make that reaches a .mag only through a pattern rule (GDS, LEF,
# extraction) must not delete it as an intermediate file
.SECONDARY: $(MAGS)

$(BUILD)/$(LIB)/%.mag: design/$(LIB)/%.sch $(wildcard design/$(LIB)/*.py design/$(LIB)/*.toml) $(RULE_TABLES) $(wildcard lucar/*/*.py lucar/*.py)
	$(LUCAR) sch2mag $(LIB) $* --build $(BUILD) --check-connectivity

# the tap cell (kind "tap" in cells.toml): sch2mag checks every other cell between copies of its published .mag
TAP_CELL := $(firstword $(sort $(shell awk '/^\[/ {c = $$0} /^kind *= *"tap"/ {gsub(/[][[:space:]]/, "", c); print c}' \
                                       design/$(LIB)/cells.toml 2>/dev/null)))
TAP_MAG  := $(TAP_CELL:%=$(BUILD)/$(LIB)/%.mag)
$(filter-out $(TAP_MAG),$(MAGS)): | $(TAP_MAG)

# physical checks, one make fragment each (mk/*.mk adds its target to CHECKS)
CHECKS :=
-include mk/*.mk

check: $(CHECKS)

# the committed views, regenerated from this checkout's cells
views: symbols lef liberty verilog datasheets

test: setup
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
