"""Post of the quad-alone bench: conversion gain and IIP3 of sr_quad into the buffer's input network."""

import argparse
import sys

from . import two_tone, waves


def figures(time, if_volts, source_volts, f1, f2, lo, source_dbm, if_ohms=300.0, source_ohms=200.0):
    """IIP3 and gain referred to the available power of the source, measured on its copy in a matched load.

    The gain is read at the IF of f1 alone, so that a bench can put that tone at the band centre.
    """
    level = two_tone.levels(time, if_volts, source_volts, f1, f2, lo, if_ohms, source_ohms)
    found = two_tone.summary(level, source_dbm)
    available = level["available"]
    return {
        "iip3_dbm": found["iip3_dbm"],
        "gain_db": level["fundamental"][0] - available,
        "available_dbm": available,
        "im3_low_dbm": found["im3_low_dbm"],
        "im3_high_dbm": found["im3_high_dbm"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spruce.quad")
    parser.add_argument("--record", default="quad.data")
    parser.add_argument("--f1", type=float, default=890e6)
    parser.add_argument("--f2", type=float, default=910e6)
    parser.add_argument("--lo", type=float, default=720e6)
    parser.add_argument("--source-dbm", type=float, default=-10.0)
    parser.add_argument("--if-ohms", type=float, default=300.0)
    parser.add_argument("--start", type=float, default=30e-9)
    parser.add_argument("--stop", type=float, default=80e-9)
    args = parser.parse_args(argv)

    def measure():
        table = waves.read_table(waves.run_folder() / args.record, ["time", "vif", "vfix"])
        part = waves.window(table, args.start, args.stop)
        return figures(part["time"], part["vif"], part["vfix"], args.f1, args.f2, args.lo, args.source_dbm, args.if_ohms)

    return waves.report("spruce.quad", measure)


if __name__ == "__main__":
    sys.exit(main())
