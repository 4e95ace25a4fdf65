# Macros (design/$(MACRO_LIB)): leaf cells placed by Lucar from the macro schematic, routed by OpenROAD on that
# placement, merged GDS through both DRC decks and netgen LVS against the xschem netlist (build/$(MACRO_LIB)/macro).
MACRO_LIB := lucar_mac
MACROS    := $(sort $(basename $(notdir $(wildcard design/$(MACRO_LIB)/*.sch))))
MACRO_RUNS := $(MACROS:%=macro-%)
CHECKS += macros
.PHONY: macros $(MACRO_RUNS)

# the leaves' LEF and GDS (mk/block.mk), DRC clean (mk/drc.mk); each macro records what passed in
# build/$(MACRO_LIB)/macro/<CELL>
$(MACRO_RUNS): macro-%: block-inputs drc-passed
	@PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.macro $(MACRO_LIB) $* --build $(BUILD) --jobs $(JOBS)

macros: $(MACRO_RUNS)

# reports/macros.md: area against Yosys on sky130_fd_sc_hd, and the equivalence proofs
macro-report: macros drc-passed
	PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.macro_report $(MACRO_LIB) --build $(BUILD) --jobs $(JOBS)
.PHONY: macro-report
