PDK_ROOT ?= /opt/pdk
YOSYS ?= yosys
PYTHON ?= python3

export PDK_ROOT

JOBS ?= $(shell nproc)
SIGNOFF ?= signoff

.PHONY: all logic system test pytest signoff clean

all: logic system

# whole circuit at typical, full scale and 20 dB below
system: logic
	$(SIGNOFF) sim signoff/avelog.toml system --corner typical --at level_db=0,-20

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic
	$(SIGNOFF) run -j $(JOBS) signoff/avelog.toml

test: logic pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

logic: build/cal_ctrl.spice

# abc can hang without TMPDIR where TERM is unset
build/cal_ctrl.json: rtl/cal_ctrl.sv scripts/synth_cal_ctrl.tcl
	mkdir -p build
	TMPDIR=/tmp $(YOSYS) -q -l build/cal_ctrl_synth.log -c scripts/synth_cal_ctrl.tcl

build/cal_ctrl.spice: build/cal_ctrl.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py build/cal_ctrl.json $@

clean:
	rm -rf build
