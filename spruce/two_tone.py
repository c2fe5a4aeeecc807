"""Post of the two-tone bench: IIP3 at the IP's RF terminals and transducer gain."""

import argparse
import math
import os
import sys

import numpy as np

from . import tones, waves

# RING SWITCHES: gate and the two channel terminals of each, as written to the switch record
SWITCHES = (("lop", "rfp", "ifqp"), ("lop", "rfn", "ifqn"), ("lon", "rfp", "ifqn"), ("lon", "rfn", "ifqp"))


def levels(time, if_volts, fixture_volts, f1, f2, lo, if_ohms=200.0, fixture_ohms=200.0):
    """Available power from the terminated fixture copy, and the IF fundamentals and IM3 products, in dBm."""
    rf = (f1, f2)
    at_if, if_residual = tones.fit(time, if_volts, tones.mixing_frequencies(rf, lo))
    at_fixture, _ = tones.fit(time, fixture_volts, tones.mixing_frequencies(rf, 0.0, rf_order=3, lo_order=0))
    delivered = [tones.dbm(tones.nearest(at_fixture, f), fixture_ohms) for f in rf]
    return {
        "available": sum(delivered) / 2,
        "fundamental": [tones.dbm(tones.nearest(at_if, abs(f - lo)), if_ohms) for f in rf],
        "products": [tones.dbm(tones.nearest(at_if, abs(2 * f1 - f2 - lo)), if_ohms),
                     tones.dbm(tones.nearest(at_if, abs(2 * f2 - f1 - lo)), if_ohms)],
        "if_residual": if_residual,
    }


def summary(level, source_dbm=-10.0):
    """IIP3, gain and fixture loss from the levels of one record."""
    available, fundamental, products = level["available"], level["fundamental"], level["products"]
    # Each product is read against the fundamental beside it: 2 f1 - f2 with f1, 2 f2 - f1 with f2.
    intercepts = [available + (fund - product) / 2 for fund, product in zip(fundamental, products)]
    return {
        "iip3_dbm": min(intercepts),
        "gain_db": min(fundamental) - source_dbm,
        "fixture_loss_db": source_dbm - available,
        "im3_low_dbm": products[0],
        "im3_high_dbm": products[1],
        "if_residual_mv": 1e3 * level["if_residual"],
    }


def figures(time, if_volts, fixture_volts, f1, f2, lo, source_dbm=-10.0, if_ohms=200.0, fixture_ohms=200.0):
    """IIP3, gain and fixture loss from the IF load and the terminated fixture copy, each a differential voltage."""
    return summary(levels(time, if_volts, fixture_volts, f1, f2, lo, if_ohms, fixture_ohms), source_dbm)


def headroom(margins):
    """Least Vds - Vdsat over a record: the IF pair's two sides, its tail, and the two bleed sources (|Vds| - |Vdsat|)."""
    return {
        "pair_headroom_v": min(float(margins[name].min()) for name in ("margin_p", "margin_n")),
        "tail_headroom_v": float(margins["tail"].min()),
        "bleed_headroom_v": min(float(margins[name].min()) for name in ("bleed_p", "bleed_n")),
    }


def switch_voltages(record):
    """Largest gate-to-channel and gate-to-drain voltage of the four ring switches over a record.

    The gate-to-channel figure is taken at the lower of the two channel terminals, which acts as the source and
    sees the most gate voltage; the gate-to-drain figure is the largest magnitude at either terminal.
    """
    channel = max(float(np.max(record[gate] - np.minimum(record[one], record[other]))) for gate, one, other in SWITCHES)
    drain = max(float(np.max(np.abs(record[gate] - record[end]))) for gate, one, other in SWITCHES for end in (one, other))
    return {"switch_gate_channel_max_v": channel, "switch_gate_drain_max_v": drain}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spruce.two_tone")
    parser.add_argument("--record", default="two_tone.data")
    parser.add_argument("--f1", type=float, default=890e6)
    parser.add_argument("--f2", type=float, default=910e6)
    parser.add_argument("--lo", type=float, default=730e6)
    parser.add_argument("--source-dbm", type=float, default=None, help="default: $SIGNOFF_RF_DBM, else -10")
    parser.add_argument("--start", type=float, default=30e-9)
    parser.add_argument("--stop", type=float, default=80e-9)
    parser.add_argument("--headroom", metavar="RECORD",
                        help="record of Vds - Vdsat for the IF pair (margin_p, margin_n), its tail (tail) and the bleed sources"
                             " (bleed_p, bleed_n), each printed as its least value over the window")
    parser.add_argument("--switches", metavar="RECORD",
                        help="record of the switch nets (lop, lon, rfp, rfn, ifqp, ifqn); prints the largest gate-to-channel"
                             " and gate-to-drain voltage over the window")
    args = parser.parse_args(argv)

    def measure():
        table = waves.read_table(waves.run_folder() / args.record, ["time", "vif", "vfix"])
        part = waves.window(table, args.start, args.stop)
        source_dbm = args.source_dbm if args.source_dbm is not None else float(os.environ.get("SIGNOFF_RF_DBM", "-10"))
        if not math.isfinite(source_dbm):
            raise ValueError(f"source level {source_dbm} dBm is not a number")
        found = figures(part["time"], part["vif"], part["vfix"], args.f1, args.f2, args.lo, source_dbm)
        if args.headroom:
            columns = ["time", "margin_p", "margin_n", "tail", "bleed_p", "bleed_n"]
            margins = waves.window(waves.read_table(waves.run_folder() / args.headroom, columns), args.start, args.stop)
            found.update(headroom(margins))
        if args.switches:
            columns = ["time", "lop", "lon", "rfp", "rfn", "ifqp", "ifqn"]
            nets = waves.window(waves.read_table(waves.run_folder() / args.switches, columns), args.start, args.stop)
            found.update(switch_voltages(nets))
        return found

    return waves.report("spruce.two_tone", measure)


if __name__ == "__main__":
    sys.exit(main())
