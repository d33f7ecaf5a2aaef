# Ophmix build
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
HOST_PYTHON ?= python3
YOSYS ?= yosys
VENV := build/venv
PYTHON := $(VENV)/bin/python3

export PDK_ROOT FLOW_HOME
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

# The benches' post steps call python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv sequencer layout pictures typical test signoff crossings mismatch records figures clean

all: venv sequencer layout

# pinned Python packages, in a venv of our own so that an empty HOME works
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

sequencer: build/rtl/wake_sequencer.sp

# abc hangs where TMPDIR is long and TERM is unset or dumb
build/rtl/wake_sequencer.json: rtl/wake_sequencer.sv scripts/synth_sequencer.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp TERM=xterm $(YOSYS) -q -l build/rtl/wake_sequencer.yosys.log -c scripts/synth_sequencer.tcl

# The benches take the routed netlist from the stock OpenROAD flow in build/flow.
# The synthesised netlist sets its port order.
FLOW_FILES := scripts/flow_sequencer.py scripts/netlist_spice.py $(wildcard scripts/flow/*)

build/rtl/wake_sequencer.sp: rtl/wake_sequencer.sv build/rtl/wake_sequencer.json $(FLOW_FILES)
	$(HOST_PYTHON) scripts/flow_sequencer.py --work build/flow --spice $@ --ports-from build/rtl/wake_sequencer.json

# the flow again, with its figures
.PHONY: flow
flow:
	$(HOST_PYTHON) scripts/flow_sequencer.py --work build/flow

# drawn cells from the kit's PCells; KLayout takes its PCell library from KLAYOUT_PATH
DRAWN := lna quad ptat_bias if_load level_shifter
MACRO := ophmix_core
layout: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/merged/%.spice) \
	build/gds/$(MACRO).gds build/merged/$(MACRO).spice build/lef/$(MACRO).lef

# The kit's PCell library writes fixed names into TMPDIR, so every run gets its own.
build/gds/%.gds: scripts/draw_core.py scripts/draw_%.py
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
		klayout -zz -r scripts/draw_core.py -rd cells=$* && rm -rf $$scratch

# The hard macro: the drawn cells and the sequencer's routed GDS from the flow, placed and
# wired by scripts/draw_macro.py
build/gds/$(MACRO).gds: scripts/draw_core.py scripts/draw_macro.py $(DRAWN:%=build/gds/%.gds) build/rtl/wake_sequencer.sp
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
		klayout -zz -r scripts/draw_macro.py && rm -rf $$scratch

# its abstract, written by Magic with the inside hidden
build/lef/$(MACRO).lef: build/gds/$(MACRO).gds scripts/macro_lef.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		scripts/macro_lef.tcl > build/lef/$(MACRO).log 2>&1
	test -s $@

# The whole macro's netlist also moves its wiring capacitors under 0.1 fF between two nets
# to ground: the sequencer's cells give it thousands, which slow its transient threefold.
build/merged/$(MACRO).spice: build/gds/$(MACRO).gds scripts/merge_fingers.py signoff/$(MACRO).toml circuits/$(MACRO).sp
	@mkdir -p $(@D) build/extracted
	signoff extract -D merged= signoff/$(MACRO).toml $(MACRO) --to build/extracted --out build/extract/$(MACRO)
	$(HOST_PYTHON) scripts/merge_fingers.py build/extracted/$(MACRO).spice $@ --ground-coupling-below 1e-16

# The netlist that every row simulates: Magic's extraction (signoff extract, told by
# -D merged= to give Magic's own netlist), with alike parallel MOS fingers merged into
# one instance each. Each cell's logs go to a folder of their own.
build/merged/%.spice: build/gds/%.gds scripts/merge_fingers.py signoff/%.toml circuits/%.sp
	@mkdir -p $(@D) build/extracted
	signoff extract -D merged= signoff/$*.toml $* --to build/extracted --out build/extract/$*
	$(HOST_PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

# layout pictures for the README and the datasheet, committed
pictures: $(DRAWN:%=doc/figures/%_layout.png) doc/figures/$(MACRO)_layout.png

doc/figures/%_layout.png: build/gds/%.gds scripts/plot_layout.py
	klayout -zz -r scripts/plot_layout.py -rd gds=$< -rd png=$@

# every transistor bench at the typical corner with the leaf cells extracted, and the whole
# macro's conversion extracted, four at a time; each prints its figures as it ends
typical: all
	$(PYTHON) scripts/typical.py --jobs 4

test: venv
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/ophmix.toml

# crossings of the specification's ranges, and both power-down decks at ss_cold, outside CI
crossings: all
	signoff sim benches/crossings/crossings.toml startup bias_loop match lna_noise conversion if_offset powerdown powerdown_novdd \
		--corner ff_hot_low,ss_cold_bcs,ff_hot_wcs,ss_hot_bcs --samples 0 -j 2 --out build/crossings
	signoff sim signoff/ophmix.toml powerdown powerdown_novdd --corner ss_cold -j 2 --out build/powerdown_cold

# Mismatch outside CI: 100 samples of the noise figure and the IF offset at tt; 30 of the
# conversion and the match at ss_hot, with the CB current's spread and S11's mean plus three
# sigma; 20 of the compression point at ss_cold and ss_hot, with its mean minus three sigma
mismatch: all
	signoff sim signoff/ophmix.toml lna_noise if_offset --corner tt --samples 100 --seed 1 -j 2 --out build/mismatch
	signoff sim benches/records/records.toml conversion match --corner ss_hot --samples 30 --seed 11 -j 2 --out build/mismatch_input
	signoff sim benches/records/records.toml compression --samples 20 --seed 11 -j 2 --out build/mismatch_compression

# records too long for CI: the model over the band at tt and ss_hot and over the IF, the
# model's LO feedthrough over 100 mismatch samples, the transistor two-tone at tt and ss_cold in both gain modes,
# blocking in both gain modes at tt and ss_cold, the model against a low-gain transistor
# conversion at every corner, and the wake-up, S11 and LNA noise figure with the leaf cells
# extracted beside the whole macro extracted
records: all
	signoff sim benches/records/records.toml band --corner tt,ss_hot -j 2 --out build/records
	signoff sim benches/records/records.toml if_noise --corner tt -j 2 --out build/records_if_noise
	signoff sim benches/records/records.toml lo_mismatch --corner tt --samples 100 --seed 1 -j 2 --out build/records_mismatch
	signoff sim benches/records/records.toml two_tone --corner tt,ss_cold --at pin_dbm=-40,-35,-30 -j 2 --out build/records_two_tone
	signoff sim benches/records/records.toml two_tone --corner tt,ss_cold --at gain_mode=1 --at pin_dbm=-28 --at check_dbm=-24 -j 2 --out build/records_two_tone_low
	signoff sim benches/records/records.toml blocking --corner tt,ss_cold -j 2 --out build/records_blocking
	signoff sim benches/records/records.toml model_low -j 2 --out build/records_model_low
	signoff sim signoff/ophmix.toml wakeup --corner tt,ss_cold --samples 0 -j 2 --out build/records_leaf_wakeup
	signoff sim signoff/ophmix.toml match lna_noise --corner tt,ss_hot --samples 0 -j 2 --out build/records_leaf_input
	signoff sim benches/records/macro.toml wakeup --corner tt,ss_cold --samples 0 -j 2 --out build/records_macro_wakeup
	signoff sim benches/records/macro.toml match lna_noise --corner tt,ss_hot --samples 0 -j 2 --out build/records_macro_input

# datasheet curves from the last whole run of signoff/ophmix.toml and the records, committed
figures:
	$(PYTHON) scripts/plot_datasheet.py --runs build/signoff/ophmix/spec --records build/records/spec \
		--two-tone build/records_two_tone/spec --blocking build/records_blocking/spec

clean:
	rm -rf build
