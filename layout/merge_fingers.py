#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py   one device per finger group of the extracted core
# ============================================================================
# Magic gives every gate finger of dco_core its own device, about 1,200 of
# them, which made each DCO transient three to four times slower than the
# schematic's 300. Fingers with the same terminals, model and length are
# joined into one device of ng fingers with their widths and junction areas
# summed. Every parasitic capacitor is kept as extracted.
#
# Magic puts a shared diffusion's area on one finger and writes as=0 on the
# others, and the kit's MOSFET subcircuit computes its own source area where
# as is 0. The fingers' sum gives each junction once, and a group whose
# source area is still 0 (a varactor whose line's junction Magic gave to the
# other side's device) gets a vanishing one, so the kit adds none.
#
# usage: merge_fingers.py MAGIC_NETLIST OUTPUT

import re
import sys
from pathlib import Path

MOSFET   = re.compile(r"sg13_(lv|hv)_(n|p)mos")
SUMMED   = ("w", "ad", "as", "pd", "ps")
SWAPPED  = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE    = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NO_AREA  = 1e-24           # m2, above the kit's 1e-50 test for a missing source area


def number(text):
    """A SPICE value with its scale letter."""
    found = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not found:
        raise ValueError(f"unreadable value {text}")
    return float(found.group(1)) * SCALE[found.group(2)]


def merged(lines):
    groups, order, rest = {}, [], []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or not MOSFET.fullmatch(words[5]):
            rest.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        if set(values) - set(SUMMED) - {"l", "ng", "pre_layout", "m"}:
            raise ValueError(f"unexpected parameters in: {line}")
        if values.get("m", "1") != "1":
            raise ValueError(f"a multiplied device can't be merged: {line}")

        # source and drain in a fixed order, with their junctions
        if source < drain:
            drain, source = source, drain
            values = {SWAPPED.get(key, key): value for key, value in values.items()}
        key = (drain, gate, source, bulk, model, values["l"], values.get("pre_layout", "1"))
        if key not in groups:
            groups[key] = dict.fromkeys(SUMMED, 0.0) | {"ng": 0}
            order.append(key)
        group = groups[key]
        for name in SUMMED:
            group[name] += number(values.get(name, "0"))
        group["ng"] += int(values.get("ng", "1"))

    devices = []
    for index, key in enumerate(order):
        drain, gate, source, bulk, model, length, layout = key
        group = groups[key]
        group["as"] = group["as"] or NO_AREA
        devices.append(f"Xm{index} {drain} {gate} {source} {bulk} {model} w={group['w'] * 1e6:.6g}u l={length} "
                       f"ng={group['ng']} ad={group['ad'] * 1e12:.6g}p as={group['as'] * 1e12:.6g}p "
                       f"pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u pre_layout={layout}")
    return rest, devices


def main(source, target):
    lines = Path(source).read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError(f"{source}: continuation lines are not expected in Magic's netlist")
    ends = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    rest, devices = merged(lines[:ends])
    header = [line for line in rest if line.startswith("*") or line.lower().startswith(".subckt")]
    others = [line for line in rest if line not in header]
    text = header + [f"* {len(devices)} MOSFETs from their fingers, by layout/merge_fingers.py"] + devices + others
    Path(target).write_text("\n".join(text + lines[ends:]) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py MAGIC_NETLIST OUTPUT")
    main(*sys.argv[1:])
