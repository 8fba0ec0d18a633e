# ============================================================================
# tests/logic/test_reset.py   known outputs in and after reset
# ============================================================================

import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer
from cocotb.types import Logic, LogicArray

from harness import CONTROL_PERIOD_NS, LoopBench, STATUS
from hacpll import model

OUTPUTS = ["coarse", "fine", "sub", "tail", "prop_en", "target", "div_rst", "locked", "tracking",
           "trim_done", "lol", "slip", "prdata", "pready", "pslverr"]


def unknown(dut, name):
    return not dut._id(name, extended=False).value.is_resolvable


def unknown_everything(dut):
    """Every input unknown, as at power-up before any driver acts."""
    for name, width in (("rst_n", 1), ("dec", 1), ("dec_d", 1), ("amp_hi", 1), ("state", 8),
                        ("psel", 1), ("penable", 1), ("pwrite", 1), ("paddr", 8), ("pwdata", 32)):
        handle = dut._id(name, extended=False)
        handle.value = Logic("X") if width == 1 else LogicArray("X" * width)


@cocotb.test()
async def reset(dut):
    seen = set()
    checks = 0
    count_file = Path(os.environ.get("LOGIC_RESULTS", ".")) / "reset_unknown_outputs.txt"

    # The count is written as each unknown output is found, so a run that
    # stops on one still leaves it.
    def look(when):
        nonlocal checks
        checks += 1
        for name in OUTPUTS:
            if unknown(dut, name) and name not in seen:
                seen.add(name)
                print(f"unknown {name} {when}", file=sys.stderr)
                count_file.write_text(f"{len(seen)} of {len(OUTPUTS)} outputs, found by check {checks}\n")

    # reset asserted before the first clock edge, every other input unknown
    unknown_everything(dut)
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    await Timer(1, unit="ns")
    look("on reset before the first clock")

    # clocks in reset with the loop inputs and bus lines still unknown
    cocotb.start_soon(Clock(dut.clk, CONTROL_PERIOD_NS, unit="ns").start())
    for _ in range(6):
        await FallingEdge(dut.clk)
        look("in reset with the clock running")

    # release and run: preset start at the reset values, then an automatic start
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0
    bench = LoopBench(dut, model.Params.nominal(), noise=True)
    await bench.release()
    for _ in range(400):
        await FallingEdge(dut.clk)
        look("after release")
    await bench.automatic_start()
    for _ in range(2500):
        await FallingEdge(dut.clk)
        look("through the automatic start")
    await bench.read(STATUS)
    look("after a register read")

    # asynchronous reset in operation
    await Timer(3, unit="ns")
    dut.rst_n.value = 0
    await Timer(0.1, unit="ns")
    look("on an asynchronous reset in operation")
    for _ in range(3):
        await FallingEdge(dut.clk)
        look("in the second reset")

    count_file.write_text(f"{len(seen)} of {len(OUTPUTS)} outputs, {checks} checks\n")
    bench.stop()
    assert not seen, f"unknown outputs: {', '.join(sorted(seen))}"
