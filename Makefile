# SORGE: the default block on ihp-sg13g2 and sky130A, its tests and its sign-off

PYTHON ?= python3
KIT ?= ihp-sg13g2
SPEC ?= specs/crr_lband.toml
CONFIG ?= signoff/crr_sg13g2.toml
KITS = ihp-sg13g2 sky130A

.PHONY: all design designs netlist layout tables bench-tables plots signoff report check test pending clean \
	signoff-ihp-sg13g2 signoff-sky130A check-sky130A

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

# predictions, sizes, netlist, layout, bench include and their manifest
design: tables
	$(PYTHON) -m sorge design $(SPEC) --kit $(KIT)

designs: tables
	$(PYTHON) -m sorge design $(SPEC) --kit ihp-sg13g2
	$(PYTHON) -m sorge design $(SPEC) --kit sky130A

signoff: design
	signoff run $(CONFIG)

# the run refused unless complete and newer than the manifest; predictions against it
report:
	$(PYTHON) -m sorge report $(SPEC) --kit $(KIT)

test: designs
	$(PYTHON) -m pytest -q tests

# each kit's sign-off, the gain agreement of its ifbw and twotone benches and its report
signoff-ihp-sg13g2:
	signoff run signoff/crr_sg13g2.toml
	$(PYTHON) -m sorge.measure.agree signoff/crr_sg13g2.toml build/signoff/crr_sg13g2
	$(PYTHON) -m sorge report $(SPEC) --kit ihp-sg13g2

signoff-sky130A:
	signoff run signoff/crr_sky130.toml
	$(PYTHON) -m sorge.measure.agree signoff/crr_sky130.toml build/signoff/crr_sky130
	$(PYTHON) -m sorge report $(SPEC) --kit sky130A

# SG13G2's sign-off; SKY130's benches would take CI past its hour on two cores, so its
# sign-off is the target check-sky130A, run outside CI (doc/ci_budget.rst)
check: test
	$(MAKE) --no-print-directory signoff-ihp-sg13g2
	$(MAKE) --no-print-directory pending

check-sky130A: designs
	$(MAKE) --no-print-directory signoff-sky130A

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
