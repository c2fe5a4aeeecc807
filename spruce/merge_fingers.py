"""Magic's flat extraction with the parallel fingers of each device joined into one multi-finger device."""

import argparse
import sys
from pathlib import Path

GEOMETRY = ("ad", "pd", "as", "ps")
# the kit's capacitors, resistors and diodes have no fingers to join, and keep their lines as Magic wrote them
PASSED_MODELS = ("sky130_fd_pr__cap_", "sky130_fd_pr__res_", "sky130_fd_pr__diode_")


class BadNetlist(Exception):
    """An extracted netlist that cannot be read as Magic writes it."""


def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise BadNetlist("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def model_of(line):
    """The model of an instance line: its last word that is not a parameter."""
    words = [word for word in line.split()[1:] if "=" not in word]
    if not words:
        raise BadNetlist(f"not a device: {line}")
    return words[-1]


def parse_device(line):
    words = line.split()
    if len(words) < 6:
        raise BadNetlist(f"not a device: {line}")
    name, drain, gate, source, bulk, model = words[:6]
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise BadNetlist(f"not a parameter: {word} in {line}")
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise BadNetlist(f"not a number: {word} in {line}") from None
    for key in ("w", "l") + GEOMETRY:
        if key not in values:
            raise BadNetlist(f"no {key} on {name}")
    if values.get("nf", 1) != 1 or values.get("m", 1) != 1:
        raise BadNetlist(f"{name} is already a multi-finger device")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model} | values


def merge(devices):
    """Groups of parallel fingers as multi-finger devices, in the order their first finger came.

    Magic writes each finger as a device, about 250 in the quad against 16 in its schematic, and the
    whole circuit's transient ran five times slower on them. Junction areas are summed on the net
    that each finger's side faces, so the sum stays true whichever way a finger is turned.
    """
    groups = {}
    for device in devices:
        channel = tuple(sorted((device["drain"], device["source"])))
        key = (device["model"], device["gate"], device["bulk"], channel, device["w"], device["l"])
        group = groups.setdefault(key, {"first": device, "count": 0, "area": {}, "perimeter": {}})
        group["count"] += 1
        for net, area, perimeter in ((device["drain"], "ad", "pd"), (device["source"], "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + device[area]
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + device[perimeter]
    merged = []
    for group in groups.values():
        first, count = group["first"], group["count"]
        drain, source = first["drain"], first["source"]
        if drain == source:
            drain_area = source_area = group["area"][drain] / 2
            drain_perimeter = source_perimeter = group["perimeter"][drain] / 2
        else:
            drain_area, source_area = group["area"][drain], group["area"][source]
            drain_perimeter, source_perimeter = group["perimeter"][drain], group["perimeter"][source]
        merged.append(first | {
            "w": first["w"] * count, "nf": count,
            "ad": drain_area, "as": source_area, "pd": drain_perimeter, "ps": source_perimeter,
        })
    return merged


def device_line(index, device):
    return (f"XM{index} {device['drain']} {device['gate']} {device['source']} {device['bulk']} {device['model']}"
            f" w={device['w']:.6g} l={device['l']:.6g} nf={device['nf']}"
            f" ad={device['ad']:.6g} pd={device['pd']:.6g} as={device['as']:.6g} ps={device['ps']:.6g}")


def rewrite(text):
    lines = logical_lines(text)
    devices, passed, rest, ends = [], [], [], None
    for line in lines:
        if line[:1].upper() == "X" and model_of(line).startswith(PASSED_MODELS):
            passed.append(line)
        elif line[:1].upper() == "X":
            devices.append(parse_device(line))
        elif line.lower().startswith(".ends"):
            ends = line
        else:
            rest.append(line)
    if not any(line.lower().startswith(".subckt") for line in rest) or ends is None:
        raise BadNetlist("no .subckt ... .ends around the devices")
    if not devices:
        raise BadNetlist("no devices")
    merged = [device_line(index, device) for index, device in enumerate(merge(devices))]
    head = [line for line in rest if not line[:1].upper() == "C"]
    capacitors = [line for line in rest if line[:1].upper() == "C"]
    return "\n".join(head + merged + passed + capacitors + [ends]) + "\n", len(devices), len(merged)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spruce.merge_fingers")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    try:
        text, fingers, devices = rewrite(Path(args.extracted).read_text())
    except (BadNetlist, OSError) as error:
        print(f"spruce.merge_fingers: {error}", file=sys.stderr)
        return 1
    Path(args.merged).write_text(text)
    print(f"{fingers} fingers joined into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
