PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all run test pytest signoff tables clean

all: test

# whole front end at typical: the trip point of every code
run:
	signoff sim signoff/gibrel.toml trip --corner tt
	$(PYTHON) -m gibrel.trip_table build/signoff/gibrel.sim.trip/spec/trip/tt/record.txt

test: pytest signoff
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

clean:
	rm -rf build
