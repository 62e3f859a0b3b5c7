# arupump: build, simulate and sign off.
#
#   make sim CORNER=tt_1v80_27   every bench at one corner (signoff sim, JOBS runs at a time),
#                                one table of figures in build/sim/CORNER/figures.txt
#   make test                    builds from source, runs pytest and signoff run on each
#                                configuration in signoff/, prints signoff/pending
#
# Not built yet (each stands in signoff/pending): make mc, layout, extract, budget, datasheet.

SHELL      := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PDK_ROOT   ?= /opt/pdk
CORNER     ?= tt_1v80_27
PYTHON     ?= python3
VENV       := build/venv
PY         := $(VENV)/bin/python
HD         := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIB     := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE   := $(HD)/spice/sky130_fd_sc_hd.spice
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR := /tmp

JOBS       ?= $(shell nproc)

# Benches of `make sim`: one signoff sim call runs each at the corner, every row at its own
# loads (rail at 0 and 100 uA, loop at 0, 10 and 100 uA, pump at 175 uA), JOBS runs at a
# time, each run in its own folder under build/sim/CORNER/runs/spec/BENCH/.
SIM_BENCHES := pump rail step startup loop loop_model

.PHONY: all venv rtl sim test pytest signoff mc layout extract budget datasheet clean

all: sim

venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ctrl: Yosys maps the RTL to sky130_fd_sc_hd; the SPICE netlist is written from that map on
# every build (generated, never edited by hand).
rtl: build/rtl/ctrl.spice
build/rtl/ctrl.spice: rtl/ctrl.sv tools/netlist_spice.py
	mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -p "read_liberty -lib $(HD_LIB); read_slang $<; \
	  synth -top ctrl -flatten; dfflibmap -liberty $(HD_LIB); abc -liberty $(HD_LIB); \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean -purge; autoname; stat -liberty $(HD_LIB); \
	  write_verilog -noattr build/rtl/ctrl.v; write_json build/rtl/ctrl.json"
	$(PYTHON) tools/netlist_spice.py build/rtl/ctrl.json ctrl $(HD_SPICE) $@ CLK EN CLKG ENS ENB

sim: venv rtl
	rm -rf build/sim/$(CORNER)
	mkdir -p build/sim/$(CORNER)
	status=0; \
	signoff sim signoff/arupump.toml $(SIM_BENCHES) --corner $(CORNER) --samples 0 -j $(JOBS) \
	  --out build/sim/$(CORNER)/runs 2>&1 | tee build/sim/$(CORNER)/sim.log || status=$$?; \
	$(PY) -m arupump.simtable build/sim/$(CORNER) || status=1; \
	echo "table: build/sim/$(CORNER)/figures.txt"; \
	exit $$status

pytest: venv
	$(PY) -m pytest -q tests

signoff: venv rtl
	for c in $(CONFIGS); do signoff run $$c; done

test: venv rtl pytest signoff
	@echo "== signoff/pending: every row, cell and fault not met or not built yet"
	@cat signoff/pending

mc layout extract budget datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
