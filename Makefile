# Osalume build and checks

CONFIG := signoff/osalume.toml
MAIN_BENCHES := loop settle wake pd inrange noise oppoint buffer
PYTHON ?= python3

.PHONY: main test unit signoff sizing clean

# main benches at the typical corner, one table
main:
	@$(PYTHON) scripts/main_table.py $(CONFIG) $(MAIN_BENCHES)

# unit tests, then the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# macromodel sweep used to size stages 2 and 3
sizing:
	$(PYTHON) model/sizing.py

clean:
	rm -rf build
