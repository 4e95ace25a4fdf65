# Liberty (ngspice characterization), Verilog and datasheets of the row cells, and their check.
#   make liberty      characterize every cell at tt and ss (one job per cell and corner) -> views/lib
#   make liberty-ff   the ff corner (1.95 V, -40 C) -> $(BUILD)/$(LIB)/lib (not committed)
#   make verilog      views/verilog/$(LIB).v from the tt Liberty
#   make datasheets   docs/datasheets/<CELL>.md (+ .png) from both Liberty files, the LEF and the GDS
#   make views-check  regenerate all three into $(BUILD)/$(LIB)/views, diff against the committed files, and
#                     re-simulate one arc per cell from the committed Liberty (records in $(BUILD)/$(LIB)/views)
CHAR       := PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.characterize $(LIB) --build $(BUILD)
CHAR_SRC   := $(wildcard lucar/characterize/*.py) lucar/checks/sim.py lucar/checks/pex.py
VIEWS_DIR  := $(BUILD)/$(LIB)/views
LIB_CORNERS := tt ss
CHAR_TT    := $(CELLS:%=$(BUILD)/$(LIB)/char/tt/%.json)
CHAR_SS    := $(CELLS:%=$(BUILD)/$(LIB)/char/ss/%.json)
# the largest schematics first, each at ss (the slower corner) then tt: make -j starts the longest jobs first and
# does not end on FA_1 at ss alone (about a minute of CI's two cores)
CHAR_ORDER := $(foreach c,$(basename $(notdir $(shell ls -S design/$(LIB)/*.sch))),\
                $(BUILD)/$(LIB)/char/ss/$(c).json $(BUILD)/$(LIB)/char/tt/$(c).json)
CHAR_FF    := $(CELLS:%=$(BUILD)/$(LIB)/char/ff/%.json)
VIEW_LEFS  := $(CELLS:%=$(BUILD)/$(LIB)/lef/%.lef)
VIEW_PEX   := $(CELLS:%=$(BUILD)/$(LIB)/pex/%_rc.spice)
RESIM_CELLS := $(CELLS:%=resim-%)
LIBFILES   := views/lib/$(LIB)__tt_025C_1v80.lib views/lib/$(LIB)__ss_100C_1v60.lib

.PHONY: liberty liberty-ff characterize verilog datasheets views-check views-fresh $(RESIM_CELLS)
CHECKS += views-check

$(BUILD)/$(LIB)/char/tt/%.json: $(BUILD)/$(LIB)/pex/%_rc.spice $(CHAR_SRC) $(wildcard design/$(LIB)/*.toml)
	@$(CHAR) $* --corner tt
$(BUILD)/$(LIB)/char/ss/%.json: $(BUILD)/$(LIB)/pex/%_rc.spice $(CHAR_SRC) $(wildcard design/$(LIB)/*.toml)
	@$(CHAR) $* --corner ss
$(BUILD)/$(LIB)/char/ff/%.json: $(BUILD)/$(LIB)/pex/%_rc.spice $(CHAR_SRC) $(wildcard design/$(LIB)/*.toml)
	@$(CHAR) $* --corner ff

# every cell and corner in parallel; the LEFs give the areas; the re-simulation check needs the extractions
characterize: cells
	@$(MAKE) --no-print-directory -j$(JOBS) $(VIEW_PEX) $(CHAR_ORDER) $(VIEW_LEFS)

liberty: characterize drc-passed
	PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.characterize.liberty $(LIB) --build $(BUILD) --out views/lib

liberty-ff: cells drc-passed
	@$(MAKE) --no-print-directory -j$(JOBS) $(CHAR_FF) $(VIEW_LEFS)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.characterize.liberty $(LIB) --corner ff --build $(BUILD) \
	    --out $(BUILD)/$(LIB)/lib

verilog: cells drc-passed
	PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.views.verilog $(LIB) --build $(BUILD) --out views/verilog

datasheets: cells drc-passed
	@$(MAKE) --no-print-directory -j$(JOBS) $(CELL_GDS) $(VIEW_LEFS)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.views.datasheet $(LIB) --build $(BUILD) --out docs/datasheets

# the regenerated views, from this checkout's cells, in $(BUILD)/$(LIB)/views
views-fresh: characterize
	@$(MAKE) --no-print-directory -j$(JOBS) $(CELL_GDS)
	@PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.characterize.liberty $(LIB) --build $(BUILD) --out $(VIEWS_DIR)/lib
	@PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.views.verilog $(LIB) --build $(BUILD) \
	    --liberty $(VIEWS_DIR)/lib/$(LIB)__tt_025C_1v80.lib --out $(VIEWS_DIR)/verilog
	@PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.views.datasheet $(LIB) --build $(BUILD) \
	    --liberty-dir $(VIEWS_DIR)/lib --out $(VIEWS_DIR)/datasheets > /dev/null

# always re-run: a failing cell still writes its record
$(RESIM_CELLS): resim-%: $(BUILD)/$(LIB)/pex/%_rc.spice
	@PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.characterize.resim $(LIB) $* --build $(BUILD) \
	    $(foreach f,$(LIBFILES),--liberty $(f))

views-check: views-fresh
	@rm -f $(BUILD)/$(LIB)/resim/*.json; $(MAKE) --no-print-directory -k -j$(JOBS) $(RESIM_CELLS); \
	 PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.characterize.check $(LIB) --build $(BUILD) --fresh $(VIEWS_DIR)

# the extractions are only prerequisites here: keep make from deleting them as intermediate files
.SECONDARY: $(VIEW_PEX)
