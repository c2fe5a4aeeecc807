"""Post of the return-loss bench: match of the RF fixture's 50 ohm input and of lo_in, and the IP's RF input impedance."""

import argparse
import math
import sys
from pathlib import Path

from . import tones, waves
from .crossings import read_figures

FIGURES = ["rf_return_loss_db", "lo_return_loss_db", "z_in_re_ohm", "z_in_im_ohm"]


def reflection(impedance, reference=50.0):
    return (impedance - reference) / (impedance + reference)


def return_loss_db(impedance, reference=50.0):
    magnitude = abs(reflection(impedance, reference))
    if magnitude == 0:
        raise ValueError("the port is matched exactly, so its return loss has no finite value")
    return -20 * math.log10(magnitude)


def port_impedance(source, node, frequency, amplitudes_of, series_ohms=50.0):
    """Impedance at a node fed from a known EMF through a series resistor, at one tone."""
    volts = tones.nearest(amplitudes_of(node), frequency)
    amps = (tones.nearest(amplitudes_of(source), frequency) - volts) / series_ohms
    if abs(amps) == 0:
        raise ValueError(f"no current flows at {frequency:g} Hz")
    return volts / amps


def figures(table, f_rf, f_lo, series_ohms=50.0):
    """Return loss at the RF and LO ports against 50 ohm, and the differential impedance at rf_p/rf_n."""
    frequencies = tones.mixing_frequencies((f_rf,), f_lo)

    def amplitudes_of(column):
        found, _ = tones.fit(table["time"], table[column], frequencies)
        return found

    z_rf = port_impedance("rfsrc", "rfin", f_rf, amplitudes_of, series_ohms)
    z_lo = port_impedance("losrc", "loin", f_lo, amplitudes_of, series_ohms)
    current = tones.nearest(amplitudes_of("irf"), f_rf)
    if abs(current) == 0:
        raise ValueError("no current flows into rf_p and rf_n")
    z_in = tones.nearest(amplitudes_of("vrf"), f_rf) / current
    return {
        "rf_return_loss_db": return_loss_db(z_rf, series_ohms),
        "lo_return_loss_db": return_loss_db(z_lo, series_ohms),
        "z_in_re_ohm": z_in.real,
        "z_in_im_ohm": z_in.imag,
    }


# CORNER TABLE
def collect(folder):
    """{run folder name: figures} from the post logs of one bench's runs."""
    folder = Path(folder)
    if not folder.is_dir():
        raise waves.BadRecord(f"{folder}: no return-loss runs")
    found = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        log = run / "post.log"
        printed = read_figures(log.read_text(errors="replace")) if log.is_file() else {}
        missing = [name for name in FIGURES if name not in printed]
        if missing:
            raise waves.BadRecord(f"{run}: no figure {', '.join(missing)}")
        found[run.name] = {name: printed[name] for name in FIGURES}
    if not found:
        raise waves.BadRecord(f"{folder}: no run folders")
    return found


def worst(found):
    """The run with the least return loss at each port."""
    return {name: min(found, key=lambda run: found[run][name]) for name in ("rf_return_loss_db", "lo_return_loss_db")}


def table(found):
    lines = ["| Run | RF return loss (dB) | LO return loss (dB) | Z_in at rf_p/rf_n (ohm) |", "|---|---|---|---|"]
    for run, values in found.items():
        z_in = complex(values["z_in_re_ohm"], values["z_in_im_ohm"])
        sign = "+" if z_in.imag >= 0 else "-"
        lines.append(f"| {run} | {values['rf_return_loss_db']:.2f} | {values['lo_return_loss_db']:.2f} | "
                     f"{z_in.real:.1f} {sign} j{abs(z_in.imag):.1f} |")
    least = worst(found)
    lines += ["", f"Least RF return loss {found[least['rf_return_loss_db']]['rf_return_loss_db']:.2f} dB at {least['rf_return_loss_db']}, "
              f"least LO return loss {found[least['lo_return_loss_db']]['lo_return_loss_db']:.2f} dB at {least['lo_return_loss_db']}."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spruce.return_loss")
    parser.add_argument("--record", default="return_loss.data")
    parser.add_argument("--rf", type=float, default=902.5e6)
    parser.add_argument("--lo", type=float, default=732.5e6)
    parser.add_argument("--start", type=float, default=30e-9)
    parser.add_argument("--stop", type=float, default=80e-9)
    parser.add_argument("--table", metavar="RUNS", help="print the figures of every run under RUNS instead of measuring one")
    args = parser.parse_args(argv)

    if args.table:
        try:
            print(table(collect(args.table)))
        except (waves.BadRecord, OSError) as error:
            print(f"spruce.return_loss: {error}", file=sys.stderr)
            return 1
        return 0

    def measure():
        columns = ["time", "rfsrc", "rfin", "losrc", "loin", "vrf", "irf"]
        part = waves.window(waves.read_table(waves.run_folder() / args.record, columns), args.start, args.stop)
        return figures(part, args.rf, args.lo)

    return waves.report("spruce.return_loss", measure)


if __name__ == "__main__":
    sys.exit(main())
