# ============================================================================
# tests/logic/harness.py   pll_ctrl closed around the loop model in cocotb
# ============================================================================

import copy
import math
import sys
from dataclasses import dataclass, field

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from hacpll import model, trip

CONTROL_PERIOD_NS = 12.8

# ----------------------------------------------------------------------------
# Register map
# ----------------------------------------------------------------------------
CTRL, PRESET, TRIM, SEARCH, GAIN, WINDOW, LIMIT, SPAN, STATUS, CODES, BAND = range(0, 44, 4)

RESTART_BIT = 1 << 8
MANUAL_BIT  = 1 << 0
GEAR_BIT    = 1 << 1
TRIM_BIT    = 1 << 2
KNEE_BIT    = 1 << 3
SEARCH_BIT  = 1 << 4

# STATUS bits
LOCKED_BIT  = 1 << 0
TRACKING_BIT = 1 << 1
LOL_BIT     = 1 << 2
NO_BAND_BIT = 1 << 3
STOPPED_BIT = 1 << 7
TIMEOUT_BIT = 1 << 11

# register fields the cases write, as (word, shift, width)
FIELDS = {"count_len": (SEARCH, 0, 8), "count_gap": (SEARCH, 8, 8), "fine_offset": (SEARCH, 16, 6),
          "start_wait": (TRIM, 0, 8), "shift_preload": (GAIN, 16, 8), "ki_trk": (GAIN, 8, 8),
          "win_len": (WINDOW, 0, 9), "acq_limit": (WINDOW, 24, 8)}

PHASE = dict(load=0, wait=1, trim=2, search=3, restart=4, run=5, halt=6)

# ----------------------------------------------------------------------------
# Amplitude stand-in
# ----------------------------------------------------------------------------
# Swing against tail code as the swing bench measures it at typical. The
# knee lies at code 27.9 on the extracted core and near 0.95 V of
# differential peak (the README, sections 1 and 2.2), and below it the
# swing rises 33 mV a code (the swing bench's trimmed codes 15 and 21 for
# 0.45 and 0.65 V, in the knee selection attempts, section 1). Above the knee
# the stand-in rises a third of that, below the half that defines the knee,
# so the start-up ends on setting 5 as the swing bench does at typical. The
# levels are the product's, from hacpll.trip.
KNEE_CODE    = 27.9
KNEE_SWING   = 0.95
SLOPE_BELOW  = 0.033
SLOPE_ABOVE  = 0.011


def swing_v(tail, knee=KNEE_CODE):
    if tail <= knee:
        return max(KNEE_SWING + SLOPE_BELOW * (tail - knee), 0.0)
    return KNEE_SWING + SLOPE_ABOVE * (tail - knee)


level_v = trip.level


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
    compared: int = 0                                # control clocks compared with the model's copy
    mismatches: list = field(default_factory=list)   # first difference of each run phase

    def first(self, name, value=1, start=0):
        """Control clock at which a flag first takes value, or None."""
        values = getattr(self, name)
        for clock in range(start, len(values)):
            if values[clock] == value:
                return clock
        return None


# ============================================================================
# The model's own run
# ============================================================================

class ModelRun:
    """The model's closed loop from one entry to the run phase: a copy of the
    plant at that clock, so that it draws the same noise, and the model's
    control at the case's registers. `start` is the record index of its
    first control clock."""

    def __init__(self, plant, regs, codes, tracking, start, held_codes=None):
        self.plant = copy.deepcopy(plant)
        self.control = model.Control(regs, *codes, tracking=tracking)
        self.held_codes = held_codes
        self.start = start
        self.theta = []
        self.ended = False

    @property
    def live(self):
        return not (self.ended or self.control.searching)

    def step(self):
        coarse, fine, sub, prop_en = self.control.codes()
        if self.held_codes is not None:
            coarse, fine, sub = self.held_codes
        self.plant.set_codes(coarse, fine, sub, prop_en)
        for _ in range(2):
            dec, dec_d, state = self.plant.step()
            self.theta.append(self.plant.phase_error_s)
        self.control.clock(dec, dec_d, state)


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
    swing before it, so its answer reaches the logic one clock later.

    From each entry to the run phase, the model's control copy is fed the
    same decisions and Johnson states as the logic, and its accumulator,
    gear, lock state and prop units are compared with the logic's on every
    control clock until it leaves the run phase. Beside it the model runs
    its own closed loop from a copy of the plant, for the hold limits."""

    def __init__(self, dut, params, seed=1, noise=True, start_phase_s=0.1e-9, knee_code=KNEE_CODE):
        self.dut = dut
        self.knee_code = knee_code
        self.params = params
        self.plant = model.Plant(params, seed=seed, noise=noise)
        self.plant.hold()
        self.start_phase_s = start_phase_s
        self.record = Record()
        self.held_codes = None
        self.stuck_state = None
        self.registers = model.registers()
        self.copy = None
        self.model_runs = []
        self.clocks = 0
        self._div_rst = 1
        self._amp_next = 0
        self._phase = PHASE["load"]
        self._phase_before = PHASE["load"]
        self._copy_fed = False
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
        self._control_fields(control)
        await self.write(CTRL, control | RESTART_BIT)
        return self.clocks

    async def preset_start(self, coarse, fine, sub, **fields):
        """Manual start on preset codes, in acquisition unless start_gear is given."""
        control = await self.read(CTRL)
        control |= MANUAL_BIT
        if "start_gear" in fields:
            control = (control & ~GEAR_BIT) | (GEAR_BIT if fields.pop("start_gear") else 0)
        if "trim_enable" in fields:
            control = (control & ~TRIM_BIT) | (TRIM_BIT if fields.pop("trim_enable") else 0)
        preset = await self.read(PRESET)
        preset = (preset & 0x3f000000) | (sub << 16) | (fine << 8) | coarse
        await self.write(PRESET, preset)
        self.registers.update(preset_coarse=coarse, preset_fine=fine, preset_sub=sub)
        await self._write_fields(fields)
        await self.write(CTRL, control)
        self._control_fields(control)
        await self.write(CTRL, control | RESTART_BIT)
        return self.clocks

    async def _write_fields(self, fields):
        for name, value in fields.items():
            address, shift, width = FIELDS[name]
            word = await self.read(address)
            mask = ((1 << width) - 1) << shift
            await self.write(address, (word & ~mask) | ((value << shift) & mask))
            self.registers[name] = value & ((1 << width) - 1)

    def _control_fields(self, control):
        for name, bit in (("manual", MANUAL_BIT), ("start_gear", GEAR_BIT), ("trim_enable", TRIM_BIT),
                          ("knee_enable", KNEE_BIT), ("lol_search", SEARCH_BIT)):
            self.registers[name] = int(bool(control & bit))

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
            in_reset = not dut.rst_n.value.is_resolvable or int(dut.rst_n.value) == 0
            restarting = dut.restart.value.is_resolvable and int(dut.restart.value) == 1

            # the model's copy against the logic, after the clock it was fed
            if self.copy is not None:
                self._compare(record, in_reset)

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

            # the model's copy and its own run start with each entry to the run phase
            entered = phase == PHASE["run"] and self._phase_before != PHASE["run"]
            if entered and not in_reset:
                regs = dict(self.registers)
                tracking = bool(dut.tracking.value)
                self.copy = model.Control(regs, coarse, fine, sub, tracking=tracking)
                self._copy_fed = False
                for run in self.model_runs:
                    run.ended = True
                self.model_runs.append(ModelRun(plant, regs, (coarse, fine, sub), tracking, len(record.phase),
                                                self.held_codes))
            self._phase_before = phase

            if self.held_codes is not None:
                coarse, fine, sub = self.held_codes
            plant.set_codes(coarse, fine, sub, prop_en)

            # two reference cycles
            for _ in range(2):
                dec, dec_d, state = plant.step()
                record.theta.append(plant.phase_error_s)
                record.frequency.append(plant.frequency_hz)
            if self.stuck_state is not None:
                # a stopped divider: fb held low reads late, the state frozen
                dec, dec_d, state = 1, 1, self.stuck_state
            for run in self.model_runs:
                if run.live and run.start + len(run.theta) // 2 == len(record.phase):
                    run.step()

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

            # A register restart or a reset on the next edge takes the logic
            # out of the run phase where the copy cannot follow.
            if self.copy is not None:
                if in_reset or restarting:
                    self.copy = None
                else:
                    self.copy.clock(dec, dec_d, state)
                    self._copy_fed = True

    def _compare(self, record, in_reset):
        if not self._copy_fed:
            return
        self._copy_fed = False
        dut, copy_ = self.dut, self.copy
        if in_reset:
            self.copy = None
            return
        logic = (int(dut.integral.accumulator.value), int(dut.tracking.value), int(dut.locked.value),
                 int(dut.prop_en.value))
        copied = (copy_.integral.accumulator, int(copy_.tracking), int(copy_.locked), copy_.prop_en)
        record.compared += 1
        if logic != copied:
            record.mismatches.append(f"clock {len(record.phase)}: logic accumulator, tracking, locked, prop_en "
                                     f"{logic}, model {copied}")
            self.copy = None
        elif copy_.searching:
            # loss of lock with a new search, or the acquisition limit: the model stops here
            self.copy = None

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
        """Stop driving. Any difference from the model's control copy fails the case here."""
        self._running = False
        record = self.record
        print(f"{record.compared} control clocks compared with the model's copy", file=sys.stderr)
        assert not record.mismatches, f"the logic left the model's control copy: {record.mismatches[0]}"
        assert record.compared or PHASE["run"] not in record.phase, "run phase never compared with the model"

    def model_peak_to_peak_ps(self, start, end):
        """fb less ref peak to peak in the model's own run over record clocks start to end."""
        for run in self.model_runs:
            if run.start <= start and run.start + len(run.theta) // 2 >= end:
                return peak_to_peak_ps(run.theta[2 * (start - run.start):2 * (end - run.start)])
        raise AssertionError(f"the model's own run does not cover clocks {start} to {end}")


def peak_to_peak_ps(values):
    return (max(values) - min(values)) * 1e12 if values else math.nan
