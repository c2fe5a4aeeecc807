"""Post of the bias-loop bench: loop gain by Tian's double injection and its margin below unity."""

import argparse
import sys

import numpy as np

from . import waves


def loop_gain(vx, vy, ix):
    """Loop gain at a break point from a voltage injection (vx, vy on either side) and a unit current injection.

    vx is on the side that the loop drives (the probe's + side), vy on the side that drives it, and ix is the share
    of the injected current that enters the x side. The result is negative for positive feedback.
    """
    voltage_ratio = -vy / vx
    current_ratio = (1 - ix) / ix
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def gain_margin_db(gain):
    """How far the loop gain's magnitude stays below 0 dB at every frequency."""
    return float(-np.max(20 * np.log10(np.abs(gain))))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spruce.bias_loop")
    parser.add_argument("--record", default="loop.data")
    args = parser.parse_args(argv)
    names = ["frequency", "vx_re", "vx_im", "vy_re", "vy_im", "ix_re", "ix_im"]

    def measure():
        table = waves.read_table(waves.run_folder() / args.record, names, min_rows=8)
        vx, vy, ix = (table[f"{n}_re"] + 1j * table[f"{n}_im"] for n in ("vx", "vy", "ix"))
        gain = loop_gain(vx, vy, ix)
        return {"gain_margin_db": gain_margin_db(gain), "loop_gain_dc": float(np.real(gain[0]))}

    return waves.report("spruce.bias_loop", measure)


if __name__ == "__main__":
    sys.exit(main())
