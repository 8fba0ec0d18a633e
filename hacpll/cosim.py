# ============================================================================
# hacpll/cosim.py   control logic in Icarus for the loop benches
# ============================================================================

import re
import subprocess

from hacpll import spice

INPUTS = ["clk_ctrl", "rst_n", "dec", "dec_d", "amp_hi"] + [f"state{index}" for index in range(8)]
OUTPUTS = ([f"coarse{index}" for index in range(5)] + [f"fine{index}" for index in range(32)]
           + [f"sub{index}" for index in range(4)] + [f"tail{index}" for index in range(6)]
           + [f"prop_en{index}" for index in range(4)] + [f"target{index}" for index in range(3)]
           + ["div_rst_req", "locked", "tracking", "trim_done", "lol", "slip"])


def build(folder, tag, **registers):
    """Compile pll_cosim with this run's register values; returns the .vvp name.

    ngspice lowers the case of sim_args, so the name is lower case and the
    deck runs in the folder that holds it."""
    name = f"ctrl_{tag}.vvp".lower()
    command = ["iverilog", "-g2012", "-s", "pll_cosim", "-o", str(folder / name)]
    command += [f"-Ppll_cosim.{key.upper()}={value}" for key, value in registers.items()]
    command += sorted(str(path) for path in (spice.ROOT / "rtl").glob("*.sv"))
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationError(f"iverilog failed: {done.stderr.strip()}")
    return name


def instance(vvp, inputs=INPUTS, outputs=OUTPUTS):
    """d_cosim with its bridges. Node names are the logic's own; d_cosim takes each port MSB first."""
    digital_in = [f"{node}_d" for node in inputs]
    digital_out = [f"{node}_d" for node in outputs]
    return "\n".join([
        f"aadc [{' '.join(inputs)}] [{' '.join(digital_in)}] ctrl_adc",
        ".model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f"actrl [{' '.join(reversed(digital_in))}] [{' '.join(reversed(digital_out))}] ctrl",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p',
        f"adac [{' '.join(digital_out)}] [{' '.join(outputs)}] ctrl_dac",
        ".model ctrl_dac dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p",
    ])


def reset_value(name):
    """Reset value of one register, the parameter NAME of rtl/pll_cosim.sv."""
    text = (spice.ROOT / "rtl/pll_cosim.sv").read_text()
    found = re.search(rf"\b{name.upper()}\s*=\s*\d+'([bdh])([0-9a-fA-F_]+)", text)
    if not found:
        raise spice.SimulationError(f"no reset value of {name.upper()} in rtl/pll_cosim.sv")
    return int(found[2].replace("_", ""), {"b": 2, "d": 10, "h": 16}[found[1]])


def localparam(module, name):
    """An integer localparam of rtl/MODULE.sv."""
    text = (spice.ROOT / f"rtl/{module}.sv").read_text()
    found = re.search(rf"\blocalparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
    if not found:
        raise spice.SimulationError(f"no integer localparam {name} in rtl/{module}.sv")
    return int(found[1])
