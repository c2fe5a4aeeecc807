"""Tables of the figures that the crossing runs printed, each judged against the specification's rows."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from .waves import BadRecord

# figures a crossing is read for, and which way each one gets worse
FIGURES = {
    "two_tone": [
        ("iip3_dbm", "min"),
        ("gain_db", "min"),
        ("pair_headroom_v", "min"),
        ("pair_vov_v", "min"),
        ("tail_headroom_v", "min"),
        ("bleed_headroom_v", "min"),
        ("switch_gate_channel_max_v", "max"),
    ],
    "lo_path": [
        ("skew_ps", "max"),
        ("isolation_db", "min"),
        ("idd_ma", "max"),
        ("idd_a_ma", "max"),
        ("idd_lo_ma", "max"),
        ("rise_p_ps", "max"),
        ("rise_n_ps", "max"),
        ("fall_p_ps", "max"),
        ("fall_n_ps", "max"),
        ("duty_p_pct", "range"),
        ("duty_n_pct", "range"),
        ("lo_gate_max_v", "max"),
        ("lo_gate_plateau_v", "range"),
        ("lo_overshoot_mv", "max"),
        ("lo_gate_min_v", "min"),
        ("balun_bp_dc", "range"),
        ("balun_bn_dc", "range"),
    ],
    "function": [("gain_db", "min")],
    "startup": [("ratio", "range"), ("leg_pct", "max")],
    "buffer_two_tone": [("iip3_dbm", "min"), ("gain_db", "min"), ("pair_headroom_v", "min")],
    "two_tone_dcs": [("iip3_dbm", "min"), ("gain_db", "min")],
    "function_dcs": [("gain_db", "min")],
    "lo_path_dcs": [("skew_ps", "max"), ("isolation_db", "min"), ("idd_ma", "max"), ("idd_lo_ma", "max"), ("duty_p_pct", "range"),
                    ("duty_n_pct", "range"), ("rise_p_ps", "max"), ("rise_n_ps", "max")],
    "power_down": [("idd_off_ua", "max"), ("idd_off_a_ua", "max"), ("idd_off_lo_ua", "max")],
    "wake_up": [("wake_error_db", "max"), ("gain_woken_db", "min"), ("idd_woken_ma", "max")],
}

# how close to a limit a crossing may come before it is kept as a corner or listed
GUARD = {"dB": 0.5, "dBm": 0.5, "ps": 1.0, "": 0.005}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_figures(text):
    """Every 'name = number' line of a log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def corner_of(folder_name, corners):
    """The corner a run folder belongs to: signoff names it CORNER, CORNER_sample_N or CORNER_PARAM_VALUE."""
    for corner in sorted(corners, key=len, reverse=True):
        if folder_name == corner or folder_name.startswith(corner + "_"):
            return corner
    raise BadRecord(f"run folder {folder_name} belongs to no known corner")


def collect(bench_folder, bench, corners):
    """Figures of one bench over its run folders, as {corner: {figure: [values]}}."""
    folder = Path(bench_folder)
    if not folder.is_dir():
        raise BadRecord(f"{folder}: no runs of {bench}")
    wanted = [name for name, _ in FIGURES[bench]]
    table = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        corner = corner_of(run.name, corners)
        found = {}
        for log in ("run.log", "post.log"):
            if (run / log).is_file():
                found |= read_figures((run / log).read_text(errors="replace"))
        missing = [name for name in wanted if name not in found]
        if missing:
            raise BadRecord(f"{run}: no figure {', '.join(missing)}")
        figures = table.setdefault(corner, {})
        for name in wanted:
            if not math.isfinite(found[name]):
                raise BadRecord(f"{run}: {name} is not finite")
            figures.setdefault(name, []).append(found[name])
    if not table:
        raise BadRecord(f"{folder}: no run folders")
    return table


def worst(values, sense):
    """The worst of a figure's values, or its least and greatest for a figure with no worse side."""
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    return (min(values), max(values))


def limits(*row_files):
    """The rows of the specification and of the project by figure, leaving out the stretch rows and those
    held at typical only."""
    found = {}
    for path in row_files:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            if row.get("stretch") or row.get("corners") == ["tt"]:
                continue
            found.setdefault(row["figure"], []).append(row)
    return found


def judge(value, rows):
    """'miss' outside a row's limit, 'near' within the guard of it, '' otherwise."""
    state = ""
    for row in rows:
        guard = GUARD.get(row.get("unit", ""), 0.0)
        low, high = row.get("min", -math.inf), row.get("max", math.inf)
        least, greatest = value if isinstance(value, tuple) else (value, value)
        if least < low or greatest > high:
            return "miss"
        if least < low + guard or greatest > high - guard:
            state = "near"
    return state


def cell(value, state):
    text = f"{value[0]:.4g} to {value[1]:.4g}" if isinstance(value, tuple) else f"{value:.4g}"
    return {"miss": f"**{text}** miss", "near": f"{text} near"}.get(state, text)


def table(bench, collected, rows, corners):
    """A markdown table of one bench: a line for each corner that ran, a column for each figure."""
    names = FIGURES[bench]
    lines = ["| Corner | " + " | ".join(name for name, _ in names) + " |", "|---" * (len(names) + 1) + "|"]
    flagged = []
    for corner in [name for name in corners if name in collected]:
        cells = []
        for name, sense in names:
            value = worst(collected[corner][name], sense)
            state = judge(value, rows.get(f"{bench}.{name}", []))
            if state:
                flagged.append((corner, f"{bench}.{name}", state))
            cells.append(cell(value, state))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines), flagged


def corner_names(config_files):
    names = []
    for config in config_files:
        for corner in tomllib.loads(Path(config).read_text()).get("corner", []):
            names.append(corner["name"])
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spruce.crossings")
    parser.add_argument("runs", help="folder holding one signoff --out folder for each bench")
    parser.add_argument("--limits", default="signoff/spruce_ring.limits.toml")
    parser.add_argument("--project", default="signoff/spruce_ring.toml", help="the project's own rows, judged too")
    parser.add_argument("--config", default="signoff/crossings/spruce_ring_crossings.toml")
    parser.add_argument("--bench", action="append", help="BENCH or BENCH=OUT_FOLDER; default every bench")
    args = parser.parse_args(argv)
    try:
        corners = corner_names([args.limits, args.config])
        rows = limits(args.limits, args.project)
        out = []
        for entry in args.bench or list(FIGURES):
            bench, _, folder = entry.partition("=")
            if bench not in FIGURES:
                raise BadRecord(f"no figures are listed for bench {bench}")
            runs = Path(args.runs) / (folder or bench) / "spec" / bench
            text, flagged = table(bench, collect(runs, bench, corners), rows, corners)
            out.append(f"### {bench} ({folder or bench})\n\n{text}\n")
            for corner, figure, state in flagged:
                out.append(f"- {corner}: {figure} {'misses its row' if state == 'miss' else 'comes within the guard of its row'}")
            out.append("")
    except (BadRecord, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"spruce.crossings: {error}", file=sys.stderr)
        return 1
    print("\n".join(out).rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
