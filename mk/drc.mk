# DRC: each cell in its tap sandwich, and the abutment array, with Magic drc(full) and the KLayout mr deck.
#   make drc         re-check everything; drc/passed only when every check passes
#   make drc-passed  check what changed since it last passed: the publishing targets (LEF, Liberty, Verilog,
#                    datasheets, the cell report, the macros) wait for it, so nothing is published from a dirty cell
GDS_DIR    := $(BUILD)/$(LIB)/gds
CELL_GDS   := $(CELLS:%=$(GDS_DIR)/%.gds)
DRC_CELLS  := $(CELLS:%=drc-%)
DRC        := PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.checks.drc $(LIB) --build $(BUILD)
DRC_DIR    := $(BUILD)/$(LIB)/drc
DRC_CODE   := lucar/checks/drc.py lucar/checks/arrays.py
DRC_ARRAY  := $(DRC_DIR)/$(LIB)_abut.ok
DRC_OK     := $(CELLS:%=$(DRC_DIR)/%.ok) $(DRC_ARRAY)
DRC_PASSED := $(DRC_DIR)/passed
TAP_GDS    := $(TAP_CELL:%=$(GDS_DIR)/%.gds)

.PHONY: gds drc drc-passed drc-array $(DRC_CELLS)
.SECONDARY: $(CELL_GDS)        # shipped, and read by LVS, extraction and the block: never an intermediate file
CHECKS += drc

gds: setup
	@$(MAKE) --no-print-directory -j$(JOBS) $(CELL_GDS)

$(GDS_DIR)/%.gds: $(BUILD)/$(LIB)/%.mag lucar/views/gds.py $(RULE_TABLES) $(wildcard design/$(LIB)/*.toml)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.views.gds $(LIB) $* --build $(BUILD)

drc: setup
	@rm -f $(DRC_OK) $(DRC_PASSED)
	@$(MAKE) --no-print-directory drc-passed

# the cells first (a sub-make each step, so nothing races `cells` under -j); -k: every check is reported
drc-passed: cells
	@$(MAKE) --no-print-directory -j$(JOBS) $(CELL_GDS)
	@$(MAKE) --no-print-directory -k -j$(JOBS) $(DRC_PASSED)

$(DRC_PASSED): $(DRC_OK)
	@touch $@

# one stamp per check, removed (with drc/passed) before it runs: a cell's sandwich holds the cell and the tap,
# the array every cell
$(DRC_DIR)/%.ok: $(GDS_DIR)/%.gds $(TAP_GDS) $(DRC_CODE)
	@rm -f $@ $(DRC_PASSED)
	@$(DRC) $* && touch $@

$(DRC_ARRAY): $(CELL_GDS) $(DRC_CODE)
	@rm -f $@ $(DRC_PASSED)
	@$(DRC) --array && touch $@

# one check, always run
$(DRC_CELLS): drc-%: $(CELL_GDS) $(DRC_CODE)
	@$(DRC) $*

drc-array: $(CELL_GDS) $(DRC_CODE)
	@$(DRC) --array
