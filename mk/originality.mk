# Originality: KLayout XOR of diffusion, poly and met1 of every cell against every sky130_fd_sc_hd cell.
.PHONY: originality
CHECKS += originality

originality: $(CELL_GDS) lucar/checks/originality.py
	PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.checks.originality $(CELL_GDS) --json $(BUILD)/$(LIB)/originality.json
