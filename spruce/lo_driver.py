"""Post of the driver-alone bench: skew, edges and duty at the quad gates, as the LO-path bench defines them."""

import argparse
import sys

from . import lo_path, waves


def figures(time, lo_p, lo_n, frequency):
    """The lo_path bench's skew, edges and duty at the quad gates."""
    return lo_path.gate_timing(time, lo_p, lo_n, frequency)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spruce.lo_driver")
    parser.add_argument("--record", default="lo_driver.data")
    parser.add_argument("--lo", type=float, default=745e6)
    parser.add_argument("--start", type=float, default=20e-9)
    parser.add_argument("--stop", type=float, default=40e-9)
    args = parser.parse_args(argv)

    def measure():
        table = waves.read_table(waves.run_folder() / args.record, ["time", "lop", "lon"])
        part = waves.window(table, args.start, args.stop)
        return figures(part["time"], part["lop"], part["lon"], args.lo)

    return waves.report("spruce.lo_driver", measure)


if __name__ == "__main__":
    sys.exit(main())
