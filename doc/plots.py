#!/usr/bin/env python3
# ============================================================================
# plots.py   datasheet plots from the benches' data files
# ============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc"
RUN = ROOT / "build/signoff/hacpll"
LOCK_RUN = ROOT / "build/signoff/hacpll-lock.sim.lock"
CORNER = "typical"

SIZE = (5.0, 3.5)              # inches
DPI = 90
Q_TYPICAL = 11                 # the coil's Q at 25 C


class PlotError(RuntimeError):
    pass


# ============================================================================
# Data files
# ============================================================================

class Runs:
    """Run folders, searched in order for a bench's data file at the corner."""

    def __init__(self, folders, out):
        self.folders = [Path(folder) for folder in folders]
        self.out = Path(out)

    def find(self, bench, *parts):
        tried = [folder / "spec" / bench / CORNER / Path(*parts) for folder in self.folders]
        for path in tried:
            if path.is_file():
                return path
        raise PlotError("missing data file " + " or ".join(str(path) for path in tried))

    def glob(self, bench, pattern):
        tried = [folder / "spec" / bench / CORNER for folder in self.folders]
        for folder in tried:
            found = sorted(folder.glob(pattern))
            if found:
                return found
        raise PlotError("missing data file " + " or ".join(str(folder / pattern) for folder in tried))

    def read(self, bench, *parts):
        path = self.find(bench, *parts)
        try:
            return json.loads(path.read_text()), path
        except json.JSONDecodeError as error:
            raise PlotError(f"{path}: {error}") from error


def run_folder(path):
    """The run folder above a data file: FOLDER/spec/BENCH/CORNER/..."""
    for parent in path.parents:
        if parent.name == "spec":
            return parent.parent
    raise PlotError(f"{path} is not inside a run's spec folder")


def netlist(path):
    """How the run that wrote path simulated dco_core: extracted or schematic."""
    folder = run_folder(path) / "netlists"
    cell = folder / "dco_core.spice"
    if cell.is_file() and any("extracted" in line for line in cell.read_text().splitlines()[:3]):
        return "extracted"
    if (folder / "dco_core.schematic.spice").is_file():
        return "schematic"
    raise PlotError(f"missing netlist {cell} or {folder / 'dco_core.schematic.spice'}, which says how the run "
                    "simulated dco_core")


def field(data, name, path):
    if name not in data:
        raise PlotError(f"{path} has no {name}")
    return data[name]


def new_figure(columns=1, rows=1, **keywords):
    figure, axes = pyplot.subplots(rows, columns, figsize=SIZE, dpi=DPI, **keywords)
    return figure, axes


def save(figure, name, out):
    path = out / f"{name}.png"
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    return path


# ============================================================================
# Plots
# ============================================================================

def tuning(runs):
    data, path = runs.read("dco", "bands.json")
    coarse = field(data, "coarse", path)
    low = [value / 1e9 for value in field(data, "fine0_hz", path)]
    high = [value / 1e9 for value in field(data, "fine32_hz", path)]
    bottom, top = (value / 1e9 for value in field(data, "target_hz", path))

    figure, axes = new_figure()
    axes.axhspan(bottom, top, color="tab:green", alpha=0.15, linewidth=0, label=f"{bottom:.2f} to {top:.2f} GHz")
    axes.vlines(coarse, low, high, color="tab:blue", linewidth=2.5, alpha=0.35)
    axes.plot(coarse, low, "v-", color="tab:blue", markersize=3, linewidth=0.8, label="fine 0")
    axes.plot(coarse, high, "^-", color="tab:red", markersize=3, linewidth=0.8, label="fine 32")
    axes.set_xlabel("coarse code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(-0.5, max(coarse) + 0.5)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title(f"DCO bands at {data['corner']}, {netlist(path)} core (dco bench)", fontsize=9)
    return save(figure, "dco_bands", runs.out)


def swing(runs):
    own, own_path = runs.read("swing", "swing_curve.json")
    loss, loss_path = runs.read("swing", "tank_loss.json")
    curves = [dict(scale=1.0, label="x1, next stages", **own)] + [
        dict(curve, label=f"x{curve['scale']:g}, RC loads") for curve in field(loss, "curves", loss_path)]
    curves.sort(key=lambda curve: curve["scale"])
    selected = field(own, "selected_code", own_path)

    figure, (by_current, by_code) = new_figure(2, sharey=True)
    for curve, color in zip(curves, ("tab:orange", "tab:blue", "tab:green")):
        codes, swings = curve["codes"], curve["swings_v"]
        currents = [value * 1e3 for value in curve["currents_a"]]
        label = f"Rp {curve['label']} (Q {Q_TYPICAL * curve['scale']:.3g})"
        by_current.plot(currents, swings, ".-", color=color, markersize=3, linewidth=0.8, label=label)
        by_code.plot(codes, swings, ".-", color=color, markersize=3, linewidth=0.8)
        knee = curve.get("knee_code")
        if knee is not None:
            swing_at = interpolate(knee, codes, swings)
            by_code.plot([knee], [swing_at], "o", color=color, markerfacecolor="none", markersize=9)
            by_current.plot([interpolate(knee, codes, currents)], [swing_at], "o", color=color,
                            markerfacecolor="none", markersize=9)
    bench = curves[[curve["scale"] for curve in curves].index(1.0)]
    chosen = interpolate(selected, bench["codes"], bench["swings_v"])
    by_code.plot([selected], [chosen], "*", color="black", markersize=7,
                 label=f"selected, setting {own['selected_setting']}")
    by_current.plot([interpolate(selected, bench["codes"], [value * 1e3 for value in bench["currents_a"]])], [chosen],
                    "*", color="black", markersize=7)
    by_current.set_xlabel("DCO supply current (mA)")
    by_current.set_ylabel("differential peak (V)")
    by_code.set_xlabel("tail code")
    for axes in (by_current, by_code):
        axes.grid(True, linewidth=0.3)
    by_current.legend(fontsize=6, loc="lower right")
    by_code.legend(fontsize=6, loc="lower right")
    figure.suptitle(f"DCO swing at {own['corner']}, {netlist(own_path)} core; circles are knees (swing bench)",
                    fontsize=9)
    return save(figure, "swing_knee", runs.out)


def interpolate(x, xs, ys):
    pairs = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0) if x1 != x0 else y0
    raise PlotError(f"{x} is outside the curve, {pairs[0][0]} to {pairs[-1][0]}")


def phase_noise(runs):
    data, path = runs.read("pn", "phase_noise.json")
    offsets = field(data, "offsets_hz", path)

    figure, axes = new_figure()
    axes.semilogx(offsets, field(data, "total_dbc", path), color="black", linewidth=2, label="total")
    for (group, values), style in zip(field(data, "sources_dbc", path).items(), ("-", "--", "-.", ":", "-", "--")):
        axes.semilogx(offsets, values, linestyle=style, linewidth=1, label=group)
    axes.plot([1e6], [-100], "x", color="tab:red", markersize=7, label="limit at 1 MHz")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    axes.set_title(f"DCO phase noise by source, {data['corner']}, {field(data, 'netlist', path)} estimate (pn bench)",
                   fontsize=9)
    return save(figure, "phase_noise", runs.out)


def jitter(runs):
    found = {path: json.loads(path.read_text()) for path in runs.glob("model", "jitter_seed*.json")}
    plain = {path: data for path, data in found.items() if data.get("reference_floor_dbc") is None}
    floored = {path: data for path, data in found.items() if data.get("reference_floor_dbc") is not None}
    if not plain or not floored:
        folder = next(iter(found)).parent
        raise PlotError(f"missing data file in {folder}: jitter_seed*.json of the model bench's random jitter "
                        "runs both without and with the reference floor")
    worst = max(plain, key=lambda path: plain[path]["rj_s"])
    figure_run, reference_run = plain[worst], next(iter(floored.values()))

    figure, axes = new_figure()
    for data, label, color in ((figure_run, "no reference noise", "tab:blue"),
                               (reference_run, f"with a {reference_run['reference_floor_dbc']:g} dBc/Hz reference",
                                "tab:orange")):
        carrier = data["carrier_hz"]
        levels = [10 * math.log10((2 * math.pi * carrier) ** 2 * density / 2) for density in data["density_s2_hz"]]
        axes.semilogx(data["frequency_hz"], levels, color=color, linewidth=0.9,
                      label=f"{label}, {data['rj_s'] * 1e12:.3f} ps rms")
    low, high = figure_run["band_hz"]
    axes.axvspan(low, high, color="tab:green", alpha=0.1, linewidth=0, label="integration band")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L at 5 GHz (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="upper left")
    axes.set_title(f"Tracking-gear phase error at {figure_run['corner']}, model (model bench)", fontsize=9)
    return save(figure, "jitter_spectrum", runs.out)


def transient(data, path, title, name, out):
    errors = [value * 1e12 for value in field(data, "errors_s", path)]
    codes = [value - field(data, "preset", path) for value in field(data, "codes", path)]
    tracking = field(data, "tracking", path)
    cycles = list(range(len(errors)))

    figure, (upper, lower) = new_figure(1, 2, sharex=True)
    upper.plot(cycles, errors, ".-", markersize=2, linewidth=0.7)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("phase error (ps)", fontsize=8)
    lower.step(cycles[:len(codes)], codes, where="post", linewidth=0.8)
    lower.set_ylabel("code - preset\n(sub LSB)", fontsize=8)
    lower.set_xlabel("reference cycle after the phase step")
    if any(tracking):
        shift = tracking.index(1)
        for axes in (upper, lower):
            axes.axvspan(shift, cycles[-1], color="tab:green", alpha=0.1, linewidth=0)
    upper.set_title(title, fontsize=8)
    return save(figure, name, out)


def settle(runs):
    data, path = runs.read("loop", "loop", "settle", "settle_transient.json")
    title = (f"Settling at {data['corner']} (loop bench), tracking gear shaded\n"
             f"Verilog-A DCO and XSPICE dividers fitted to the {netlist(path)} core")
    return transient(data, path, title, "settle_transient", runs.out)


def lock(runs):
    data, path = runs.read("lock", "lock_transient.json")
    title = (f"Lock at {data['corner']} (make lock), tracking gear shaded\n"
             f"whole loop on transistors, {netlist(path)} DCO core")
    return transient(data, path, title, "lock_transient", runs.out)


PLOTS = dict(tuning=tuning, swing=swing, phase_noise=phase_noise, jitter=jitter, settle=settle, lock=lock)
FROM_SIGNOFF = ("tuning", "swing", "phase_noise", "jitter", "settle")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from the benches' data files")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"{', '.join(PLOTS)}; by default {' '.join(FROM_SIGNOFF)}")
    parser.add_argument("--run", action="append", type=Path,
                        help=f"sign-off run folder, searched in the order given (default {RUN.relative_to(ROOT)})")
    parser.add_argument("--lock-run", type=Path, default=LOCK_RUN,
                        help=f"the lock bench's run folder (default {LOCK_RUN.relative_to(ROOT)})")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the PNGs (default doc)")
    arguments = parser.parse_args()
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")
    arguments.out.mkdir(parents=True, exist_ok=True)
    runs = Runs(arguments.run or [RUN], arguments.out)
    lock_runs = Runs([arguments.lock_run], arguments.out)

    failed = []
    for name in arguments.plots or FROM_SIGNOFF:
        try:
            path = PLOTS[name](lock_runs if name == "lock" else runs)
        except (PlotError, OSError, KeyError, ValueError) as error:
            failed.append(f"{name}: {error}")
            continue
        print(f"{path}  {path.stat().st_size / 1e3:.0f} kB")
    if failed:
        sys.exit("plots not made:\n  " + "\n  ".join(failed))


if __name__ == "__main__":
    main()
