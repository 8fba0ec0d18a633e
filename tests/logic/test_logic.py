# ============================================================================
# tests/logic/test_logic.py   logic bench cases around the loop model
# ============================================================================

import math
import sys

import cocotb

from harness import (CODES, CONTROL_PERIOD_NS, KNEE_CODE, KNEE_SWING, NO_BAND_BIT, PHASE, STATUS, STOPPED_BIT,
                     TIMEOUT_BIT, LoopBench, level_v, peak_to_peak_ps)
from hacpll import model

# ----------------------------------------------------------------------------
# Limits of the cases
# ----------------------------------------------------------------------------
HANDOVER_HZ  = 3.0e6           # band search hand-over
FINE_MIDDLE  = (4, 28)         # middle 80 % of the fine bank, cells
START_CLOCKS = 6000            # restart to lock, about 77 us
HOLD_CLOCKS  = 512             # held in lock after it is declared
HELD_CLOCKS  = 4096            # a held offset runs 32 windows of the reset win_len
BEYOND_HZ    = 2.5e6           # targets beyond the ends of the bank
KNEE_CODES   = 4               # knee selection against the knee, as the swing bench's row

# fb less ref while held may exceed the model's own run of the same case by
# this factor. That run starts from a copy of the plant at the divider
# release, so it draws the same noise, and a logic that follows the model
# holds exactly its peak to peak. With the tracking gain doubled, the
# model's own tracking runs over 24 seeds exceeded it by more than the
# factor in 13 of the 4096-clock holds and 9 of the 512-clock holds.
HOLD_FACTOR  = 1.05


def note(text):
    print(text, file=sys.stderr)


def nominal(**changes):
    return model.Params.nominal().replace(**changes)


def locked_now(record):
    return bool(record.locked) and record.locked[-1] == 1


async def cold_start(dut, params, seed=1, noise=True, start_phase_s=0.1e-9, **fields):
    """Power-up, then an automatic start at the reset register values, run until lock."""
    bench = LoopBench(dut, params, seed=seed, noise=noise, start_phase_s=start_phase_s)
    await bench.power_up()
    start = await bench.automatic_start(**fields)
    await bench.run(START_CLOCKS, until=locked_now)
    return bench, start


def lock_clock(bench, start):
    clock = bench.record.first("locked", 1, start)
    assert clock is not None, "no lock within %d control clocks of the restart" % START_CLOCKS
    return clock


def check_hold(bench, start_clock):
    """Locked, without loss or slip, and fb less ref within HOLD_FACTOR of the model's own
    run's peak to peak, from start_clock on."""
    record = bench.record
    assert all(record.locked[start_clock:]), "locked dropped while held"
    assert not any(record.lol[start_clock:]), "loss of lock while held"
    assert not any(record.slip[start_clock:]), "slip while held"
    theta = record.theta[2 * start_clock:]
    spread = peak_to_peak_ps(theta)
    modelled = bench.model_peak_to_peak_ps(start_clock, len(record.phase))
    note(f"held {len(record.phase) - start_clock} clocks: {spread:.3f} ps peak to peak, "
         f"the model's own run {modelled:.3f} ps")
    assert spread <= HOLD_FACTOR * modelled, \
        f"fb less ref spans {spread:.3f} ps while held, the model's own run {modelled:.3f} ps"
    return spread


def bank_end(params, side):
    """Params moved, by a common shift of every band, so that the highest frequency the loop
    can reach (band 31, fine 32, sub 15, four prop units) lies BEYOND_HZ below the target,
    or the lowest (band 0, fine 0, sub 0, no prop unit) BEYOND_HZ above it."""
    codes, wanted = ((31, 32, 15, 4), model.F_TARGET - BEYOND_HZ) if side == "top" else \
                    ((0, 0, 0, 0), model.F_TARGET + BEYOND_HZ)
    placed = params
    for _ in range(8):
        miss = wanted - model.dco_frequency(placed, *codes)
        if abs(miss) < 1.0:
            break
        placed = placed.replace(f_base_hz=placed.f_base_hz + miss * math.sqrt(placed.capacitance_scale))
    return placed


def codes_of(word):
    return word & 31, (word >> 8) & 63, (word >> 16) & 15, (word >> 20) & 15


async def check_halted(bench, start, status_bits, restarts):
    """The sequencer halted with exactly status_bits of no_band, stopped and acq_timeout set,
    the codes at mid-scale, the prop units parked, restarts divider releases from start, and
    no gear shift or lock."""
    record = bench.record
    halted = record.first("phase", PHASE["halt"], start)
    assert halted is not None, "sequencer did not halt"
    await bench.run(2000)
    status = await bench.read(STATUS)
    coarse, fine, sub, prop_en = codes_of(await bench.read(CODES))
    flags = status & (NO_BAND_BIT | STOPPED_BIT | TIMEOUT_BIT)
    note(f"halted {(halted - start) * CONTROL_PERIOD_NS / 1e3:.2f} us after the restart, status {status:#06x}, "
         f"codes {coarse} {fine} {sub}, {record.restarts} divider releases")
    assert flags == status_bits, f"status {status:#06x}: no_band, stopped, acq_timeout read {flags:#06x}, " \
                                 f"not {status_bits:#06x}"
    assert (coarse, fine, sub) == (16, 16, 8), f"codes {coarse} {fine} {sub}, not mid-scale"
    assert prop_en == 0 and int(bench.dut.prop_en.value) == 0, "prop units not parked"
    assert all(phase == PHASE["halt"] for phase in record.phase[halted:]), "left the halt"
    assert record.restarts == restarts, f"{record.restarts} divider releases, not {restarts}"
    assert not any(record.tracking[start:]) and not any(record.locked[start:]), "shifted or locked"
    return halted


# ============================================================================
# Band search over the tank's capacitance spread
# ============================================================================

@cocotb.test()
@cocotb.parametrize(capacitance=[0.88, 0.91, 0.94, 0.97, 1.0, 1.03, 1.06, 1.09, 1.12])
async def band_search(dut, capacitance):
    bench, start = await cold_start(dut, nominal(capacitance_scale=capacitance))
    record = bench.record
    assert record.handover_hz, "band search did not end"
    residual = record.handover_hz[0]
    coarse, fine, sub = record.handover_codes[0]
    status = await bench.read(STATUS)
    note(f"capacitance x{capacitance}: band {coarse}, fine {fine}, sub {sub}, residual {residual / 1e6:+.3f} MHz")
    assert not status & 8, "no band found"
    assert abs(residual) < HANDOVER_HZ, f"hand-over {residual / 1e6:+.3f} MHz off"
    assert FINE_MIDDLE[0] <= fine <= FINE_MIDDLE[1], f"fine code {fine} outside the bank's middle 80 %"
    assert record.fine_errors == 0, "fine lines not a thermometer code"

    # dividers released for the search, then restarted into acquisition
    restart = record.first("phase", PHASE["run"], start)
    assert record.restarts == 2 and restart is not None, f"{record.restarts} divider releases, not 2"
    assert record.prop_en[restart] == 0b1111 and not record.tracking[restart], "acquisition after the restart"

    locked = lock_clock(bench, start)
    note(f"capacitance x{capacitance}: locked {(locked - start) * CONTROL_PERIOD_NS / 1e3:.2f} us after the restart")
    await bench.run(HOLD_CLOCKS)
    spread = check_hold(bench, locked + 1)
    note(f"capacitance x{capacitance}: held {HOLD_CLOCKS} clocks, {spread:.2f} ps peak to peak")
    bench.stop()


# ============================================================================
# No band
# ============================================================================

@cocotb.test()
@cocotb.parametrize(capacitance=[1.30, 0.75])
async def no_band(dut, capacitance):
    bench = LoopBench(dut, nominal(capacitance_scale=capacitance))
    await bench.power_up()
    start = await bench.automatic_start()
    await bench.run(START_CLOCKS, until=lambda record: record.phase[-1] == PHASE["halt"])
    record = bench.record
    halted = record.first("phase", PHASE["halt"], start)
    assert halted is not None, "sequencer did not halt"
    await bench.run(2000)

    status = await bench.read(STATUS)
    codes = await bench.read(CODES)
    coarse, fine, sub, prop_en = codes & 31, (codes >> 8) & 63, (codes >> 16) & 15, (codes >> 20) & 15
    note(f"capacitance x{capacitance}: no band after {(halted - start) * CONTROL_PERIOD_NS / 1e3:.2f} us, "
         f"codes {coarse} {fine} {sub}, status {status:#06x}")
    assert status & 8, "no-band status bit not set"
    assert (coarse, fine, sub) == (16, 16, 8), f"codes {coarse} {fine} {sub}, not mid-scale"
    assert prop_en == 0 and int(dut.prop_en.value) == 0, "prop units not parked"
    assert not any(record.tracking[start:]) and not any(record.locked[start:]), "loop ran after no band"
    assert all(phase == PHASE["halt"] for phase in record.phase[halted:]), "left the halt"
    bench.stop()


# ============================================================================
# Held frequency offset
# ============================================================================
# Preset start with the DCO's codes held where they start, so the integral
# cannot take out the offset. The prop units stay live.

@cocotb.test()
@cocotb.parametrize(offset_mhz=[-24.0, -11.0, -2.0, 0.6, 5.0, 17.0])
async def held_offset(dut, offset_mhz):
    params = model.place(nominal(), 16, 16 * 16 + 8, 2, offset_mhz * 1e6)
    bench = LoopBench(dut, params)
    bench.held_codes = (16, 16, 8)
    await bench.power_up()
    start = await bench.preset_start(16, 16, 8)
    await bench.run(HELD_CLOCKS)
    record = bench.record
    slips = sum(record.slip[start:])
    note(f"held offset {offset_mhz:+.1f} MHz: {slips} slips, tracking {any(record.tracking[start:])}, "
         f"locked {any(record.locked[start:])}")
    assert not any(record.tracking[start:]), "shifted to tracking on a held offset"
    assert not any(record.locked[start:]), "locked on a held offset"

    # The acquisition limit restarts the preset start every acq_limit windows:
    # the lock detector starts DETECT_AFTER clocks into the run phase and
    # the restart follows the registered flag of the last window.
    regs = model.registers()
    runs = [clock for clock in range(start + 1, len(record.phase))
            if record.phase[clock] == PHASE["run"] and record.phase[clock - 1] != PHASE["run"]]
    loads = [clock for clock in range(start + 1, len(record.phase))
             if record.phase[clock] == PHASE["load"] and record.phase[clock - 1] == PHASE["run"]]
    spans = [load - run for run, load in zip(runs, loads)]
    status = await bench.read(STATUS)
    note(f"held offset {offset_mhz:+.1f} MHz: acquisition limit after {spans} clocks, status {status:#06x}")
    expected = model.Control.DETECT_AFTER + regs["acq_limit"] * regs["win_len"] + 1
    assert len(loads) >= 2 and all(span == expected for span in spans), \
        f"acquisition limit restarts after {spans} clocks, not {expected}"
    assert status & TIMEOUT_BIT and not status & NO_BAND_BIT, "STATUS does not show acq_timeout alone"
    bench.stop()


# ============================================================================
# Gear shift with the preload
# ============================================================================

@cocotb.test()
async def gear_shift(dut):
    bench, start = await cold_start(dut, nominal())
    locked = lock_clock(bench, start)
    await bench.run(HOLD_CLOCKS)
    record = bench.record
    shift = record.first("tracking", 1, start)
    assert shift is not None and shift < locked, "no shift before lock"
    assert record.prop_en[shift - 1] == 0b1111 and record.prop_en[shift] == 0b0001, "prop units at the shift"

    # The accumulator takes the last window's mean plus the preload. The mean
    # is over the window's last 128 clocks, whose levels are the accumulator
    # before each of them, and the window ends on the clock before the shift.
    mean = sum(record.code[shift - 129:shift - 1]) >> 7
    assert record.code[shift] == mean + 38, \
        f"integral took {record.code[shift]}/16 at the shift, not the window mean {mean}/16 plus the preload"

    # Without the preload the three parked units leave a 0.3 MHz step, which
    # the tracking integral takes out over some 40 cycles while fb swings 5
    # to 13 ps. With it the shift adds no swing to the acquisition gear's own.
    before = peak_to_peak_ps(record.theta[2 * shift - 512:2 * shift])
    after = peak_to_peak_ps(record.theta[2 * shift:2 * shift + 512])
    note(f"gear shift at {(shift - start) * CONTROL_PERIOD_NS / 1e3:.2f} us: fb less ref {before:.2f} ps "
         f"peak to peak in the 512 cycles before it, {after:.2f} ps in the 512 after, "
         f"locked {(locked - shift) * CONTROL_PERIOD_NS / 1e3:.2f} us later")
    assert after <= before, f"fb swings {after:.2f} ps after the shift, {before:.2f} ps before it"
    assert not any(record.lol[start:]), "loss of lock through the shift"
    check_hold(bench, locked + 1)
    bench.stop()


# ============================================================================
# Loss of lock and recalibration
# ============================================================================

@cocotb.test()
async def loss_after_lock(dut):
    """A tank step of one band after lock: loss, a new band search, lock again."""
    bench, start = await cold_start(dut, nominal())
    locked = lock_clock(bench, start)
    await bench.run(256)
    step_clock = bench.clocks
    bench.plant.params = nominal(capacitance_scale=1.012)
    await bench.run(START_CLOCKS, until=lambda record: record.lol[-1] and locked_now(record))
    record = bench.record
    lost = record.first("lol", 1, step_clock)
    assert lost is not None, "no loss of lock after the tank step"
    searched = record.first("phase", PHASE["search"], lost)
    relocked = record.first("locked", 1, lost)
    note(f"tank step -30 MHz: loss after {lost - step_clock} clocks, band search again, "
         f"hand-over {record.handover_hz[-1] / 1e6:+.3f} MHz, "
         f"locked again {(relocked - lost) * CONTROL_PERIOD_NS / 1e3 if relocked else float('nan'):.2f} us later")
    assert searched is not None, "loss of lock did not rerun the band search"
    assert len(record.handover_hz) == 2 and abs(record.handover_hz[-1]) < HANDOVER_HZ, "second hand-over"
    assert relocked is not None, "no lock after the recalibration"

    # lol is sticky until written 1
    status = await bench.read(STATUS)
    assert status & 4 and status & 1, "STATUS does not show lol and locked"
    await bench.write(STATUS, 4)
    status = await bench.read(STATUS)
    assert not status & 4 and status & 1, "lol not cleared by writing 1"
    bench.stop()


@cocotb.test()
async def loss_before_lock(dut):
    """A 5 MHz step at the shift: slips in tracking before lock are loss of lock."""
    bench = LoopBench(dut, nominal())
    await bench.power_up()
    start = await bench.automatic_start()
    await bench.run(START_CLOCKS, until=lambda record: record.tracking[-1] == 1)
    record = bench.record
    shift = record.first("tracking", 1, start)
    assert shift is not None, "no shift"
    bench.plant.params = bench.plant.params.replace(f_base_hz=bench.plant.params.f_base_hz + 5e6)
    await bench.run(START_CLOCKS, until=lambda record: record.lol[-1] and locked_now(record))
    lost = record.first("lol", 1, shift)
    assert lost is not None, "no loss of lock after a 5 MHz step in tracking"
    assert not any(record.locked[shift:lost + 1]), "lock declared between the shift and the loss"
    note(f"5 MHz step at the shift: loss {lost - shift} clocks later, before lock; "
         f"slips {sum(record.slip[shift:lost + 1])}")
    relocked = record.first("locked", 1, lost)
    assert relocked is not None, "no lock after the recalibration"
    bench.stop()


# ============================================================================
# Acquisition exit with detector noise
# ============================================================================
# Settled, the acquisition gear's integral (a quarter sub LSB a decision)
# spans 1 to 2 sub LSB a window at 0.5 ps of detector noise, against span_acq
# 3. A preset start on the lock code at 0.5 ps must pass every window's span
# test and shift after the first two windows.

@cocotb.test()
@cocotb.parametrize(seed=[1, 2])
async def acquisition_exit(dut, seed):
    params = model.place(nominal(detector_noise_s=0.5e-12), 16, 264, 2, 0.0)
    bench = LoopBench(dut, params, seed=seed, start_phase_s=0.0)
    await bench.power_up()
    start = await bench.preset_start(16, 16, 8)
    limit = int(dut.span_acq.value)
    spans = []
    while bench.clocks - start < START_CLOCKS and not bench.record.tracking[-1]:
        await bench.run(1)
        if int(dut.lock_detect.window_end.value):
            spans.append(int(dut.lock_detect.code_max.value) - int(dut.lock_detect.code_min.value))
    shift = bench.record.first("tracking", 1, start)
    note(f"0.5 ps detector noise, seed {seed}: acquisition windows span {spans} sub LSB against span_acq {limit}")
    assert shift is not None, "no shift"
    assert max(spans) <= limit, "a settled acquisition window spans more than span_acq"
    assert len(spans) == 2, f"shift after {len(spans)} windows, not the first two"
    bench.stop()


# ============================================================================
# Knee selection in the start-up sequence
# ============================================================================
# The stand-in's knee at 0.95 V lies on setting 5 of the product's levels,
# and the selection must end within KNEE_CODES of its code.

@cocotb.test()
async def knee_selection(dut):
    bench = LoopBench(dut, nominal())
    await bench.power_up()
    start = await bench.automatic_start(knee_enable=1)
    await bench.run(START_CLOCKS, until=locked_now)
    record = bench.record
    searched = record.first("phase", PHASE["search"], start)
    trimmed = record.first("phase", PHASE["trim"], start)
    assert searched is not None and trimmed is not None, "no trim and band search"
    status = await bench.read(STATUS)
    codes = await bench.read(CODES)
    note(f"knee selection: {(searched - trimmed) * CONTROL_PERIOD_NS / 1e3:.2f} us of trim and selection, "
         f"setting {(status >> 8) & 7}, tail {(codes >> 24) & 63}, knee found {bool(status & 32)}")
    setting = max(code for code in range(8) if level_v(code) <= KNEE_SWING)
    tail = (codes >> 24) & 63
    assert status & 16 and status & 32, "trim done and knee found not both set"
    assert (status >> 8) & 7 == setting, f"setting {(status >> 8) & 7} selected, the knee lies on setting {setting}"
    assert abs(tail - KNEE_CODE) <= KNEE_CODES, f"tail code {tail}, {tail - KNEE_CODE:+.1f} codes from the knee"
    locked = lock_clock(bench, start)
    note(f"knee selection: locked {(locked - start) * CONTROL_PERIOD_NS / 1e3:.2f} us after the restart")
    bench.stop()


# ============================================================================
# State sample on a boundary
# ============================================================================

@cocotb.test()
@cocotb.parametrize(sample_ns=[0.0, 0.4])
async def boundary_dither(dut, sample_ns):
    bench = LoopBench(dut, nominal())
    bench.plant.sample_offset_s = sample_ns * 1e-9
    await bench.power_up()
    start = await bench.automatic_start()
    await bench.run(START_CLOCKS, until=locked_now)
    locked = lock_clock(bench, start)
    await bench.run(4096)
    record = bench.record
    states = sorted(set(record.state[locked:]))
    note(f"sample {sample_ns} ns after the edge: states {[model.johnson_index(s) for s in states]} "
         f"while locked, {sum(record.slip[start:])} slips from the restart")
    assert len(states) >= 2, "the sample does not dither, so the case tests nothing"
    check_hold(bench, locked + 1)
    bench.stop()


# ============================================================================
# Lock with detector and DCO noise at the reset register values
# ============================================================================

@cocotb.test()
@cocotb.parametrize(seed=[1, 2, 3])
async def noise_lock(dut, seed):
    start_phase = (0.05e-9, 0.15e-9, 0.25e-9)[seed - 1]
    bench, start = await cold_start(dut, nominal(), seed=seed, start_phase_s=start_phase)
    locked = lock_clock(bench, start)
    await bench.run(4096)
    spread = check_hold(bench, locked + 1)
    note(f"noise seed {seed}: locked {(locked - start) * CONTROL_PERIOD_NS / 1e3:.2f} us after the restart, "
         f"held 4096 clocks, {spread:.2f} ps peak to peak")
    bench.stop()


# ============================================================================
# Targets beyond the ends of the bank
# ============================================================================
# The search refuses a band whose last fine step runs past the bank, so the
# sequencer halts with no band and the codes at mid-scale, after the one
# divider release of the search and without a restart into acquisition.

@cocotb.test()
@cocotb.parametrize(side=["top", "bottom"])
async def beyond_bank(dut, side):
    params = bank_end(nominal(), side)
    reach = model.dco_frequency(params, *((31, 32, 15, 4) if side == "top" else (0, 0, 0, 0)))
    bench = LoopBench(dut, params)
    await bench.power_up()
    start = await bench.automatic_start()
    await bench.run(START_CLOCKS, until=lambda record: record.phase[-1] == PHASE["halt"])
    note(f"{side} of the bank at {reach / 1e9:.6f} GHz, {(reach - model.F_TARGET) / 1e6:+.2f} MHz from the target")
    await check_halted(bench, start, NO_BAND_BIT, 1)
    bench.stop()


# ============================================================================
# Stopped divider
# ============================================================================
# fb held low and the Johnson state frozen. Every trial of the search then
# reads zero, as on frequency, and the search reports no band and stopped.

@cocotb.test()
async def stopped_divider(dut):
    bench = LoopBench(dut, nominal())
    bench.stuck_state = model.johnson_state(5)
    await bench.power_up()
    start = await bench.automatic_start()
    await bench.run(START_CLOCKS, until=lambda record: record.phase[-1] == PHASE["halt"])
    await check_halted(bench, start, NO_BAND_BIT | STOPPED_BIT, 1)
    bench.stop()


# The divider stops once the search has handed over. Acquisition cannot
# shift, so the acquisition limit restarts calibration from LOAD, and the
# second search reports no band and stopped: three divider releases.

@cocotb.test()
async def stopped_after_handover(dut):
    bench = LoopBench(dut, nominal())
    await bench.power_up()
    start = await bench.automatic_start()
    await bench.run(START_CLOCKS, until=lambda record: record.phase[-1] == PHASE["run"])
    record = bench.record
    running = record.first("phase", PHASE["run"], start)
    assert running is not None, "no run phase after the search"
    bench.stuck_state = model.johnson_state(5)
    await bench.run(START_CLOCKS, until=lambda record: record.phase[-1] == PHASE["halt"])
    reloaded = record.first("phase", PHASE["load"], running)
    regs = model.registers()
    expected = model.Control.DETECT_AFTER + regs["acq_limit"] * regs["win_len"] + 1
    assert reloaded is not None and reloaded - running == expected, \
        f"acquisition limit restarted {None if reloaded is None else reloaded - running} clocks into the run phase, " \
        f"not {expected}"
    assert record.first("phase", PHASE["trim"], reloaded) is not None, "no trim after the restart"
    await check_halted(bench, start, NO_BAND_BIT | STOPPED_BIT | TIMEOUT_BIT, 3)
    bench.stop()
