# ============================================================================
# tests/logic/harness.py   pll_ctrl closed around the loop model in cocotb
# ============================================================================

import math
from dataclasses import dataclass, field

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from hacpll import model

CONTROL_PERIOD_NS = 12.8

# ----------------------------------------------------------------------------
# Register map
# ----------------------------------------------------------------------------
CTRL, PRESET, TRIM, SEARCH, GAIN, WINDOW, LIMIT, SPAN, STATUS, CODES, BAND = range(0, 44, 4)

RESTART_BIT = 1 << 8
MANUAL_BIT  = 1 << 0
TRIM_BIT    = 1 << 2
KNEE_BIT    = 1 << 3
SEARCH_BIT  = 1 << 4

PHASE = dict(load=0, wait=1, trim=2, search=3, restart=4, run=5, halt=6)

# ----------------------------------------------------------------------------
# Amplitude stand-in
# ----------------------------------------------------------------------------
# Swing rises 30 mV a tail code to the plateau knee and 5 mV a code above
# it. The detector's levels run from 0.80 to 1.15 V in eight settings.
KNEE_CODE = 40


def swing_v(tail, knee=KNEE_CODE):
    return 0.03 * min(tail, knee) + 0.005 * max(tail - knee, 0)


def level_v(target):
    return 0.80 + 0.05 * target


# ============================================================================
# Record of one run
# ============================================================================

@dataclass
class Record:
    theta: list = field(default_factory=list)        # fb less ref, each reference cycle, s
    frequency: list = field(default_factory=list)    # DCO frequency, each reference cycle, Hz
    phase: list = field(default_factory=list)        # sequencer phase, each control clock
    tracking: list = field(default_factory=list)
    locked: list = field(default_factory=list)
    lol: list = field(default_factory=list)
    slip: list = field(default_factory=list)
    state: list = field(default_factory=list)        # Johnson state as driven, each control clock
    code: list = field(default_factory=list)         # integral accumulator, 1/16 sub LSB
    prop_en: list = field(default_factory=list)
    handover_hz: list = field(default_factory=list)  # DCO less target as each band search ends
    handover_codes: list = field(default_factory=list)
    restarts: int = 0
    fine_errors: int = 0

    def first(self, name, value=1, start=0):
        """Control clock at which a flag first takes value, or None."""
        values = getattr(self, name)
        for clock in range(start, len(values)):
            if values[clock] == value:
                return clock
        return None


# ============================================================================
# Bench
# ============================================================================

class LoopBench:
    """pll_ctrl, the model's plant and the amplitude stand-in, one control clock a step.

    Inputs are driven and outputs read on the falling control edge, so every
    value is settled. The two reference cycles between rising control edges
    are stepped with the codes registered on the first of them, and the
    second cycle's decisions and Johnson state are what the logic samples on
    the next rising edge. The comparator decides on the rising edge from the
    swing before it, so its answer reaches the logic one clock later."""

    def __init__(self, dut, params, seed=1, noise=True, start_phase_s=0.1e-9, knee_code=KNEE_CODE):
        self.dut = dut
        self.knee_code = knee_code
        self.params = params
        self.plant = model.Plant(params, seed=seed, noise=noise)
        self.plant.hold()
        self.start_phase_s = start_phase_s
        self.record = Record()
        self.held_codes = None
        self.clocks = 0
        self._div_rst = 1
        self._amp_next = 0
        self._phase = PHASE["load"]
        self._running = False

    # ------------------------------------------------------------------------
    # Power-up and reset
    # ------------------------------------------------------------------------
    async def power_up(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.dec.value = 1
        dut.dec_d.value = 1
        dut.state.value = 0
        dut.amp_hi.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        cocotb.start_soon(Clock(dut.clk, CONTROL_PERIOD_NS, unit="ns").start())
        for _ in range(4):
            await FallingEdge(dut.clk)
        await self.release()

    async def release(self):
        """Release reset on a falling edge and start driving the loop."""
        await FallingEdge(self.dut.clk)
        self.dut.rst_n.value = 1
        self._running = True
        cocotb.start_soon(self._drive())

    # ------------------------------------------------------------------------
    # APB
    # ------------------------------------------------------------------------
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.clk)
        dut.penable.value = 1
        await FallingEdge(dut.clk)
        error = int(dut.pslverr.value)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        if error:
            raise AssertionError(f"APB write to {address:#04x} returned an error")

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await FallingEdge(dut.clk)
        dut.penable.value = 1
        await Timer(1, unit="ns")
        data = int(dut.prdata.value)
        error = int(dut.pslverr.value)
        await FallingEdge(dut.clk)
        dut.psel.value = 0
        dut.penable.value = 0
        if error:
            raise AssertionError(f"APB read of {address:#04x} returned an error")
        return data

    async def automatic_start(self, **fields):
        """Clear manual, write any other register fields given, and restart the sequencer."""
        control = await self.read(CTRL)
        control &= ~MANUAL_BIT
        for name, bit in (("trim_enable", TRIM_BIT), ("knee_enable", KNEE_BIT), ("lol_search", SEARCH_BIT)):
            if name in fields:
                control = (control & ~bit) | (bit if fields.pop(name) else 0)
        await self._write_fields(fields)
        await self.write(CTRL, control)
        await self.write(CTRL, control | RESTART_BIT)
        return self.clocks

    async def preset_start(self, coarse, fine, sub, **fields):
        """Manual start on preset codes, in acquisition unless start_gear is given."""
        control = await self.read(CTRL)
        control |= MANUAL_BIT
        if "start_gear" in fields:
            control = (control & ~2) | (2 if fields.pop("start_gear") else 0)
        if "trim_enable" in fields:
            control = (control & ~TRIM_BIT) | (TRIM_BIT if fields.pop("trim_enable") else 0)
        preset = await self.read(PRESET)
        preset = (preset & 0x3f000000) | (sub << 16) | (fine << 8) | coarse
        await self.write(PRESET, preset)
        await self._write_fields(fields)
        await self.write(CTRL, control)
        await self.write(CTRL, control | RESTART_BIT)
        return self.clocks

    async def _write_fields(self, fields):
        layout = {"count_len": (SEARCH, 0, 8), "count_gap": (SEARCH, 8, 8), "fine_offset": (SEARCH, 16, 6),
                  "start_wait": (TRIM, 0, 8), "shift_preload": (GAIN, 16, 8)}
        for name, value in fields.items():
            address, shift, width = layout[name]
            word = await self.read(address)
            mask = ((1 << width) - 1) << shift
            await self.write(address, (word & ~mask) | ((value << shift) & mask))

    # ------------------------------------------------------------------------
    # One control clock
    # ------------------------------------------------------------------------
    async def _drive(self):
        dut = self.dut
        plant = self.plant
        record = self.record
        while self._running:
            await FallingEdge(dut.clk)
            self.clocks += 1

            div_rst = int(dut.div_rst.value)
            coarse = int(dut.coarse.value)
            fine_lines = int(dut.fine.value)
            sub = int(dut.sub.value)
            prop_en = int(dut.prop_en.value)
            tail = int(dut.tail.value)
            target = int(dut.target.value)
            phase = int(dut.sequencer.phase.value)

            # dividers
            if div_rst and not self._div_rst:
                plant.hold()
            elif self._div_rst and not div_rst:
                plant.restart(self.start_phase_s)
                record.restarts += 1
            self._div_rst = div_rst

            # hand-over of each band search
            if self._phase == PHASE["search"] and phase != PHASE["search"]:
                record.handover_hz.append(plant.frequency_hz - model.F_TARGET)
                record.handover_codes.append((plant.coarse, plant.fine, plant.sub))
            self._phase = phase

            # codes
            fine = bin(fine_lines).count("1")
            if fine_lines != (1 << fine) - 1:
                record.fine_errors += 1
            if self.held_codes is not None:
                coarse, fine, sub = self.held_codes
            plant.set_codes(coarse, fine, sub, prop_en)

            # two reference cycles
            for _ in range(2):
                dec, dec_d, state = plant.step()
                record.theta.append(plant.phase_error_s)
                record.frequency.append(plant.frequency_hz)

            amp_hi = self._amp_next
            self._amp_next = int(swing_v(tail, self.knee_code) > level_v(target))

            dut.dec.value = dec
            dut.dec_d.value = dec_d
            dut.state.value = state
            dut.amp_hi.value = amp_hi

            record.phase.append(phase)
            record.tracking.append(int(dut.tracking.value))
            record.locked.append(int(dut.locked.value))
            record.lol.append(int(dut.lol.value))
            record.slip.append(int(dut.slip.value))
            record.state.append(state)
            record.code.append(int(dut.integral.accumulator.value))
            record.prop_en.append(prop_en)

    async def run(self, clocks, until=None):
        """Run up to `clocks` control clocks, or until until(record) holds. Returns the clocks run."""
        start = self.clocks
        while self.clocks - start < clocks:
            await FallingEdge(self.dut.clk)
            await Timer(1, unit="ns")
            if until is not None and until(self.record):
                break
        return self.clocks - start

    def stop(self):
        self._running = False


def peak_to_peak_ps(values):
    return (max(values) - min(values)) * 1e12 if values else math.nan
