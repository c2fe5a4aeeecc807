"""Post of the driver-alone bench: skew, edges and duty at the quad gates, as the LO-path bench defines them."""

import argparse
import sys

from . import lo_path, waves


def figures(time, lo_p, lo_n, frequency):
    """Skew as the larger of the two mean offsets between opposite edges, with each phase's edges and duty."""
    period = 1 / frequency
    levels = [sum(lo_path.swing(volts)) / 2 for volts in (lo_p, lo_n)]
    p_rise, p_fall = (lo_path.crossings(time, lo_p, levels[0], rising) for rising in (True, False))
    n_rise, n_fall = (lo_path.crossings(time, lo_n, levels[1], rising) for rising in (True, False))
    offsets = [lo_path.mean_offset(p_rise, n_fall, period), lo_path.mean_offset(p_fall, n_rise, period)]
    return {
        "skew_ps": 1e12 * max(map(abs, offsets)),
        "offset_rise_ps": 1e12 * offsets[0],
        "offset_fall_ps": 1e12 * offsets[1],
        "duty_p_pct": 100 * lo_path.duty(time, lo_p),
        "duty_n_pct": 100 * lo_path.duty(time, lo_n),
        "rise_p_ps": 1e12 * lo_path.edge_time(time, lo_p, True),
        "fall_p_ps": 1e12 * lo_path.edge_time(time, lo_p, False),
        "rise_n_ps": 1e12 * lo_path.edge_time(time, lo_n, True),
        "fall_n_ps": 1e12 * lo_path.edge_time(time, lo_n, False),
    }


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
