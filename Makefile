# SORGE: the default block on ihp-sg13g2, its tests and its sign-off

PYTHON ?= python3
KIT ?= ihp-sg13g2
SPEC ?= specs/crr_lband.toml
CONFIG ?= signoff/crr_sg13g2.toml

.PHONY: all design netlist layout tables bench-tables plots signoff report check test pending clean

all: signoff report

netlist:
	$(PYTHON) -m sorge netlist --kit $(KIT)

layout:
	$(PYTHON) -m sorge layout --kit $(KIT)

# gm/ID tables of both kits; a table whose key still matches is kept
tables:
	$(PYTHON) -m sorge.gmid.build --kit ihp-sg13g2 --kit sky130A

# a full rebuild of both kits on two cores, timed; not a test
bench-tables:
	taskset -c 0,1 $(PYTHON) -m sorge.gmid.bench

plots: tables
	$(PYTHON) -m sorge.gmid.plots
	$(PYTHON) -m sorge.sizing.plots

# predictions, sizes, netlist, layout and their manifest
design: tables
	$(PYTHON) -m sorge design $(SPEC) --kit $(KIT)

signoff: design
	signoff run $(CONFIG)

# the run refused unless complete and newer than the manifest; predictions against it
report:
	$(PYTHON) -m sorge report $(SPEC) --kit $(KIT)

test: design
	$(PYTHON) -m pytest -q tests

check: test
	signoff run $(CONFIG)
	$(PYTHON) -m sorge.measure.agree $(CONFIG) build/signoff/crr_sg13g2
	$(PYTHON) -m sorge report $(SPEC) --kit $(KIT)
	$(MAKE) --no-print-directory pending

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
