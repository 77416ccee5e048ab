CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the project's Python environment (build/venv) with the packages it imports; every target runs with it
# first on PATH, so the benches' post commands (python3 -m gibrel...) find the same packages
VENV = build/venv
PYTHON = $(VENV)/bin/python
PACKAGES = numpy scipy pytest gdstk matplotlib
# written only once pip has installed every package, so an interrupted set-up is redone
READY = $(VENV)/packages.txt
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv run test pytest signoff tables crossings cpu_table layout pictures rules cosim logic flow datasheet clean

all: test

$(READY):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check $(PACKAGES)
	$(VENV)/bin/pip freeze > $@

venv: $(READY)

# whole front end at typical: the trip point of every code, one run a code on all cores (CORES=n for fewer);
# the core is simulated from its extracted layout, so the GDS is drawn first
run: layout
	$(PYTHON) -m gibrel.trip_table --run --corner tt $(if $(CORES),--cores $(CORES))

test: $(READY) pytest rules cosim logic signoff
	@echo "signoff/pending:"
	@cat signoff/pending

pytest: $(READY)
	$(PYTHON) -m pytest -q tests

# every configuration side by side, each printed whole once all have ended
signoff: $(READY)
	@mkdir -p build/logs; pids=""; for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/signoff_$$(basename $$config .toml).txt 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/signoff_$$(basename $$config .toml).txt; done; exit $$status

# gm/ID and delay tables of the kit's devices (generated, committed)
tables: $(READY)
	$(PYTHON) tools/gmid.py

# each block's shortest bench at the crossings of the ranges, outside CI (generated, committed)
crossings: $(READY)
	$(PYTHON) tools/crossings.py

# the CPU of every sign-off run, one run a core on every core (CORES=n for fewer), into doc/cpu_table.rst
# (generated, committed)
cpu_table: layout cosim logic
	$(PYTHON) tools/cpu_table.py $(if $(CORES),--workers $(CORES))

# every drawn block's GDS (build/gds/BLOCK.gds) from its drawing script; the kit's PCells come through
# $$PYTHON_EXE
DRAWN = core divider dac
layout: $(READY)
	@for block in $(DRAWN); do $(PYTHON) layout/$$block.py || exit 1; done

# the committed pictures of the drawn blocks (doc/BLOCK_layout.png)
pictures: layout
	@for block in $(DRAWN); do $(PYTHON) layout/picture.py $$block || exit 1; done

# LU.b and the wide-metal spacing on every built GDS, by the project's own code; signoff does not take
# the figures of a command bench that reads no netlist, so this target fails on any count above zero
rules: layout
	@rm -f build/gds/rules.txt
	@for block in $(DRAWN); do \
	  $(PYTHON) layout/rules.py build/gds/$$block.gds $$block | sed "s/^/$$block: /" | tee -a build/gds/rules.txt; \
	done
	@awk -F' = ' '/_violations = / { count++; if ($$2 != 0) bad = 1 } \
	  END { exit count != 2 * $(words $(DRAWN)) || bad }' build/gds/rules.txt

# the logic: RTL, the kit's cell models and typical Liberty, and the pin order of the gibrel_logic subcircuit
STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY = $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_MODELS = $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
LOGIC_RTL = rtl/gibrel_seq.sv rtl/gibrel_ready.sv rtl/gibrel_logic.sv
LOGIC_PINS = vdd vss clk rst_n test refgood flag_latch code3 code2 code1 code0 \
	dac_code3 dac_code2 dac_code1 dac_code0 flag ready sdo done

# the logic in Icarus for ngspice's d_cosim: build/cosim/gibrel_logic.vvp
cosim:
	@test -n "$(PDK_ROOT)" || { echo "cosim: PDK_ROOT is not set"; exit 1; }
	mkdir -p build/cosim
	iverilog -g2012 -s gibrel_logic_cosim -o build/cosim/gibrel_logic.vvp $(CELL_MODELS) $(LOGIC_RTL) \
	  benches/logic/gibrel_logic_cosim.sv 2> build/cosim/iverilog.log || { cat build/cosim/iverilog.log; exit 1; }

# the logic synthesised on the kit's cells (build/logic/gibrel_logic.v), as a SPICE subcircuit by OpenROAD's
# write_cdl (gibrel_logic.sp), and the initial conditions of its idle state for the power bench (idle_state.sp)
logic: $(READY)
	@test -n "$(PDK_ROOT)" || { echo "logic: PDK_ROOT is not set"; exit 1; }
	mkdir -p build/logic
	yosys -q -l build/logic/yosys.log -p "read_liberty -lib $(LIBERTY); read_slang $(LOGIC_RTL); \
	  hierarchy -check -top gibrel_logic; synth -top gibrel_logic -flatten; dfflibmap -liberty $(LIBERTY); \
	  abc -liberty $(LIBERTY); hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  opt_clean -purge; check -assert; tee -q -o build/logic/cells.txt stat -liberty $(LIBERTY); \
	  write_verilog -noattr -noexpr build/logic/gibrel_logic.v"
	@grep -E "cells$$|Chip area" build/logic/cells.txt
	bash flow/logic_spice.sh build/logic/gibrel_logic.v build/logic/gibrel_logic.sp "$(LOGIC_PINS)"
	$(PYTHON) tools/idle_state.py build/logic/gibrel_logic.v --spice build/logic/gibrel_logic.sp \
	  --liberty $(LIBERTY) --kit $(PDK_ROOT)/ihp-sg13g2 --models $(CELL_MODELS) --instance xlogic \
	  --output build/logic/idle_state.sp

# the logic through the kit's stock OpenROAD flow in build/flow, as the bench seq_flow runs it
flow:
	bash flow/seq_flow.sh

# the datasheet's table and plots from the last `signoff run` of the front end (generated, committed);
# RUN names that run in the table and the plots
datasheet: $(READY)
	$(PYTHON) tools/datasheet.py build/signoff/gibrel "$(RUN)"

clean:
	rm -rf build
