# arupump: build, simulate and sign off.
#
#   make sim CORNER=tt_1v80_27   every bench at one corner (signoff sim, JOBS runs at a time),
#                                one table of figures in build/sim/CORNER/figures.txt
#   make test                    builds from source, runs pytest and signoff run --release on each
#                                configuration in signoff/, prints signoff/pending
#
#   make layout                  draws the regulator core (build/layout/regulator.gds)
#   make extract                 its C-only extraction through signoff (build/extracted/)
#   make mc N=40                 fixed-seed mismatch at ss_1v62_m40: output-error histogram
#                                with the error model's predicted sigma beside it
#                                (build/mc/mc.txt, build/mc/mc_histogram.png)
#   make window                  the rail bench's window start checked again: four fixed-seed
#                                samples at ss_1v62_m40 read to 17 us, the share of each
#                                offset that each window start holds (build/window/window.txt)
#   make crossings               each block's shortest bench at the crossings of the
#                                specification's ranges (outside CI); table in the README
#   make budget CORNER=...       the error model fitted at that corner: its budget term by term
#                                (build/budget/CORNER/budget.txt and budget.json)
#   make flow                    ctrl through the stock OpenROAD flow (build/flow/), timed at
#                                the slow and fast corners: setup and hold slack, violations
#   make ctrl-tb                 ctrl's self-checking bench and reset test in Icarus
#   make datasheet               doc/datasheet.md (generated) from the last signoff runs, make budget
#                                and make mc, running those first where their outputs are absent
#   make curves                  the datasheet's curves (generated PNGs in doc/): the loop bench's
#                                from the last signoff run of signoff/arupump.toml (make signoff;
#                                fails, naming it, where its runs are absent), the rest from
#                                signoff sim runs at CURVE_CORNER
#

SHELL      := /bin/bash
.DELETE_ON_ERROR:
.SHELLFLAGS := -eo pipefail -c
PDK_ROOT   ?= /opt/pdk
CORNER     ?= tt_1v80_27
PYTHON     ?= python3
PYTHON_EXE ?= python3
VENV       := build/venv
PY         := $(VENV)/bin/python
HD         := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIB     := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE   := $(HD)/spice/sky130_fd_sc_hd.spice
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR := /tmp

JOBS       ?= $(shell nproc)
N          ?= 40

# Benches of `make sim`: one signoff sim call runs each at the corner, every row at its own
# loads (rail at 0 and 100 uA, loop at 0, 10 and 100 uA, pump at 175 uA), JOBS runs at a
# time, each run in its own folder under build/sim/CORNER/runs/spec/BENCH/; a second call
# runs the drawn regulator's own benches reg and psr (signoff/regulator.toml) into build/sim/CORNER/reg/,
# and a third the model bench loop_model on the schematic (it probes the pass device's
# small-signal parameters by name, which an extraction renumbers) into build/sim/CORNER/model/.
SIM_BENCHES := pump rail step startup dropout loop

.PHONY: all venv rtl flow ctrl-tb sim settled crossings test pytest signoff mc mc-png window layout extract layout-png budget datasheet curves clean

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

# ctrl's place and route: the stock OpenROAD flow ($(FLOW_HOME), sky130hd) on the mapped
# netlist above, its final timing at the slow and fast corners and its figures (flow/run.sh,
# the command of the bench ctrl_flow); everything under build/flow/.
flow: rtl
	bash flow/run.sh

# ctrl's Icarus benches (the commands of ctrl_bench and ctrl_reset), in build/tb/.
ctrl-tb:
	bash rtl/tb/run.sh ctrl_tb
	bash rtl/tb/run.sh ctrl_reset_tb

sim: venv rtl layout
	rm -rf build/sim/$(CORNER)
	mkdir -p build/sim/$(CORNER)
	status=0; \
	signoff sim signoff/arupump.toml $(SIM_BENCHES) --corner $(CORNER) --samples 0 -j $(JOBS) \
	  --out build/sim/$(CORNER)/runs 2>&1 | tee build/sim/$(CORNER)/sim.log || status=$$?; \
	signoff sim signoff/regulator.toml reg psr --corner $(CORNER) --samples 0 -j $(JOBS) \
	  --out build/sim/$(CORNER)/reg 2>&1 | tee -a build/sim/$(CORNER)/sim.log || status=$$?; \
	signoff sim signoff/arupump.toml loop_model --schematic --corner $(CORNER) --samples 0 \
	  --out build/sim/$(CORNER)/model 2>&1 | tee -a build/sim/$(CORNER)/sim.log || status=$$?; \
	$(PY) -m arupump.simtable build/sim/$(CORNER) || status=1; \
	echo "table: build/sim/$(CORNER)/figures.txt"; \
	exit $$status

# The settled start of the rail, step, loop and dropout decks (benches/start.spice): the settle bench
# at each corner and load, 60 us from an EN-low start, on the extracted regulator; its state
# at a clock edge, and the dc pass's state that the rail deck's per-sample start is shifted
# from (benches/dcpass.spice), become benches/settled.spice (generated, committed with
# arupump/settled.py).
# Rerun after any change to the circuit or its layout.
SETTLE_CORNERS := tt_1v80_27,ss_1v62_m40,ff_1v98_85
settled: venv rtl layout
	signoff sim signoff/arupump.toml settle --corner $(SETTLE_CORNERS) --at iload=0,10u,100u \
	  --samples 0 -j $(JOBS) --out build/settled
	$(PY) -m arupump.settled build/settled signoff/arupump.limits.toml > build/settled.spice
	mv build/settled.spice benches/settled.spice

# Crossings of the specification's ranges (outside CI): the pump bench (schematic), the drawn
# regulator alone (reg, extracted, 0 and 100 uA) and the whole circuit (rail, extracted
# regulator, 100 uA) at the corners X1-X4 of crossings/*.toml, which include the signoff/
# configurations and add those corners. arupump/crossings.py reads each run's post.log,
# compares its figures with the locked rows they feed and writes build/crossings/table.md
# and the README's crossings block (generated; crossings/notes.md, hand-written, below the
# table). A failed run is a row FAILED in the table, and the target then exits non-zero, as
# it does when a figure misses a row. The rail takes its window at 35-40 us (t_win): its
# settled start is a locked corner's state at the same supply, not the crossing's own.
CROSSINGS := X1,X2,X3,X4
crossings: venv rtl layout
	rm -rf build/crossings
	mkdir -p build/crossings
	status=0; \
	signoff sim crossings/arupump.toml pump --corner $(CROSSINGS) --at iload=175u --samples 0 \
	  -j $(JOBS) --out build/crossings/pump 2>&1 | tee build/crossings/pump.log || status=$$?; \
	signoff sim crossings/regulator.toml reg --corner $(CROSSINGS) --at iload=0,100u --samples 0 \
	  -j $(JOBS) --out build/crossings/reg 2>&1 | tee build/crossings/reg.log || status=$$?; \
	signoff sim crossings/arupump.toml rail --corner $(CROSSINGS) --at iload=100u --at t_win=35u --samples 0 \
	  -j $(JOBS) --out build/crossings/rail 2>&1 | tee build/crossings/rail.log || status=$$?; \
	$(PY) -m arupump.crossings build/crossings --crossings $(CROSSINGS) \
	  --expect pump:175u --expect reg:0,100u --expect rail:100u \
	  --limits signoff/arupump.limits.toml --limits signoff/regulator.limits.toml \
	  --config crossings/arupump.toml --config crossings/regulator.toml \
	  --notes crossings/notes.md --readme README.md || status=1; \
	echo "table: build/crossings/table.md"; \
	exit $$status

pytest: venv
	$(PY) -m pytest -q tests

# Each configuration at the release bars (--release: a pending signoff item fails instead of
# standing open; only a row with three recorded attempts in its locked out_of_reach may stand),
# except a configuration with a signoff item (a NAME:CHECK key) in signoff/pending: that one runs
# without --release, so that its open rows are printed and SIGNOFF OPEN exits 0, and this says
# so; SIGNOFF OPEN is not signed off. --release comes back by itself once nothing is open.
signoff: venv rtl layout
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  if grep -q "^$$n:" signoff/pending; then \
	    echo "== $$c: signoff items open in signoff/pending ($$(grep -c "^$$n:" signoff/pending)):" \
	      "signoff run without --release; its SIGNOFF OPEN is not signed off"; \
	    signoff run $$c || exit $$?; \
	  else \
	    signoff run --release $$c || exit $$?; \
	  fi; \
	done

test: venv rtl pytest signoff
	@echo "== signoff/pending: every row, cell and fault not met or not built yet"
	@cat signoff/pending

# The drawn regulator core: layout/regulator.tcl draws it with the kit's Magic generators
# into build/layout/ (regulator.gds and the cells' .mag files; never committed). Magic exits 0
# on a script error, so the folder is emptied first (a .mag left from an earlier build would be
# loaded and drawn over) and the GDS must be there, with no error in the log. The GDS is
# rebuilt when the script changes (a planted layout fault patches it), and not otherwise, so
# that two make sim runs at different corners can share it.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/regulator.gds
build/layout/regulator.gds: layout/regulator.tcl
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/regulator.tcl < /dev/null > build/layout/magic.log 2>&1
	@if grep -E '^Error|error while|invalid command' build/layout/magic.log; then \
	  echo "make layout: Magic reported an error (build/layout/magic.log)"; exit 1; fi
	test -s build/layout/regulator.gds
	@grep '^regulator:' build/layout/magic.log

# C-only extraction of the drawn core, matched against its schematic (LVS):
# build/extracted/regulator.spice.
extract: layout
	signoff extract signoff/regulator.toml regulator

# The layout picture for the docs (generated: doc/regulator_layout.png, by tools/layout_png.py).
layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/regulator.gds doc/regulator_layout.png

# Mismatch: the rail bench at the mismatch_yield row's corner and load, N samples with
# signoff's fixed seeds, the whole circuit with the regulator extracted (its layout key), in
# build/mc/spec/rail/; signoff sim also runs the point once without mismatch. arupump.mc reads
# every sample's post.log, prints the histogram of VOUT - 2.5 V, N, the count within +-50 mV,
# mean, sigma and worst, and fails if a sample is missing, failed or garbled. Beside them the
# error model's prediction at the same corner and load (the model bench, build/mc_model): its
# systematic error and its sigma from the block mismatch set, printed and drawn over the histogram.
MC_CORNER := ss_1v62_m40
MC_LOAD   := 100u
# The window starts at 12 us, not at the rail bench's 1 us: the rail deck's dc pass starts
# each sample within 2 % of its own offset (run W3: 1.000-1.016 of each offset from t = 0, four
# samples read to 17 us), and the later window also leaves out the nominal circuit's slow tail
# (VB's filter), which moves VOUT by about 0.06 mV between 8 and 16 us at ss (runs W3, C9).
# Before the dc pass make mc took 10-15 us (run MC2).
MC_TWIN   := 12u
mc: venv rtl layout
	status=0; \
	signoff sim signoff/arupump.toml rail --corner $(MC_CORNER) --samples $(N) --at iload=$(MC_LOAD) --at t_win=$(MC_TWIN) \
	  -j $(JOBS) --out build/mc 2>&1 | tee build/mc.log || status=$$?; \
	mkdir -p build/mc; mv build/mc.log build/mc/sim.log; \
	rm -rf build/mc_model; \
	signoff sim signoff/arupump.toml model --corner $(MC_CORNER) --samples 0 --at iload=$(MC_LOAD) \
	  --out build/mc_model 2>&1 | tee build/mc/model.log || status=$$?; \
	$(PY) -m arupump.mc build/mc --samples $(N) --model build/mc_model/spec/model/$(MC_CORNER)_iload_$(MC_LOAD)/model.json \
	  || status=1; \
	exit $$status

# The rail bench's window start checked again (benches/rail.sp says what the window must hold):
# four fixed-seed samples and the nominal run at MC_CORNER, MC_LOAD with the window at 15 us,
# read by arupump.window against that settled window: the share of each sample's offset that
# each start holds, each sample's settling (tau, A) and the shortest start at which all hold
# 0.95. About 10.5 CPU-minutes (run MB3 at 15 us: five runs to 17 us).
WINDOW_SAMPLES := 4
window: venv rtl layout
	rm -rf build/window
	signoff sim signoff/arupump.toml rail --corner $(MC_CORNER) --samples $(WINDOW_SAMPLES) --at iload=$(MC_LOAD) \
	  --at t_win=15u -j $(JOBS) --out build/window 2>&1 | tee build/window.log
	mv build/window.log build/window/sim.log
	$(PY) -m arupump.window build/window --samples $(WINDOW_SAMPLES)

# The histogram for the docs (generated: doc/mc_histogram.png is build/mc/mc_histogram.png of
# the last make mc run, N=40 unless told); it copies that run's plot and does not run it again.
mc-png:
	@test -s build/mc/mc_histogram.png || { echo "make mc-png: no build/mc/mc_histogram.png; run make mc first"; exit 1; }
	cp build/mc/mc_histogram.png doc/mc_histogram.png

# The error budget at one corner: the model bench (block runs on the extracted regulator, the
# model, the whole circuit at the same corner and 100 uA) in build/budget/CORNER/runs;
# arupump.budget prints the budget term by term (systematic and 3 sigma), their sum against
# +-50 mV and the noise estimate, and writes build/budget/CORNER/budget.json for the datasheet.
BUDGET_SIM = signoff sim signoff/arupump.toml model --corner $(CORNER) --samples 0
budget: venv rtl layout
	rm -rf build/budget/$(CORNER)
	mkdir -p build/budget/$(CORNER)
	$(BUDGET_SIM) --out build/budget/$(CORNER)/runs 2>&1 | tee build/budget/$(CORNER)/sim.log
	$(PY) -m arupump.budget build/budget/$(CORNER) --corner $(CORNER) \
	  --command "$(BUDGET_SIM) --out build/budget/$(CORNER)/runs"

# The datasheet (generated: doc/datasheet.md, by arupump/datasheet.py; commit it with its
# generator). Its inputs are file targets, each made only when absent: the last signoff run of
# each configuration (spec/values.csv, spec/table.md and report.json under build/signoff/NAME/),
# the error budget at BUDGET_CORNER and the mismatch histogram. arupump.datasheet fails, and
# writes nothing, on a missing input, an unparsed line, a row without a value at one of its
# corners (unless signoff/pending lists it) or a run whose inputs differ from HEAD's files.
# Its supply rejection section reads the loop (and psr) runs of the same signoff runs, and
# doc/supply_rejection.png must be the plot of those runs (doc/curves.json holds the sha256 of
# each post.log it plotted): after a new signoff run, make curves before make datasheet.
# After a change to the circuit, remove build/signoff/NAME (or rerun signoff) before it.
BUDGET_CORNER := ss_1v62_m40
DATASHEET_IN := build/signoff/arupump/spec/values.csv build/signoff/regulator/spec/values.csv \
  build/budget/$(BUDGET_CORNER)/budget.json build/mc/mc.txt
datasheet: venv $(DATASHEET_IN)
	$(PY) -m arupump.datasheet --budget build/budget/$(BUDGET_CORNER)/budget.json --out doc/datasheet.md

build/signoff/arupump/spec/values.csv: | venv rtl layout
	signoff run signoff/arupump.toml
	test -s $@

build/signoff/regulator/spec/values.csv: | venv layout
	signoff run signoff/regulator.toml
	test -s $@

build/budget/$(BUDGET_CORNER)/budget.json:
	$(MAKE) budget CORNER=$(BUDGET_CORNER)
	test -s $@

# a make mc run for the datasheet also refreshes doc/mc_histogram.png, its plot in the docs
build/mc/mc.txt:
	$(MAKE) mc N=$(N)
	$(MAKE) mc-png
	test -s $@

# The datasheet's curves (generated: doc/startup.png, load_step.png, loop_gain.png, ripple.png,
# vres_load.png, supply_rejection.png and their list doc/curves.json, by arupump/curves.py;
# commit them with it). The loop bench's curves, loop_gain.png at CURVE_CORNER and
# supply_rejection.png at the three corners and 0, 10 and 100 uA, are read from the runs of the
# last sign-off, CURVE_SIGNOFF (build/signoff/arupump/spec/loop/, left by `signoff run
# signoff/arupump.toml`, i.e. make signoff or make test): nine whole-circuit runs of about 5
# CPU-minutes each, not simulated twice. make curves does not run them: it checks them first
# and fails (exit 1, nothing written) when they are absent or incomplete, naming that command.
# Two signoff sim calls at CURVE_CORNER, each into its own folder (a second call would empty the
# first's), make the rest: rail, step and startup at their rows' loads, and the pump bench at
# CURVE_LOADS. Each caption names its run and netlists; the signoff sim runs are not a sign-off.
CURVE_CORNER  := tt_1v80_27
CURVE_LOADS   := 25u,50u,100u,175u,250u
CURVE_SIGNOFF := build/signoff/arupump
curves: venv rtl layout
	$(PY) -m arupump.curves --check --signoff $(CURVE_SIGNOFF) --corner $(CURVE_CORNER)
	rm -rf build/curves
	mkdir -p build/curves
	signoff sim signoff/arupump.toml rail step startup --corner $(CURVE_CORNER) --samples 0 \
	  -j $(JOBS) --out build/curves/whole 2>&1 | tee build/curves/whole.log
	signoff sim signoff/arupump.toml pump --corner $(CURVE_CORNER) --at iload=$(CURVE_LOADS) \
	  --samples 0 -j $(JOBS) --out build/curves/pump 2>&1 | tee build/curves/pump.log
	$(PY) -m arupump.curves --whole build/curves/whole --pump build/curves/pump \
	  --signoff $(CURVE_SIGNOFF) --corner $(CURVE_CORNER) --out doc

clean:
	rm -rf build
