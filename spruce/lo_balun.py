"""Post of the balun-alone bench: amplitude and phase balance of lo_bp against lo_bn."""

import argparse
import sys

import numpy as np

from . import lo_path, waves


def figures(time, positive, negative, frequency):
    """Imbalance as a magnitude in dB, the signed ratio, and the phase's departure from 180 degrees."""
    if min(np.ptp(positive), np.ptp(negative)) < 1e-3:
        raise ValueError("a balun output does not swing")
    ratio_db, phase_deg = lo_path.balance(time, positive, negative, frequency)
    return {
        "imbalance_db": abs(ratio_db),
        "ratio_db": ratio_db,
        "phase_error_deg": phase_deg - 180.0,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spruce.lo_balun")
    parser.add_argument("--record", default="lo_balun.data")
    parser.add_argument("--lo", type=float, default=745e6)
    parser.add_argument("--start", type=float, default=20e-9)
    parser.add_argument("--stop", type=float, default=40e-9)
    args = parser.parse_args(argv)

    def measure():
        table = waves.read_table(waves.run_folder() / args.record, ["time", "lobp", "lobn"])
        part = waves.window(table, args.start, args.stop)
        return figures(part["time"], part["lobp"], part["lobn"], args.lo)

    return waves.report("spruce.lo_balun", measure)


if __name__ == "__main__":
    sys.exit(main())
