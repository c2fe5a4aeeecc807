import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["sr_bias", "sr_lo_balun", "sr_lo_driver", "sr_quad", "sr_if_buffer"]


def elements(path):
    for line in path.read_text().split("\n"):
        line = line.strip()
        if line and line[0] not in "*.+":
            yield line.split()


@pytest.mark.parametrize("cell", CELLS)
def test_cell_is_kit_devices_and_wire_loads_only(cell):
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make netlists"
    for words in elements(path):
        name = words[0].lower()
        if name.startswith("x"):
            assert any(re.fullmatch(r"sky130_fd_pr__\w+", word) for word in words), f"{cell}: {name} is not a kit device"
        elif name.startswith("c"):
            assert name.startswith("cw_"), f"{cell}: {name} is an ideal capacitor that is not a wire load"
        elif name.startswith("v"):
            assert cell == "sr_bias" and name == "vprobe" and words[3] == "0", f"{cell}: {name} is an ideal source"
        else:
            pytest.fail(f"{cell}: {name} is not allowed in a cell")


def test_top_level_instantiates_the_five_cells():
    found = [words[-1] for words in elements(ROOT / "spice" / "spruce_ring.spice")]
    assert sorted(found) == sorted(CELLS)
