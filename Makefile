PDK_ROOT ?= /opt/pdk
YOSYS ?= yosys
IVERILOG ?= iverilog
PYTHON ?= python3

export PDK_ROOT

JOBS ?= $(shell nproc)
SIGNOFF ?= signoff
MAGIC ?= magic

.PHONY: all logic cosim layout system characterise crossings test pytest signoff clean

all: logic cosim system

# whole circuit at typical, full scale and 20 dB below
system: logic cosim layout
	$(SIGNOFF) sim signoff/avelog.toml system --corner typical --at level_db=0,-20

# runs too long for the sign-off: recovery from a packet 20 dB above full scale,
# a weak packet 10 ms after cal_done at fast_hot (without mismatch and on the
# samples of detection_mismatch, whose corner --corner replaces), the weak
# packet on those samples at typical, the linearity bench at both ends of the
# input common mode, and the passband's change from 1.62 to 1.98 V
characterise: logic cosim layout
	$(SIGNOFF) sim characterise/avelog.toml overload --corner typical --out build/signoff/overload
	$(SIGNOFF) sim characterise/avelog.toml system --corner fast_hot --at level_db=-20 --at idle_ms=10 \
		--out build/signoff/after_idle
	$(SIGNOFF) sim -j $(JOBS) characterise/avelog.toml system --corner typical --at level_db=-20 --samples 3 \
		--out build/signoff/mismatch
	$(SIGNOFF) sim -j $(JOBS) characterise/avelog.toml linearity --corner typical,slow_cold,fast_hot \
		--at common_mode=0.3,0.7 --out build/signoff/common_mode
	$(SIGNOFF) sim -j $(JOBS) characterise/avelog.toml passband_supply --corner typical,slow_cold,fast_hot \
		--out build/signoff/supply_change

CROSSINGS = slow_cold_high_supply,fast_hot_low_supply,slow_passives_low,fast_passives_high

# each block's shortest bench at the crossings of supply, temperature and passives
crossings: logic cosim layout
	$(SIGNOFF) sim -j $(JOBS) characterise/crossings.toml passband linearity stability startup calibration \
		--samples 0 --corner $(CROSSINGS) --out build/signoff/crossings

pytest:
	$(PYTHON) -m pytest -q tests

# both configurations run, and either one failing fails the target
signoff: logic cosim layout
	status=0; \
	$(SIGNOFF) run -j $(JOBS) signoff/avelog.toml || status=1; \
	$(SIGNOFF) run -j $(JOBS) signoff/ldi.toml || status=1; \
	exit $$status

test: logic cosim layout pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

logic: build/cal_ctrl.spice

# abc can hang without TMPDIR where TERM is unset
build/cal_ctrl.json: rtl/cal_ctrl.sv scripts/synth_cal_ctrl.tcl
	mkdir -p build
	TMPDIR=/tmp $(YOSYS) -q -l build/cal_ctrl_synth.log -c scripts/synth_cal_ctrl.tcl

build/cal_ctrl.spice: build/cal_ctrl.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py build/cal_ctrl.json $@

# the rtl with the kit's clock gate, for d_cosim in the whole-circuit benches
cosim: build/cal_ctrl_cosim.vvp

KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

build/cal_ctrl_cosim.vvp: rtl/cal_ctrl.sv benches/cal_ctrl_cosim.v
	mkdir -p build
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s cal_ctrl_cosim -o $@ \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v rtl/cal_ctrl.sv benches/cal_ctrl_cosim.v

# the drawn integrators, from their generated schematics
LDI_CELLS = ldi1 ldi2 ldi3 ldi4
LDI_GDS = $(LDI_CELLS:%=build/layout/%.gds)

layout: $(LDI_GDS)

$(LDI_GDS) &: layout/ldi.tcl $(LDI_CELLS:%=cells/%.spice)
	mkdir -p build/layout
	rm -f $(LDI_GDS)
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ldi.tcl \
		</dev/null >build/layout/magic.log 2>&1
	@for gds in $(LDI_GDS); do test -s $$gds || { echo "$$gds not written, see build/layout/magic.log"; exit 1; }; done

clean:
	rm -rf build
