"""Input P1dB at each corner from the function bench's runs over a list of RF source levels."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from .crossings import corner_of, read_figures
from .waves import BadRecord

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold"]
LEVELS = [-20.0, -10.0, -5.0, -2.0, 0.0, 2.0, 4.0, 6.0, 8.0, 10.0]
LEVEL_IN_NAME = re.compile(r"(?:^|_)rf_dbm_([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(?=_|$)")
LEVEL_IN_WHERE = re.compile(r"\brf_dbm=([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\b")


def compression_point(curve, drop_db=1.0):
    """Small-signal gain and the source level at which the gain has fallen drop_db below it.

    curve holds (source dBm, gain dB) pairs. The small-signal gain is the one at the lowest level, and the
    crossing is interpolated linearly between the last level above the line and the first one on or below it.
    """
    points = sorted(curve)
    if len(points) < 2:
        raise BadRecord("a compression curve needs at least two levels")
    if len({level for level, _ in points}) != len(points):
        raise BadRecord("a source level appears twice in the curve")
    small_signal = points[0][1]
    line = small_signal - drop_db
    for (low_level, low_gain), (high_level, high_gain) in zip(points, points[1:]):
        if high_gain <= line:
            share = (low_gain - line) / (low_gain - high_gain)
            return small_signal, low_level + share * (high_level - low_level)
    raise BadRecord(f"the gain never falls {drop_db:g} dB below {small_signal:.3f} dB up to {points[-1][0]:g} dBm")


# READING THE RUNS
def level_of(name):
    match = LEVEL_IN_NAME.search(name)
    if not match:
        raise BadRecord(f"run folder {name} names no rf_dbm")
    return float(match.group(1))


def from_run_folders(folder, corners):
    """{corner: {level: gain_db}} from the post logs of the function bench's run folders."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BadRecord(f"{folder}: no function runs")
    curves = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        corner, level = corner_of(run.name, corners), level_of(run.name)
        log = run / "post.log"
        printed = read_figures(log.read_text(errors="replace")) if log.is_file() else {}
        if "gain_db" not in printed or not math.isfinite(printed["gain_db"]):
            raise BadRecord(f"{run}: no gain_db")
        if level in curves.setdefault(corner, {}):
            raise BadRecord(f"{run}: a second run at {level:g} dBm")
        curves[corner][level] = printed["gain_db"]
    return curves


def from_values(path, corners, row="function"):
    """{corner: {level: gain_db}} from signoff's values.csv, one row's lines."""
    path = Path(path)
    if not path.is_file():
        raise BadRecord(f"{path}: no values")
    curves = {}
    with path.open(newline="") as stream:
        for number, line in enumerate(csv.DictReader(stream), start=2):
            if line.get("row") != row:
                continue
            where = (line.get("where") or "").split()
            match = LEVEL_IN_WHERE.search(line.get("where") or "")
            if not where or where[0] not in corners or not match:
                raise BadRecord(f"{path}:{number}: no corner and rf_dbm in {line.get('where')!r}")
            try:
                gain = float(line["value"])
            except (TypeError, ValueError):
                raise BadRecord(f"{path}:{number}: {line.get('value')!r} is not a number") from None
            if not math.isfinite(gain):
                raise BadRecord(f"{path}:{number}: the gain is not finite")
            curves.setdefault(where[0], {})[float(match.group(1))] = gain
    return curves


def compression(curves, corners, levels):
    """{corner: (small-signal gain, input P1dB)}, checking that every corner ran at every level."""
    found = {}
    for corner in corners:
        curve = curves.get(corner)
        if not curve:
            raise BadRecord(f"no runs at {corner}")
        missing = [level for level in levels if not any(abs(level - ran) < 1e-9 for ran in curve)]
        if missing:
            raise BadRecord(f"{corner} has no run at {', '.join(f'{level:g}' for level in missing)} dBm")
        try:
            found[corner] = compression_point(curve.items())
        except BadRecord as error:
            raise BadRecord(f"{corner}: {error}") from None
    return found


def least(found):
    """The corner with the lowest input P1dB."""
    return min(found, key=lambda corner: found[corner][1])


def table(found):
    lines = ["| Corner | Small-signal gain (dB) | Input P1dB (dBm) |", "|---|---|---|"]
    lines += [f"| {corner} | {gain:.2f} | {p1db:.2f} |" for corner, (gain, p1db) in found.items()]
    worst = least(found)
    lines += ["", f"Least input P1dB {found[worst][1]:.2f} dBm at {worst}."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spruce.p1db")
    parser.add_argument("runs", help="the function bench's run folders (OUT/spec/function) or a values.csv")
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--levels", default=",".join(f"{level:g}" for level in LEVELS), help="source levels in dBm a corner must have")
    args = parser.parse_args(argv)
    try:
        corners = [name for name in args.corner.split(",") if name]
        levels = [float(word) for word in args.levels.split(",") if word]
        source = Path(args.runs)
        curves = from_values(source, corners) if source.suffix == ".csv" else from_run_folders(source, corners)
        print(table(compression(curves, corners, levels)))
    except (BadRecord, OSError, ValueError) as error:
        print(f"spruce.p1db: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
