"""Post of the function bench: conversion gain of one tone to the 170 MHz IF."""

import argparse
import math
import os
import sys

from . import tones, waves


def gain_db(time, if_volts, rf, lo, source_dbm, if_ohms=200.0):
    """IF power at |rf - lo| over the available source power."""
    amplitudes, _ = tones.fit(time, if_volts, tones.mixing_frequencies((rf,), lo))
    return tones.dbm(tones.nearest(amplitudes, abs(rf - lo)), if_ohms) - source_dbm


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spruce.function")
    parser.add_argument("--record", default="function.data")
    parser.add_argument("--rf", type=float, default=None, help="default: $SIGNOFF_F_RF")
    parser.add_argument("--if-hz", type=float, default=170e6)
    parser.add_argument("--source-dbm", type=float, default=None, help="default: $SIGNOFF_RF_DBM, else -20")
    parser.add_argument("--start", type=float, default=30e-9)
    parser.add_argument("--stop", type=float, default=80e-9)
    args = parser.parse_args(argv)

    def measure():
        rf = args.rf if args.rf is not None else float(os.environ.get("SIGNOFF_F_RF", "nan"))
        if not rf > 0:
            raise ValueError("no RF frequency: give --rf or set SIGNOFF_F_RF")
        source_dbm = args.source_dbm if args.source_dbm is not None else float(os.environ.get("SIGNOFF_RF_DBM", "-20"))
        if not math.isfinite(source_dbm):
            raise ValueError(f"source level {source_dbm} dBm is not a number")
        table = waves.read_table(waves.run_folder() / args.record, ["time", "vif"])
        part = waves.window(table, args.start, args.stop)
        return {"gain_db": gain_db(part["time"], part["vif"], rf, rf - args.if_hz, source_dbm)}

    return waves.report("spruce.function", measure)


if __name__ == "__main__":
    sys.exit(main())
