# ============================================================================
# Makefile   build, test and sign-off targets of hacpll
# ============================================================================

PYTHON  ?= python3
BUILD   := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := div2 div16 bbpd bias peakdet clkbuf dco swing pn model loop logic rtl
CROSSED := bias peakdet bbpd div2 div16 clkbuf dco

.PHONY: all build test test-python test-behavioural test-rtl test-cosim test-logic synth-logic signoff lock crossings $(BENCHES:%=bench-%) clean

all: build

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build: $(BUILD)/behavioural/dco_beh.osdi $(BUILD)/rtl/pll_cosim.vvp

$(BUILD)/behavioural/dco_beh.osdi: behavioural/dco_beh.va
	mkdir -p $(@D)
	openvaf --target_cpu generic $< -o $@

$(BUILD)/rtl/pll_cosim.vvp: $(wildcard rtl/*.sv)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s pll_cosim $^

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: build test-python test-behavioural test-rtl test-cosim signoff

# measurement, detector, phase-noise and model code, no simulator
test-python:
	$(PYTHON) -m pytest -q tests/test_measure.py tests/test_detector.py tests/test_phase_noise.py tests/test_model.py tests/test_spice.py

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
# configuration of its own outside signoff/. The plot is kept when the run
# fails, because it shows where lock was lost.
lock: build
	signoff sim benches/lock.toml lock --corner typical; status=$$?; \
	cp build/signoff/hacpll-lock.sim.lock/spec/lock/typical/lock_transient.png doc/lock_transient.png; \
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
