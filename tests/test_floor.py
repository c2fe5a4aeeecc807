import subprocess
from pathlib import Path

import pytest

from spruce import two_tone, waves

CASE = Path(__file__).parent / "cases" / "two_tone_linear.sp"


def test_linear_network_reads_im3_more_than_100_db_down(tmp_path):
    deck = tmp_path / CASE.name
    deck.write_text(CASE.read_text().replace("../../benches/", str(CASE.parents[2] / "benches") + "/"))
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True, timeout=300)
    table = waves.window(waves.read_table(tmp_path / "two_tone.data", ["time", "vif", "vfix"]), 30e-9, 80e-9)
    found = two_tone.figures(table["time"], table["vif"], table["vfix"], 890e6, 910e6, 0.0)
    fundamental = found["gain_db"] - 10
    assert fundamental - max(found["im3_low_dbm"], found["im3_high_dbm"]) > 100
    assert 0.3 < found["fixture_loss_db"] < 1.5
