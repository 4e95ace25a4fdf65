# DRC: each cell in its tap sandwich, and the abutment array, with Magic drc(full) and the KLayout mr deck.
GDS_DIR   := $(BUILD)/$(LIB)/gds
CELL_GDS  := $(CELLS:%=$(GDS_DIR)/%.gds)
DRC_CELLS := $(CELLS:%=drc-%)
DRC       := PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.checks.drc $(LIB) --build $(BUILD)

.PHONY: gds drc drc-array $(DRC_CELLS)
.SECONDARY: $(CELL_GDS)        # shipped, and read by LVS, extraction and the block: never an intermediate file
CHECKS += drc

gds: setup
	@$(MAKE) --no-print-directory -j$(JOBS) $(CELL_GDS)

$(GDS_DIR)/%.gds: $(BUILD)/$(LIB)/%.mag lucar/views/gds.py tech/sky130A.toml $(wildcard design/$(LIB)/*.toml)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.views.gds $(LIB) $* --build $(BUILD)

# -k: every cell is checked and reported even when one fails
drc: setup
	@$(MAKE) --no-print-directory -k -j$(JOBS) $(DRC_CELLS) drc-array

# a cell's sandwich also holds the tap cell, so each check waits for every cell GDS
$(DRC_CELLS): drc-%: $(CELL_GDS) lucar/checks/drc.py lucar/checks/arrays.py
	@$(DRC) $*

drc-array: $(CELL_GDS) lucar/checks/drc.py lucar/checks/arrays.py
	@$(DRC) --array
