# Magic R+C extraction of every cell's GDS, then ngspice at tt and ss against the cell's function, one job per cell.
PEX_SPICE := $(CELLS:%=$(BUILD)/$(LIB)/pex/%_rc.spice)
SIM_CELLS := $(CELLS:%=sim-%)
CHECKS += sim
.PHONY: pex sim $(SIM_CELLS)

pex: cells
	@$(if $(PEX_SPICE),$(MAKE) --no-print-directory -k -j$(JOBS) $(PEX_SPICE),echo "no cells in design/$(LIB)")

# -k: every cell is simulated and reported even when one fails
sim: cells
	@$(if $(SIM_CELLS),$(MAKE) --no-print-directory -k -j$(JOBS) $(SIM_CELLS),echo "no cells in design/$(LIB)")

# the netlist (ports, PININFO) comes with the .mag from `make cells`
$(BUILD)/$(LIB)/pex/%_rc.spice: $(BUILD)/$(LIB)/gds/%.gds lucar/checks/pex.py
	@PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.checks.pex $(LIB) $* --build $(BUILD)

# always re-run: a failing cell still writes its record, so a file target would hide the failure next time
$(SIM_CELLS): sim-%: $(BUILD)/$(LIB)/pex/%_rc.spice design/$(LIB)/cells.toml
	@PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.checks.sim $(LIB) $* --build $(BUILD)
