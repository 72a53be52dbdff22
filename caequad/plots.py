"""Datasheet plots

Generates the datasheet's plots from one run of signoff/caequad.toml: IRR after trim against frequency at each
corner, and, from the model fits that the run holds, the pre-trim IRR, the phase against code and the detector
transfer.
"""

import argparse
import csv
import importlib
import io
import json
import math
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

import numpy as np

from .chain import BALANCED, BAND_GHZ
from .measure import irr_db

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/caequad.limits.toml"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^([A-Za-z]\w*) = (\S+)\s*$")
EXTRACTED = re.compile(r"(?im)^\*\s*caequad_ppf, extracted")
CODES = np.arange(32)
MODEL_GHZ = np.linspace(28, 38, 41)
COLOURS = {"typical": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_hot": "tab:orange",
           "fast_cold": "tab:cyan"}
SIZE_INCHES, DPI = (6.0, 4.0), 100
LARGEST_BYTES = 60_000
PALETTE = 64

Value = namedtuple("Value", "row where value unit netlist")


class PlotError(RuntimeError):
    pass


def read_limits(path=LIMITS):
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read the limits file {path}: {error}") from None
    return [corner["name"] for corner in limits.get("corner", [])], {row["name"]: row for row in limits.get("spec", [])}


def read_values(path):
    """Rows of a run's values.csv; a missing, empty or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file; give the spec/values.csv of a finished run")
    with open(path, newline="") as stream:
        lines = [line for line in csv.reader(stream) if line]
    if not lines or lines[0] != COLUMNS:
        raise PlotError(f"{path}: the first line is not the header {','.join(COLUMNS)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise PlotError(f"{path}, line {number}: {len(line)} fields, not {len(COLUMNS)}")
        try:
            value = float(line[2])
        except ValueError:
            raise PlotError(f"{path}, line {number}: the value {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}, line {number}: the value of {line[0]} is {line[2]}")
        values.append(Value(line[0], line[1], value, line[3], line[4]))
    if not values:
        raise PlotError(f"{path}: the header is there but no row is")
    return values


def read_figures(path):
    """Figures that a command bench printed as 'name = number' lines."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise PlotError(f"{path}, line {number}: {match[1]} is {match[2]!r}, not a number") from None
    return figures


def band(figures, source):
    """Signed phase error (deg) and amplitude error (dB) after trim at each frequency of the chain's band."""
    points = {}
    for ghz in BAND_GHZ:
        names = (f"phase_err_{ghz}g_deg", f"amp_err_{ghz}g_db")
        missing = [name for name in names if name not in figures]
        if missing:
            raise PlotError(f"{source}: no {' or '.join(missing)}; the chain stopped early or ran at 33 GHz only")
        phase, amplitude = (figures[name] for name in names)
        if not (math.isfinite(phase) and math.isfinite(amplitude)):
            raise PlotError(f"{source}: the figures at {ghz} GHz are not finite ({phase}, {amplitude})")
        points[ghz] = (phase, amplitude)
    return points


def irr_curve(points, source):
    curve = {}
    for ghz, (phase, amplitude) in points.items():
        curve[ghz] = irr_db(amplitude, phase)
        if not math.isfinite(curve[ghz]):
            raise PlotError(f"{source}: both errors are exactly zero at {ghz} GHz, which no simulation gives")
    return curve


# Figures of the rows that the band must reproduce. A mismatch means a log from another run or a misread.
CHECKS = {
    "irr33_db": lambda points, curve: curve[33],
    "irr_min_db": lambda points, curve: min(curve.values()),
    "amp_err_db": lambda points, curve: max(abs(amplitude) for _, amplitude in points.values()),
}


def folder_name(where):
    return re.sub(r"[^\w.+-]", "_", where)


def chain_band(values, spec, rows):
    """Per-corner band of the chain runs that values.csv names, each checked against its rows."""
    chain_rows = [value for value in values if rows.get(value.row, {}).get("figure", "").startswith("chain.")
                  and "sample" not in value.where]
    if not chain_rows:
        raise PlotError("values.csv holds no row of the chain bench; give the values.csv of a run of "
                        "signoff/caequad.toml that ran the chain")
    corners, views = {}, {}
    for corner in dict.fromkeys(value.where for value in chain_rows):
        folder = spec / "chain" / folder_name(corner)
        log = folder / "command.log"
        points = band(read_figures(log), log)
        curve = irr_curve(points, log)
        for value in chain_rows:
            check = CHECKS.get(rows[value.row]["figure"].split(".", 1)[1])
            if value.where != corner or check is None:
                continue
            found = check(points, curve)
            if not math.isclose(found, value.value, rel_tol=1e-4, abs_tol=1e-3):
                raise PlotError(f"{log}: the band gives {found:.4f} for row {value.row} at {corner}, "
                                f"while values.csv holds {value.value:.4f}")
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise PlotError(f"{cells}: no such file, so the PPF core's view is unknown")
        views[corner] = "PPF core extracted" if EXTRACTED.search(cells.read_text()) else "PPF core schematic"
        corners[corner] = (points, curve)
    return corners, views


def model_fits(spec):
    """Fits of the model bench, one per corner, from model_fit.json under its run folders."""
    paths = {}
    for bench in sorted(path for path in spec.glob("model*") if path.is_dir()):
        for path in sorted(bench.rglob("model_fit.json")):
            corner = path.relative_to(bench).parts[0]
            if "_sample_" not in corner:
                paths[corner] = path
    if not paths:
        return {}

    # read each fit as the model bench wrote it
    read_fit = load_model().read_fit
    fits = {}
    for corner, path in paths.items():
        try:
            fits[corner] = read_fit(path)[1]
        except (RuntimeError, ValueError) as error:
            raise PlotError(f"{path}: {error}") from None
    return fits


def load_model():
    # the model is built apart from this script, so it is imported only when a plot needs it
    name = f"{__package__}.model"
    try:
        module = importlib.import_module(name)
    except ModuleNotFoundError as error:
        if error.name != name:
            raise
        raise PlotError("this plot needs the Verilog-A model's Python side, caequad/model.py with "
                        "predict(fit, codes, frequencies_hz) and read_fit(path)") from None
    for function in ("predict", "read_fit"):
        if not callable(getattr(module, function, None)):
            raise PlotError(f"caequad/model.py has no {function}()")
    return module


def predicted(predict, fit, codes, frequencies_hz, corner):
    """Phase error (deg), amplitude error (dB) and detector voltage (V) of the model at matching points."""
    codes, frequencies_hz = np.broadcast_arrays(np.asarray(codes, dtype=int), np.asarray(frequencies_hz, dtype=float))

    # predict fills a grid with codes down and frequencies across, so ask once for the distinct values
    distinct_codes, code_rows = np.unique(codes, return_inverse=True)
    distinct_frequencies, frequency_columns = np.unique(frequencies_hz, return_inverse=True)
    grid = (distinct_codes.size, distinct_frequencies.size)
    try:
        parts = [np.asarray(part, dtype=float) for part in predict(fit, distinct_codes, distinct_frequencies)]
    except (KeyError, TypeError, ValueError, RuntimeError) as error:
        raise PlotError(f"model at {corner}: predict failed on this fit or gave no three arrays ({error!r})") from None
    if len(parts) != 3:
        raise PlotError(f"model at {corner}: predict gave {len(parts)} arrays, not 3")
    points = []
    for name, part in zip(("phase error", "amplitude error", "detector voltage"), parts):
        if part.size != grid[0] * grid[1]:
            raise PlotError(f"model at {corner}: {name} has shape {part.shape} for a grid of {grid[0]} codes "
                            f"by {grid[1]} frequencies")
        part = part.reshape(grid)
        if not np.all(np.isfinite(part)):
            raise PlotError(f"model at {corner}: {name} is not finite at every point")
        points.append(part[code_rows.reshape(codes.shape), frequency_columns.reshape(codes.shape)])
    return points


def pretrim_irr(predict, fit, corner):
    phase, amplitude, _ = predicted(predict, fit, np.full(MODEL_GHZ.shape, BALANCED), MODEL_GHZ * 1e9, corner)
    curve = np.array([irr_db(a, p) for p, a in zip(phase, amplitude)])
    if not np.all(np.isfinite(curve)):
        raise PlotError(f"model at {corner}: both errors are exactly zero somewhere in the band")
    return curve


def ordered(names, order):
    return sorted(names, key=lambda name: (order.index(name) if name in order else len(order), name))


def figure():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    plot, axes = pyplot.subplots(figsize=SIZE_INCHES, dpi=DPI)
    return pyplot, plot, axes


def save(pyplot, plot, axes, path, footer):
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, frameon=False, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    plot.text(0.01, 0.01, footer, fontsize=6, color="dimgray")
    plot.tight_layout(rect=(0, 0.04, 1, 1))
    buffer = io.BytesIO()
    plot.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(plot)

    # store with a small palette to keep each PNG well under the size limit
    from PIL import Image
    path.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE).save(path, optimize=True)
    size = path.stat().st_size
    if size > LARGEST_BYTES:
        raise PlotError(f"{path} came out at {size} bytes, over {LARGEST_BYTES}")
    return size


class Run:
    def __init__(self, values_path, label=None):
        self.values = read_values(values_path)
        self.spec = Path(values_path).resolve().parent
        self.label = label or str(self.spec.parent)
        self.corners, self.rows = read_limits()
        self.fits = model_fits(self.spec)

    def model(self):
        if not self.fits:
            raise PlotError(f"no model_fit.json under {self.spec}/model*/; the model bench has not run in this run")
        return load_model().predict

    def plot_irr(self, path):
        corners, views = chain_band(self.values, self.spec, self.rows)
        predict = self.model() if self.fits else None
        limit = self.rows.get("irr_band", {}).get("min")
        if limit is None:
            raise PlotError("the limits file has no row irr_band with a min")
        pyplot, plot, axes = figure()
        for corner in ordered(corners, self.corners):
            colour = COLOURS.get(corner, "gray")
            curve = corners[corner][1]
            axes.plot(list(curve), list(curve.values()), "o-", color=colour, markersize=3, linewidth=1.2, label=corner)
            if corner in self.fits:
                axes.plot(MODEL_GHZ, pretrim_irr(predict, self.fits[corner], corner), "--", color=colour, linewidth=1.0)

        # line styles once in the legend, not once per corner
        axes.plot([], [], "o-", color="gray", markersize=3, linewidth=1.2, label="after trim")
        if self.fits:
            axes.plot([], [], "--", color="gray", linewidth=1.0, label="before trim\n(model)")
        axes.axhline(limit, color="gray", linestyle=":", linewidth=1.0, label=f"limit {limit:g} dB")
        axes.set_xlabel("LO frequency (GHz)")
        axes.set_ylabel("IRR (dB)")
        axes.set_title("Image rejection ratio", fontsize=10)
        view = " and ".join(sorted(set(views.values())))
        model = f"before trim: model, code {BALANCED}" if self.fits else "before trim: model not yet run"
        return save(pyplot, plot, axes, path, f"after trim: chain, schematic transistors, {view}; {model}. "
                                              f"Run: {self.label}")

    def plot_phase(self, path):
        predict = self.model()
        pyplot, plot, axes = figure()
        for corner in ordered(self.fits, self.corners):
            phase = predicted(predict, self.fits[corner], CODES, np.full(CODES.shape, 33e9), corner)[0]
            axes.plot(CODES, phase, ".-", color=COLOURS.get(corner, "gray"), linewidth=1.0, label=corner)
        axes.axhline(0.0, color="gray", linewidth=0.8)
        axes.axvline(BALANCED, color="gray", linestyle=":", linewidth=0.8)
        axes.set_xlabel("trim code")
        axes.set_ylabel("phase error at 33 GHz (deg)")
        axes.set_title("Phase error against trim code", fontsize=10)
        return save(pyplot, plot, axes, path, f"Model fit at each corner. Run: {self.label}")

    def plot_detector(self, path):
        predict = self.model()
        pyplot, plot, axes = figure()
        for corner in ordered(self.fits, self.corners):
            phase, _, detector = predicted(predict, self.fits[corner], CODES, np.full(CODES.shape, 33e9), corner)
            axes.plot(phase, 1e3 * detector, ".-", color=COLOURS.get(corner, "gray"), linewidth=1.0, label=corner)
        axes.axhline(0.0, color="gray", linewidth=0.8)
        axes.axvline(0.0, color="gray", linewidth=0.8)
        axes.set_xlabel("phase error at 33 GHz (deg)")
        axes.set_ylabel("pd_p - pd_n (mV)")
        axes.set_title("Detector transfer, codes 0 to 31", fontsize=10)
        return save(pyplot, plot, axes, path, f"Model fit at each corner. Run: {self.label}")


PLOTS = {"irr": ("caequad_irr.png", Run.plot_irr), "phase": ("caequad_phase_code.png", Run.plot_phase),
         "detector": ("caequad_detector.png", Run.plot_detector)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from one run of signoff/caequad.toml")
    parser.add_argument("values", type=Path, help="the run's spec/values.csv")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs (default doc/)")
    parser.add_argument("--label", help="the run as named in each plot (default: its folder)")
    parser.add_argument("--only", choices=list(PLOTS), action="append", help="make this plot only (repeatable)")
    arguments = parser.parse_args(argv)

    # read the run
    print(f"reading {arguments.values}", flush=True)
    try:
        run = Run(arguments.values, arguments.label)
    except PlotError as error:
        print(f"plots failed: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"  {len(run.values)} values, model fits at {', '.join(run.fits) or 'no corner'}", flush=True)

    # make each plot, going on past a failed one so that every missing part is named
    failed = []
    for name in arguments.only or list(PLOTS):
        filename, make = PLOTS[name]
        path = arguments.out / filename
        print(f"{name}: {path}", flush=True)
        try:
            size = make(run, path)
        except PlotError as error:
            print(f"  failed: {error}", flush=True)
            failed.append(name)
            continue
        print(f"  wrote {size} bytes", flush=True)
    if failed:
        print(f"plots failed: {', '.join(failed)}", file=sys.stderr, flush=True)
        return 1
    print("plots done", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
