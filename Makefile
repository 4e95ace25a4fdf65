# Lucar: build the library from its schematics, and test it.
PYTHON ?= python3
LIB    ?= lucar_sc
BUILD  ?= build
JOBS   ?= $(shell nproc)

CELLS := $(sort $(basename $(notdir $(wildcard design/$(LIB)/*.sch))))
MAGS  := $(CELLS:%=$(BUILD)/$(LIB)/%.mag)
STAMP := $(BUILD)/.installed
# run this checkout's code, whatever another clone may have installed
LUCAR := PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.cli

.PHONY: all setup cells views check test clean
all: cells views macro-report

setup: $(STAMP)
$(STAMP): pyproject.toml
	$(PYTHON) -m pip install -q -e '.[test]'
	@mkdir -p $(@D) && touch $@

cells: setup
	@$(if $(MAGS),$(MAKE) --no-print-directory -j$(JOBS) $(MAGS),echo "no cells in design/$(LIB)")

# the cells' layout is a product: a sub-make that reaches a .mag only through a pattern rule (GDS, LEF,
# extraction) must not delete it as an intermediate file
.SECONDARY: $(MAGS)

$(BUILD)/$(LIB)/%.mag: design/$(LIB)/%.sch $(wildcard design/$(LIB)/*.py design/$(LIB)/*.toml) tech/sky130A.toml $(wildcard lucar/*/*.py lucar/*.py)
	$(LUCAR) sch2mag $(LIB) $* --build $(BUILD) --check-connectivity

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
