"""Generates the PNGs in doc/ from signoff's spec/values.csv and the run folders of the receiver targets."""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from spruce import p1db, two_tone, waves
from spruce.model_bench import SETTLED_START, SETTLED_STOP
from spruce.crossings import corner_of

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold"]
# a whole signoff run first, else signoff sim of function alone
VALUES = [ROOT / "build/signoff/spruce_ring/spec/values.csv", ROOT / "build/signoff/spruce_ring.sim.function/spec/values.csv"]
SIZE = (6, 4)
DPI = 100


class Missing(Exception):
    """An input that a plot needs is not there."""


def save(figure, name, out):
    path = Path(out) / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


# CONVERSION GAIN ACROSS THE BAND
def gain_band(args):
    given = [Path(args.values)] if args.values else VALUES
    path = next((place for place in given if place.is_file()), None)
    if path is None:
        raise Missing(f"no values.csv at {' or '.join(map(str, given))}; run signoff run signoff/spruce_ring.toml,"
                      " or signoff sim of function at every corner")
    print(f"gain_band.png from {path}")
    points = {}
    with path.open(newline="") as stream:
        for line in csv.DictReader(stream):
            if line["row"] != "function":
                continue
            where = line["where"].split()
            frequency = re.search(r"\bf_rf=(\S+)", line["where"])
            if not where or not frequency:
                raise Missing(f"{path}: no corner and f_rf in {line['where']!r}")
            points.setdefault(where[0], []).append((float(frequency.group(1)) / 1e6, float(line["value"])))
    absent = [corner for corner in CORNERS if corner not in points]
    if absent:
        raise Missing(f"{path}: the function row has no values at {', '.join(absent)}")

    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, gain = zip(*sorted(points[corner]))
        axes.plot(frequency, gain, "o-", label=corner)
    axes.axhline(-5.0, color="grey", linestyle="--", linewidth=1, label="limit")
    axes.set_xlabel("RF frequency (MHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Conversion gain to 170 MHz IF, from a 50 ohm source at -20 dBm", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    save(figure, "gain_band.png", args.out)


# FUNDAMENTAL AND IM3 AGAINST INPUT POWER
# The transistor points are read over the model bench's settled window (80 to 130 ns), because at -20 dBm the
# two-tone bench's own 30 ns of settling leaves the gate bias transient in the IM3 bins.
def transistor_levels(folder, corners):
    """{corner: [(source dBm a tone, fundamental dBm, IM3 dBm)]} from the two-tone records."""
    folder = Path(folder)
    if not folder.is_dir():
        raise Missing(f"{folder}: no two-tone runs; run make linearity")
    found = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        corner = corner_of(run.name, corners)
        table = waves.window(waves.read_table(run / "two_tone.data", ["time", "vif", "vfix"]), SETTLED_START, SETTLED_STOP)
        level = two_tone.levels(table["time"], table["vif"], table["vfix"], 890e6, 910e6, 730e6)
        found.setdefault(corner, []).append((p1db.level_of(run.name), min(level["fundamental"]), max(level["products"])))
    for corner in corners:
        if len(found.get(corner, [])) < 2:
            raise Missing(f"{folder}: fewer than two levels at {corner}")
    return {corner: sorted(found[corner]) for corner in corners}


def model_lines(folder, corners, sweep):
    try:
        from spruce import model
    except ImportError as error:
        raise Missing(f"the behavioural model cannot be imported ({error}), so its lines cannot be drawn") from None
    found = {}
    for corner in corners:
        path = Path(folder) / corner / "model_parameters.json"
        if not path.is_file():
            raise Missing(f"{path}: no model parameters at {corner}; run the model bench at that corner")
        chain = model.from_parameters(json.loads(path.read_text()))
        levels = [chain.two_tone_levels(float(source)) for source in sweep]
        found[corner] = ([level["fundamental_dbm"] for level in levels], [level["im3_dbm"] for level in levels])
    return found


def linearity(args):
    corners = ["tt", "ss_cold"]
    points = transistor_levels(args.linearity, corners)
    sweep = np.arange(-30.0, 5.01, 1.0)
    lines = model_lines(args.model, corners, sweep)

    figure, axes = plt.subplots(figsize=SIZE)
    for corner, color in zip(corners, ("tab:blue", "tab:red")):
        source, fundamental, im3 = zip(*points[corner])
        axes.plot(source, fundamental, "o", color=color, label=f"{corner} fundamental, weaker tone")
        axes.plot(source, im3, "s", color=color, markerfacecolor="none", label=f"{corner} IM3, worse product")
        axes.plot(sweep, lines[corner][0], "-", color=color, linewidth=1)
        axes.plot(sweep, lines[corner][1], "--", color=color, linewidth=1)
    axes.set_xlabel("available source power a tone (dBm)")
    axes.set_ylabel("power at the IF load (dBm)")
    axes.set_title("Two tones at 890 and 910 MHz\ntransistors read over 80 to 130 ns (points), model (lines)",
                   fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "linearity.png", args.out)


# LO AT THE QUAD GATES
def lo_gates(args):
    corners = ["tt", "ss_cold"]
    period = 1 / 745e6
    figure, panels = plt.subplots(len(corners), 1, figsize=SIZE, sharex=True)
    for corner, axes in zip(corners, panels):
        path = Path(args.lo_path) / corner / "lo_path.data"
        if not path.is_file():
            raise Missing(f"{path}: no nominal lo_path record at {corner}; run make lo_gates")
        table = waves.read_table(path, ["time", "lop", "lon"])
        start = table["time"][-1] - 3 * period
        part = waves.window(table, start, table["time"][-1])
        shown = 1e9 * (part["time"] - start)
        axes.plot(shown, part["lop"], label="lo_p")
        axes.plot(shown, part["lon"], label="lo_n")
        axes.set_ylim(-0.2, 2.4)
        axes.set_ylabel(f"{corner} (V)")
        axes.grid(True, alpha=0.3)
    panels[0].legend(fontsize=8, loc="upper right", ncol=2)
    panels[0].set_title("Quad gates over three cycles of a 745 MHz LO at 0 dBm", fontsize=10)
    panels[-1].set_xlabel("time (ns)")
    save(figure, "lo_gates.png", args.out)


# GAIN COMPRESSION
def compression(args):
    try:
        curves = p1db.from_run_folders(args.p1db, CORNERS)
        points = p1db.compression(curves, CORNERS, p1db.LEVELS)
    except waves.BadRecord as error:
        raise Missing(f"{error}; run make p1db") from None

    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        level, gain = zip(*sorted(curves[corner].items()))
        line = axes.plot(level, gain, "o-", markersize=4, label=f"{corner}, P1dB {points[corner][1]:.1f} dBm")
        axes.plot([points[corner][1]], [points[corner][0] - 1], "x", color=line[0].get_color(), markersize=9)
    axes.set_xlabel("available source power (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Conversion gain against input level, 902.5 MHz to 170 MHz", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "p1db.png", args.out)


# WAKE-UP FROM POWER-DOWN
def wake_up(args):
    corners = ["tt", "ss_cold", "ff_hot"]
    figure, (signal, current) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner in corners:
        path = Path(args.wake_up) / corner / "wake_up.data"
        if not path.is_file():
            raise Missing(f"{path}: no wake_up record at {corner}; run signoff run signoff/spruce_ring.toml")
        table = waves.read_table(path, ["time", "vif", "idd"])
        shown = 1e9 * table["time"]
        signal.plot(shown, 1e3 * table["vif"], linewidth=0.3, label=corner)
        current.plot(shown, 1e3 * table["idd"], linewidth=0.8, label=corner)
    signal.set_ylabel("IF (mV)")
    current.set_ylabel("supply (mA)")
    current.set_xlabel("time (ns); en rises at 20 ns")
    for axes in (signal, current):
        axes.axvspan(520, 570, color="grey", alpha=0.2)
        axes.grid(True, alpha=0.3)
    current.legend(fontsize=8, loc="lower right")
    signal.set_title("Wake-up from power-down, 902.5 MHz at -20 dBm, judged window shaded", fontsize=10)
    save(figure, "wake_up.png", args.out)


PLOTS = {"gain_band": gain_band, "linearity": linearity, "lo_gates": lo_gates, "p1db": compression, "wake_up": wake_up}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py")
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)}; default every plot")
    parser.add_argument("--values", help="default: the first of " + ", ".join(str(path.relative_to(ROOT)) for path in VALUES) + " that exists")
    parser.add_argument("--linearity", default=ROOT / "build/receiver/linearity/spec/two_tone")
    parser.add_argument("--model", default=ROOT / "build/signoff/spruce_ring/spec/model")
    parser.add_argument("--lo-path", default=ROOT / "build/receiver/lo_path/spec/lo_path")
    parser.add_argument("--p1db", default=ROOT / "build/receiver/p1db/spec/function")
    parser.add_argument("--wake-up", default=ROOT / "build/signoff/spruce_ring/spec/wake_up")
    parser.add_argument("--out", default=ROOT / "doc")
    args = parser.parse_args(argv)

    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")
    failed = []
    for name in args.plots or PLOTS:
        try:
            PLOTS[name](args)
        except (Missing, waves.BadRecord, OSError, KeyError, ValueError) as error:
            print(f"{name}.png not drawn: {error}", file=sys.stderr)
            failed.append(name)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
