"""Extracted wiring capacitance of complementary net pairs, and how far each pair is apart.

Reads the flat netlist that Magic's extraction writes (capacitor lines C... NET1 NET2 VALUE), sums every
capacitor on each net, whatever its other end, and prints each pair with its difference over the pair's
mean. Fails when a pair differs by more than --within percent, a net carries no capacitor, or a line
cannot be read.
"""

import argparse
import sys
from pathlib import Path

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class BadNetlist(Exception):
    """An extracted netlist that cannot be read as Magic writes it."""


def value_of(word):
    """A SPICE value in farads: a plain number or one with a scale letter."""
    text = word.lower().rstrip("f") if word.lower().endswith("ff") else word.lower()
    scale = 1.0
    if text and text[-1] in SUFFIXES:
        scale, text = SUFFIXES[text[-1]], text[:-1]
    try:
        return float(text) * scale
    except ValueError:
        raise BadNetlist(f"not a capacitance: {word}") from None


def net_caps(text):
    """Total capacitance in fF on each net that a capacitor line touches."""
    if not any(line.lower().startswith(".subckt") for line in text.splitlines()):
        raise BadNetlist("no .subckt in the netlist")
    caps = {}
    for line in text.splitlines():
        if line[:1].upper() != "C":
            continue
        words = line.split()
        if len(words) < 4:
            raise BadNetlist(f"not a capacitor: {line}")
        farads = value_of(words[3])
        if farads < 0:
            raise BadNetlist(f"negative capacitance: {line}")
        for net in {words[1], words[2]}:
            caps[net] = caps.get(net, 0.0) + farads * 1e15
    return caps


def pair_spread(caps, first, second):
    """The two nets' capacitance and their difference in percent of their mean; the same in either order."""
    for net in (first, second):
        if net not in caps:
            raise BadNetlist(f"no capacitance on {net}")
    a, b = caps[first], caps[second]
    if a + b <= 0:
        raise BadNetlist(f"{first} and {second} carry no capacitance")
    return a, b, 100.0 * abs(a - b) / ((a + b) / 2.0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spruce.net_caps")
    parser.add_argument("netlist")
    parser.add_argument("--pair", action="append", required=True, help="NET1,NET2")
    parser.add_argument("--within", type=float, required=True, help="largest spread of a pair, percent")
    args = parser.parse_args(argv)
    try:
        caps = net_caps(Path(args.netlist).read_text())
        rows = []
        for pair in args.pair:
            nets = pair.split(",")
            if len(nets) != 2 or not all(nets):
                raise BadNetlist(f"not a pair: {pair}")
            rows.append((nets, pair_spread(caps, *nets)))
    except (BadNetlist, OSError) as error:
        print(f"spruce.net_caps: {error}", file=sys.stderr)
        return 1
    status = 0
    print(f"| pair | fF | fF | spread % | limit % |")
    print(f"|---|---|---|---|---|")
    for (first, second), (a, b, spread) in rows:
        mark = "" if spread <= args.within else " MISS"
        if mark:
            status = 1
        print(f"| {first} / {second} | {a:.1f} | {b:.1f} | {spread:.2f}{mark} | {args.within:g} |")
    return status


if __name__ == "__main__":
    sys.exit(main())
