# Ophmix build
PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
PYTHON ?= python3
YOSYS ?= yosys

export PDK_ROOT
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

.PHONY: all sequencer typical test signoff clean

all: sequencer

sequencer: build/rtl/wake_sequencer.sp

# abc hangs where TMPDIR is long and TERM is unset or dumb
build/rtl/wake_sequencer.json: rtl/wake_sequencer.sv scripts/synth_sequencer.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp TERM=xterm $(YOSYS) -q -l build/rtl/wake_sequencer.yosys.log -c scripts/synth_sequencer.tcl

build/rtl/wake_sequencer.sp: build/rtl/wake_sequencer.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@ \
		--top wake_sequencer --clock ref_clk --source "rtl/wake_sequencer.sv through yosys"

# whole macro at the typical corner, every transistor bench, figures printed
typical: sequencer
	signoff sim signoff/ophmix.toml conversion match lna_noise power powerdown wakeup startup bias_loop --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff: sequencer
	signoff run signoff/ophmix.toml

clean:
	rm -rf build
