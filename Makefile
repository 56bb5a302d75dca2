# NOWEL build

IVERILOG       ?= iverilog
IVERILOG_FLAGS ?= -g2012 -Wall
PYTHON         ?= python3
SIGNOFF        ?= signoff

BUILD  := build
CONFIG := signoff/nowel.toml
CORNERS := tt ss_hot ss_cold ff_cold ff_hot

# Sequencer for d_cosim (simulation="ivlng")
SEQ_BUILD := $(BUILD)/seq
SEQ_TOP   := nowel_seq_cosim
SEQ_RTL   := rtl/nowel_seq_cosim.sv rtl/nowel_seq.sv
SEQ_VVP   := $(SEQ_BUILD)/nowel_seq.vvp

.PHONY: all seq trip test pytest signoff gmid clean

all: seq

seq: $(SEQ_VVP)

$(SEQ_VVP): $(SEQ_RTL) Makefile
	mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s $(SEQ_TOP) -o $@ $(SEQ_RTL)

# Trip current at tt, both dropouts
trip: seq
	$(SIGNOFF) sim $(CONFIG) trip --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

# Whole sign-off, then the list of what is still open. Fails on SIGNOFF FAIL or ERROR.
signoff: seq
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: pytest signoff

# gm/ID tables at every corner, kept in build/gmid/CORNER
gmid:
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) gmid --corner $$corner --samples 0 || exit 1; \
	  mkdir -p $(BUILD)/gmid/$$corner; \
	  cp $(BUILD)/signoff/nowel.sim.gmid/spec/gmid/$$corner/*.csv $(BUILD)/gmid/$$corner/; \
	done

clean:
	rm -rf $(BUILD)
