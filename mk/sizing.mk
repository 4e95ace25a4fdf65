# What a sizing change gives (reports/sizing.md): every device of every cell at other widths, built by sch2mag, its
# GDS through both DRC decks between taps, and LVS; each must be clean or refused by name. About 45 min on 4 jobs:
# not part of `make check` or the tests (tests/test_abut.py runs the series stacks' limits).
.PHONY: sizing
sizing: gds
	PYTHONPATH=$(CURDIR) $(PYTHON) -m lucar.checks.sizing $(LIB) --build $(BUILD) --jobs $(JOBS) --out reports/sizing.md
