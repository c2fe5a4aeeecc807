"""Reading the tables that ngspice's wrdata writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class BadRecord(Exception):
    """A simulation record that is missing, cut short or unreadable."""


def read_table(path, names, min_rows=16):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise BadRecord(f"{path}: no such record")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if not header:
        raise BadRecord(f"{path}: empty record")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise BadRecord(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(header):
            raise BadRecord(f"{path}:{number}: {len(values)} values under {len(header)} names")
        rows.append(values)
    if len(rows) < min_rows:
        raise BadRecord(f"{path}: {len(rows)} rows, too short a record")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BadRecord(f"{path}: a value is not finite")
    wanted = {}
    for name in names:
        if name.lower() not in [word.lower() for word in header]:
            raise BadRecord(f"{path}: no column {name} (has {', '.join(header)})")
        wanted[name] = data[:, [word.lower() for word in header].index(name.lower())]
    return wanted


def run_folder():
    """The folder of the bench run that called the post."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BadRecord("SIGNOFF_DIR is not set")
    return Path(folder)


def window(table, start, stop, scale="time"):
    """The rows of a table whose scale lies in [start, stop], checking that the record covers it."""
    time = table[scale]
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-13:
        raise BadRecord(f"the record covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    keep = (time >= start - 1e-15) & (time <= stop + 1e-15)
    return {name: column[keep] for name, column in table.items()}


def report(program, measure):
    """Run a post's measurement and print its figures; a bad record prints why and gives exit code 1."""
    try:
        for name, value in measure().items():
            say(name, value)
    except (BadRecord, ValueError, KeyError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    return 0


def say(name, value):
    """Print a figure the way the sign-off reads it."""
    if not math.isfinite(value):
        raise BadRecord(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
