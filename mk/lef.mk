# LEF views of the row cells (views/lef, committed) and the cell report (reports/cells.md).
ROW_CELLS := $(sort $(shell sed -n 's/^\[\([A-Za-z0-9_]*\)\][[:space:]]*$$/\1/p' design/$(LIB)/*.toml 2>/dev/null))
CELL_LEFS := $(ROW_CELLS:%=$(BUILD)/$(LIB)/lef/%.lef)
LEFVIEW   := PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.views.lef $(LIB) --build $(BUILD)

.PHONY: lef lef-cells lef-check report
CHECKS += lef-check

$(BUILD)/$(LIB)/lef/%.lef: $(BUILD)/$(LIB)/%.mag lucar/views/lef.py design/$(LIB)/cells.toml
	$(LEFVIEW) --cell $*

lef-cells: cells
	@$(MAKE) --no-print-directory -j$(JOBS) $(CELL_LEFS)

lef: lef-cells drc-passed
	$(LEFVIEW) --merge --out views/lef

lef-check: lef-cells
	$(LEFVIEW) --check --out views/lef

report: drc-passed
	PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.report $(LIB) --build $(BUILD)
