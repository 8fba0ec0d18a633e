# ============================================================================
# Makefile   build, test and sign-off targets of hacpll
# ============================================================================

PYTHON  ?= python3
BUILD   := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := div2 div16 bbpd bias peakdet clkbuf dco swing pn model loop logic rtl flow
CROSSED := bias peakdet bbpd div2 div16 clkbuf dco

.PHONY: all build plots layout-plot test test-python test-behavioural test-rtl test-cosim test-logic synth-logic flow signoff lock crossings $(BENCHES:%=bench-%) clean

all: build

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build: $(BUILD)/behavioural/dco_beh.osdi $(BUILD)/rtl/pll_cosim.vvp $(BUILD)/extracted/dco_core.fingers.spice

$(BUILD)/behavioural/dco_beh.osdi: behavioural/dco_beh.va
	mkdir -p $(@D)
	openvaf --target_cpu generic $< -o $@

# the DCO core's layout, from the kit's PCells
KLAYOUT_PATH ?= $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/klayout

$(BUILD)/gds/dco_core.gds: layout/dco_core.py
	mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd output=$@ -r $<

# Magic's extraction, with each device's fingers joined again, is the netlist
# that every bench simulates (layout/merge_fingers.py says why)
$(BUILD)/extracted/dco_core.spice: $(BUILD)/gds/dco_core.gds circuits/dco_core.sp
	signoff extract layout/extract.toml dco_core

$(BUILD)/extracted/dco_core.fingers.spice: $(BUILD)/extracted/dco_core.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

# the datasheet's plots, from the data files that a sign-off run's benches
# wrote at typical; a missing file stops the target
RUN ?= $(BUILD)/signoff/hacpll

plots:
	$(PYTHON) doc/plots.py --run $(RUN)

# a picture of the DCO core's layout for the datasheet
layout-plot: $(BUILD)/gds/dco_core.gds layout/plot.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd gds=$< -rd output=doc/dco_layout.png -r layout/plot.py

$(BUILD)/rtl/pll_cosim.vvp: $(wildcard rtl/*.sv)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s pll_cosim $^

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: build test-python test-behavioural test-rtl test-cosim signoff

# measurement, detector, phase-noise and model code, no simulator
test-python:
	$(PYTHON) -m pytest -q tests/test_measure.py tests/test_detector.py tests/test_phase_noise.py tests/test_model.py tests/test_spice.py tests/test_merge_fingers.py tests/test_edge_noise.py tests/test_peakdet.py

test-behavioural: $(BUILD)/behavioural/dco_beh.osdi
	$(PYTHON) -m pytest -q tests/test_behavioural.py

RTL_TESTS := tb_integral tb_lock_detect tb_band_search tb_registers tb_amp_trim tb_pll_ctrl tb_reset

test-rtl:
	mkdir -p $(BUILD)/rtl
	set -e; for bench in $(RTL_TESTS); do \
	  iverilog -g2012 -Wall -I tests/rtl -s $$bench -o $(BUILD)/rtl/$$bench.vvp tests/rtl/$$bench.sv rtl/*.sv; \
	  vvp -n $(BUILD)/rtl/$$bench.vvp; \
	done

test-cosim:
	$(PYTHON) tests/cosim/run_smoke.py $(BUILD)/cosim

# the logic bench alone; signoff runs it as the bench logic
test-logic:
	$(PYTHON) tests/logic/bench.py $(BUILD)/logic

synth-logic:
	mkdir -p $(BUILD)/synth
	yosys -q -l $(BUILD)/synth/pll_ctrl.log -p "read_slang --top pll_ctrl $(wildcard rtl/*.sv); synth; stat"

# the logic's OpenROAD flow alone; signoff runs it as the bench flow
flow:
	$(PYTHON) flow/run.py $(BUILD)/flow

# Every ngspice run of a command bench takes one of a pool of slots, one a
# core, which the benches of all configurations and faults share
# (hacpll/spice.py). signoff keeps half as many benches going as there are
# cores, so that a bench's minutes are not spent waiting for slots.
SLOTS := $(abspath $(BUILD)/ngspice-slots)

signoff: build
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@echo "open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending
	set -e; jobs=$$($(PYTHON) -m hacpll.spice $(SLOTS)); \
	for config in $(CONFIGS); do HACPLL_NGSPICE_SLOTS=$(SLOTS) signoff run -j $$jobs $$config; done

# ----------------------------------------------------------------------------
# Benches, one corner while designing
# ----------------------------------------------------------------------------

CORNER ?= typical

# The whole transistor lock runs longer than sign-off's run limit, so it has a
# configuration of its own outside signoff/. The plot is made when the run
# fails too, because it shows where lock was lost.
lock: build
	signoff sim benches/lock.toml lock --corner typical; status=$$?; \
	$(PYTHON) doc/plots.py lock; \
	exit $$status

# Each block's shortest bench once at the corner crossings, outside sign-off.
# The results are recorded in the README.
crossings: build
	set -e; for bench in $(CROSSED); do \
	  for corner in slow_cold fast_hot_low slow_fast_passives fast_slow_passives; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner; \
	  done; \
	done

$(BENCHES:%=bench-%): bench-%: build
	signoff sim signoff/hacpll.toml $* --corner $(CORNER)

clean:
	rm -rf $(BUILD) spec
