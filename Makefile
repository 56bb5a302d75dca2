# NOWEL build

IVERILOG       ?= iverilog
IVERILOG_FLAGS ?= -g2012 -Wall
PYTHON         ?= python3
SIGNOFF        ?= signoff

BUILD  := build
CONFIG := signoff/nowel.toml
CORE_CONFIG := signoff/nowel_core.toml
CROSSING_CONFIG := signoff/nowel_crossing.toml
CORNERS := tt ss_hot ss_cold ff_cold ff_hot

# cores for the runs outside CI (mc, delay, crossings, plots)
JOBS ?= 2

# Sequencer for d_cosim (simulation="ivlng")
SEQ_BUILD := $(BUILD)/seq
SEQ_TOP   := nowel_seq_cosim
SEQ_RTL   := rtl/nowel_seq_cosim.sv rtl/nowel_seq.sv
SEQ_VVP   := $(SEQ_BUILD)/nowel_seq.vvp

# Python packages of requirements.txt, installed once for a fresh machine
PYTHON_PACKAGES := $(BUILD)/python-packages.stamp

# Drawn sensing core
CORE_GDS := $(BUILD)/gds/nowel_core.gds
LAYOUT   := $(wildcard layout/*.py)

.PHONY: all python-packages seq seq-bench seq-reset seq-lint seq-flow gds trip mc test pytest signoff gmid delay crossings plots clean

all: seq gds

python-packages: $(PYTHON_PACKAGES)

$(PYTHON_PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(@D)
	touch $@

gds: $(CORE_GDS)

$(CORE_GDS): $(LAYOUT) | $(PYTHON_PACKAGES)
	$(PYTHON) layout/nowel_core.py

seq: $(SEQ_VVP)

$(SEQ_VVP): $(SEQ_RTL) Makefile
	mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s $(SEQ_TOP) -o $@ $(SEQ_RTL)

# Sequencer testbench and reset test in Icarus, lint, and the stock OpenROAD flow
seq-bench:
	$(PYTHON) tools/seq_sim.py bench

seq-reset:
	$(PYTHON) tools/seq_sim.py reset

seq-lint:
	verilator --lint-only -Wall rtl/nowel_seq.sv

seq-flow:
	$(PYTHON) tools/seq_flow.py

# Trip current at tt, both dropouts
trip: seq gds
	$(SIGNOFF) sim $(CONFIG) trip --corner tt --samples 0

pytest: $(PYTHON_PACKAGES)
	$(PYTHON) -m pytest -q tests

# Whole sign-off of each configuration, then the list of what is still open.
# Fails on SIGNOFF FAIL or ERROR of any, or on a run that took nowel_core from its
# schematic, which kind models does not check. The summed run time is the CPU budget.
signoff: seq gds
	status=0; \
	for config in $(CORE_CONFIG) $(CONFIG) $(CROSSING_CONFIG); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	for run in nowel nowel_crossing; do \
	  $(PYTHON) tools/check_extracted.py $(BUILD)/signoff/$$run nowel_core || status=1; \
	done; \
	$(PYTHON) tools/run_time.py $(BUILD)/signoff/nowel_core $(BUILD)/signoff/nowel $(BUILD)/signoff/nowel_crossing || status=1; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Trip mismatch with 200 samples at the binding corners, on the extracted core; outside CI
mc: seq gds
	$(SIGNOFF) sim $(CONFIG) trip --corner ff_cold,ss_cold --samples 200 -j $(JOBS) --out $(BUILD)/mc

test: pytest signoff

# gm/ID tables at every corner, kept in build/gmid/CORNER
gmid:
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) gmid --corner $$corner --samples 0 || exit 1; \
	  mkdir -p $(BUILD)/gmid/$$corner; \
	  cp $(BUILD)/signoff/nowel.sim.gmid/spec/gmid/$$corner/*.csv $(BUILD)/gmid/$$corner/; \
	done

# Delay tables at every corner, kept in build/delay/CORNER, then the slowest corner
# of each figure. The drawn core's netlist is flat, so the tables take the schematic.
delay:
	$(SIGNOFF) sim $(CONFIG) delay --schematic --samples 0 -j $(JOBS) --out $(BUILD)/delay/sim \
	  --corner $$(echo $(CORNERS) | tr ' ' ',')
	for corner in $(CORNERS); do \
	  mkdir -p $(BUILD)/delay/$$corner; \
	  cp $(BUILD)/delay/sim/spec/delay/$$corner/*.csv $(BUILD)/delay/$$corner/ || exit 1; \
	done
	$(PYTHON) tools/delay.py worst $(BUILD)/delay $(CORNERS)

# Corner crossings beyond the locked corners, outside CI
crossings:
	$(SIGNOFF) run bench/crossings/nowel_crossings.toml -j $(JOBS) --out $(BUILD)/crossings

# Datasheet plots in doc/, from their own runs on the extracted core, outside CI.
# The histogram reads a finished make mc from MC. The ramp-rate run feeds a table of
# the datasheet, read from the trip of each run that it prints (its bench has no row,
# so its spec/values.csv stays empty).
PLOTS := $(BUILD)/plots
MC    ?= $(BUILD)/mc

plots: seq gds $(PYTHON_PACKAGES)
	$(SIGNOFF) sim $(CONFIG) trip --samples 30 -j $(JOBS) --out $(PLOTS)/trip_corners \
	  --corner $$(echo $(CORNERS) | tr ' ' ',')
	$(SIGNOFF) sim $(CONFIG) trip --corner tt --at temp=-40,125 --samples 30 -j $(JOBS) --out $(PLOTS)/trip_temp
	$(SIGNOFF) sim $(CONFIG) trip_wave --corner tt,ss_hot,ff_cold --at dropout=0.6 -j $(JOBS) --out $(PLOTS)/trip_wave
	$(SIGNOFF) sim $(CONFIG) wake_wave --corner tt --at dropout=0.2 -j $(JOBS) --out $(PLOTS)/wake_wave
	$(SIGNOFF) sim $(CONFIG) trip_ramp --corner tt,ss_hot,ff_cold --at dropout=0.2 \
	  --at ramp_ma_us=0.1,0.2,0.5,1,2,5,10 -j $(JOBS) --out $(PLOTS)/trip_ramp
	$(PYTHON) tools/datasheet_plots.py --corners $(PLOTS)/trip_corners --temperatures $(PLOTS)/trip_temp \
	  --hysteresis $(PLOTS)/trip_wave --wake $(PLOTS)/wake_wave --mismatch $(MC) --out doc

clean:
	rm -rf $(BUILD)
