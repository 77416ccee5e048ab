PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all run test pytest signoff tables crossings layout rules clean

all: test

# whole front end at typical: the trip point of every code, one run a code on all cores (CORES=n for fewer)
run:
	$(PYTHON) -m gibrel.trip_table --run --corner tt $(if $(CORES),--cores $(CORES))

test: pytest rules signoff
	@echo "signoff/pending:"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# gm/ID and delay tables of the kit's devices (generated, committed)
tables:
	$(PYTHON) tools/gmid.py

# each block's shortest bench at the crossings of the ranges, outside CI (generated, committed)
crossings:
	$(PYTHON) tools/crossings.py

# the core's GDS (build/gds/core.gds) from its drawing script; the kit's PCells come through $$PYTHON_EXE
layout:
	$(PYTHON) layout/core.py

# LU.b and the wide-metal spacing on the built GDS, by the project's own code; signoff does not take
# the figures of a command bench that reads no netlist, so this target fails on any count above zero
rules: layout
	$(PYTHON) layout/rules.py build/gds/core.gds core | tee build/gds/rules.txt
	@awk -F' = ' '/_violations = / { count++; if ($$2 != 0) bad = 1 } END { exit count != 2 || bad }' build/gds/rules.txt

clean:
	rm -rf build
