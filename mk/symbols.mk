# xschem symbols of the cells (design/$(LIB)/<CELL>.sym, committed beside their schematics; macros use them).
#   make symbols        let xschem make each cell's symbol from its schematic's pins
#   make symbols-check  regenerate and compare with the committed symbols
SYMBOL := PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.schematic.symbol $(LIB)

.PHONY: symbols symbols-check
CHECKS += symbols-check

symbols: setup
	$(SYMBOL)

symbols-check: setup
	$(SYMBOL) --check
