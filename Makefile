# NOWEL build

IVERILOG       ?= iverilog
IVERILOG_FLAGS ?= -g2012 -Wall

BUILD := build

# Sequencer for d_cosim (simulation="ivlng")
SEQ_BUILD := $(BUILD)/seq
SEQ_TOP   := nowel_seq_cosim
SEQ_RTL   := rtl/nowel_seq_cosim.sv rtl/nowel_seq.sv
SEQ_VVP   := $(SEQ_BUILD)/nowel_seq.vvp

.PHONY: all seq clean

all: seq

seq: $(SEQ_VVP)

$(SEQ_VVP): $(SEQ_RTL) Makefile
	mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s $(SEQ_TOP) -o $@ $(SEQ_RTL)

clean:
	rm -rf $(SEQ_BUILD)
