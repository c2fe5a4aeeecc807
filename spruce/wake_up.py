"""Post of the wake-up bench: conversion gain after en rises against the settled circuit's."""

import argparse
import math
import os
import sys

from . import function, waves

WINDOW = 50e-9
STEP = 25e-9


def window_gains(table, rf, lo, source_dbm, start, stop):
    """Gain in 50 ns windows every 25 ns from start, the last one ending at or before stop."""
    gains = []
    begin = start
    while begin + WINDOW <= stop + 1e-13:
        part = waves.window(table, begin, begin + WINDOW)
        gains.append((begin, function.gain_db(part["time"], part["vif"], rf, lo, source_dbm)))
        begin += STEP
    if not gains:
        raise ValueError(f"no 50 ns window fits between {start:.4g} and {stop:.4g} s")
    return gains


def wake_time(gains, settled_db, en_rise, tolerance_db):
    """Start of the first window, after en rises, from which every later window lies within the tolerance."""
    inside = [abs(gain - settled_db) <= tolerance_db for _, gain in gains]
    if not inside[-1]:
        return math.inf
    first = len(inside) - 1
    while first > 0 and inside[first - 1]:
        first -= 1
    return gains[first][0] - en_rise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spruce.wake_up")
    parser.add_argument("--settled", default="wake_settled.data")
    parser.add_argument("--woken", default="wake_up.data")
    parser.add_argument("--rf", type=float, default=None, help="default: $SIGNOFF_F_RF, else 902.5 MHz")
    parser.add_argument("--if-hz", type=float, default=170e6)
    parser.add_argument("--source-dbm", type=float, default=None, help="default: $SIGNOFF_RF_DBM, else -20")
    parser.add_argument("--en-rise", type=float, default=20e-9)
    parser.add_argument("--after", type=float, default=0.5e-6, help="from en rising to the judged window")
    parser.add_argument("--settle", type=float, default=30e-9, help="start of the settled run's window")
    parser.add_argument("--tolerance-db", type=float, default=0.5)
    args = parser.parse_args(argv)

    def measure():
        rf = args.rf if args.rf is not None else float(os.environ.get("SIGNOFF_F_RF", "902.5e6"))
        source_dbm = args.source_dbm if args.source_dbm is not None else float(os.environ.get("SIGNOFF_RF_DBM", "-20"))
        if not (rf > 0 and math.isfinite(source_dbm)):
            raise ValueError(f"RF {rf} Hz at {source_dbm} dBm is not a tone")
        lo = rf - args.if_hz
        names = ["time", "vif", "idd"]
        settled = waves.read_table(waves.run_folder() / args.settled, names)
        woken = waves.read_table(waves.run_folder() / args.woken, names)

        part = waves.window(settled, args.settle, args.settle + WINDOW)
        settled_db = function.gain_db(part["time"], part["vif"], rf, lo, source_dbm)
        start = args.en_rise + args.after
        part = waves.window(woken, start, start + WINDOW)
        woken_db = function.gain_db(part["time"], part["vif"], rf, lo, source_dbm)

        figures = {
            "gain_settled_db": settled_db,
            "gain_woken_db": woken_db,
            "wake_error_db": abs(woken_db - settled_db),
            "idd_settled_ma": 1e3 * float(settled["idd"][settled["time"] >= args.settle].mean()),
            "idd_woken_ma": 1e3 * float(part["idd"].mean()),
        }

        # a circuit still outside the tolerance at the end of the run has no wake-up time to print
        gains = window_gains(woken, rf, lo, source_dbm, args.en_rise, woken["time"][-1])
        time = wake_time(gains, settled_db, args.en_rise, args.tolerance_db)
        if math.isfinite(time):
            figures["wake_time_ns"] = 1e9 * time
        else:
            print(f"spruce.wake_up: the gain is not within {args.tolerance_db} dB of the settled run by the end of the record")
        return figures

    return waves.report("spruce.wake_up", measure)


if __name__ == "__main__":
    sys.exit(main())
