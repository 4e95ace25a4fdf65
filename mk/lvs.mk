# LVS of every cell's GDS against its own xschem netlist (flat Magic extraction, extract unique, netgen), one job per cell.
LVS_CELLS := $(CELLS:%=lvs-%)
CHECKS += lvs
.PHONY: lvs $(LVS_CELLS)

lvs: gds
	@$(if $(LVS_CELLS),$(MAKE) --no-print-directory -k -j$(JOBS) $(LVS_CELLS),echo "no cells in design/$(LIB)")

# always re-run: a failing cell still writes its record, so a file target would hide the failure next time
$(LVS_CELLS): lvs-%: $(BUILD)/$(LIB)/gds/%.gds
	@PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.checks.lvs $(LIB) $* --build $(BUILD)
