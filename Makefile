# SORGE: the default block on ihp-sg13g2, its tests and its sign-off

PYTHON ?= python3
KIT ?= ihp-sg13g2
CONFIG ?= signoff/crr_sg13g2.toml

.PHONY: all netlist layout signoff check test pending clean

all: signoff

netlist:
	$(PYTHON) -m sorge netlist --kit $(KIT)

layout:
	$(PYTHON) -m sorge layout --kit $(KIT)

signoff: netlist layout
	signoff run $(CONFIG)

test: netlist layout
	$(PYTHON) -m pytest -q tests

check: test
	signoff run $(CONFIG)
	$(PYTHON) -m sorge.measure.agree $(CONFIG) build/signoff/crr_sg13g2
	$(MAKE) --no-print-directory pending

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
