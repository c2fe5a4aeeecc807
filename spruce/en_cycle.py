"""Post of the enable cycle: gain, supply current and bias after each rise of en, and their repeat."""

import argparse
import math
import os
import sys

from . import function, waves
from .wake_up import WINDOW


def after_rise(table, rise, after, rf, lo, source_dbm):
    """Gain, mean supply current and mean bias levels in the window that starts this long after a rise."""
    part = waves.window(table, rise + after, rise + after + WINDOW)
    return {
        "gain_db": function.gain_db(part["time"], part["vif"], rf, lo, source_dbm),
        "idd_ma": 1e3 * float(part["idd"].mean()),
        "nbias_v": float(part["nbias"].mean()),
        "vcm_if_v": float(part["vcm_if"].mean()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spruce.en_cycle")
    parser.add_argument("--record", default="en_cycle.data")
    parser.add_argument("--rises", default="20e-9,820e-9", help="times at which en rises, comma-separated")
    parser.add_argument("--after", type=float, default=0.5e-6)
    parser.add_argument("--rf", type=float, default=None, help="default: $SIGNOFF_F_RF, else 902.5 MHz")
    parser.add_argument("--if-hz", type=float, default=170e6)
    parser.add_argument("--source-dbm", type=float, default=-20.0)
    args = parser.parse_args(argv)

    def measure():
        rf = args.rf if args.rf is not None else float(os.environ.get("SIGNOFF_F_RF", "902.5e6"))
        rises = [float(word) for word in args.rises.split(",")]
        if len(rises) != 2 or not rises[0] < rises[1] or not math.isfinite(rf):
            raise ValueError(f"expected two rising times in order, not {args.rises}")
        table = waves.read_table(waves.run_folder() / args.record, ["time", "vif", "idd", "nbias", "vcm_if"])
        first, second = (after_rise(table, rise, args.after, rf, rf - args.if_hz, args.source_dbm) for rise in rises)
        figures = {f"{name}_first": value for name, value in first.items()}
        figures.update({f"{name}_second": value for name, value in second.items()})
        figures["repeat_gain_db"] = abs(second["gain_db"] - first["gain_db"])
        figures["repeat_idd_pct"] = 100 * abs(second["idd_ma"] - first["idd_ma"]) / abs(first["idd_ma"])
        figures["repeat_nbias_mv"] = 1e3 * abs(second["nbias_v"] - first["nbias_v"])
        return figures

    return waves.report("spruce.en_cycle", measure)


if __name__ == "__main__":
    sys.exit(main())
