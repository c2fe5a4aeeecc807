import math

import numpy as np
import pytest

from spruce import wake_up
from synthetic import tone_sum, volts_for, write_table

RF, LO = 902.5e6, 732.5e6
SETTLED = np.arange(0, 80e-9, 5e-12)
WOKEN = np.arange(0, 570e-9, 5e-12)


def if_tone(time, dbm, grows_at=None):
    """The 170 MHz IF at this level, zero before grows_at and then at full level, with an LO leak beside it."""
    signal = tone_sum(time, [(170e6, dbm, 200, 0.4), (LO, dbm - 30, 200, 0)])
    if grows_at is not None:
        signal = np.where(time >= grows_at, signal, 0.0)
    return signal


def write_runs(folder, settled_dbm, woken_dbm, grows_at):
    write_table(folder / "wake_settled.data",
                {"time": SETTLED, "vif": if_tone(SETTLED, settled_dbm), "idd": np.full_like(SETTLED, 0.024)})
    idd = np.where(WOKEN >= grows_at, 0.024, 1e-6)
    write_table(folder / "wake_up.data", {"time": WOKEN, "vif": if_tone(WOKEN, woken_dbm, grows_at), "idd": idd})


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.split("\n") if " = " in line}


def test_window_gains_read_a_known_tone():
    time = np.arange(0, 200e-9, 5e-12)
    table = {"time": time, "vif": if_tone(time, -23.0)}
    gains = wake_up.window_gains(table, RF, LO, -20.0, 0.0, time[-1])
    assert [start for start, _ in gains] == pytest.approx([0, 25e-9, 50e-9, 75e-9, 100e-9, 125e-9])
    assert all(gain == pytest.approx(-3.0, abs=0.02) for _, gain in gains)
    half = {"time": time, "vif": if_tone(time, -23.0) / 2}
    assert wake_up.window_gains(half, RF, LO, -20.0, 0.0, time[-1])[0][1] == pytest.approx(-9.02, abs=0.02)


def test_wake_time_is_the_first_window_from_which_all_stay_inside():
    gains = [(20e-9, -30.0), (45e-9, -3.2), (70e-9, -4.0), (95e-9, -3.1), (120e-9, -3.0)]
    assert wake_up.wake_time(gains, -3.0, 20e-9, 0.5) == pytest.approx(75e-9)
    assert wake_up.wake_time(gains[:2], -3.0, 20e-9, 0.5) == pytest.approx(25e-9)
    assert wake_up.wake_time(gains[:3], -3.0, 20e-9, 0.5) == math.inf
    assert wake_up.wake_time([(20e-9, -3.0), (45e-9, -3.1)], -3.0, 20e-9, 0.5) == pytest.approx(0.0)


@pytest.mark.parametrize("settled_dbm, woken_dbm", [(-23.0, -23.8), (-23.8, -23.0)])
def test_post_judges_the_gain_half_a_microsecond_after_en(tmp_path, monkeypatch, capsys, settled_dbm, woken_dbm):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_F_RF", raising=False)
    monkeypatch.delenv("SIGNOFF_RF_DBM", raising=False)
    write_runs(tmp_path, settled_dbm, woken_dbm, grows_at=120e-9)
    assert wake_up.main([]) == 0
    found = figures(capsys.readouterr().out)
    assert found["gain_settled_db"] == pytest.approx(settled_dbm + 20, abs=0.02)
    assert found["gain_woken_db"] == pytest.approx(woken_dbm + 20, abs=0.02)
    assert found["wake_error_db"] == pytest.approx(0.8, abs=0.03)
    assert "wake_time_ns" not in found
    assert found["idd_woken_ma"] == pytest.approx(24.0, rel=1e-3)


def test_post_gives_the_wake_time(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_runs(tmp_path, -23.0, -23.1, grows_at=120e-9)
    assert wake_up.main([]) == 0
    found = figures(capsys.readouterr().out)
    assert found["wake_error_db"] == pytest.approx(0.1, abs=0.02)
    # the first window wholly after 120 ns starts at 120 ns, 100 ns after en rises at 20 ns
    assert found["wake_time_ns"] == pytest.approx(100.0, abs=0.5)


def test_post_fails_on_a_missing_or_garbled_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_runs(tmp_path, -23.0, -23.0, grows_at=120e-9)
    (tmp_path / "wake_up.data").unlink()
    assert wake_up.main([]) == 1
    write_runs(tmp_path, -23.0, -23.0, grows_at=120e-9)
    text = (tmp_path / "wake_settled.data").read_text().split("\n")
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "wake_settled.data").write_text("\n".join(text))
    assert wake_up.main([]) == 1


def test_post_fails_on_a_record_shorter_than_its_window(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    short = WOKEN[WOKEN < 500e-9]
    write_table(tmp_path / "wake_settled.data",
                {"time": SETTLED, "vif": if_tone(SETTLED, -23.0), "idd": np.full_like(SETTLED, 0.024)})
    write_table(tmp_path / "wake_up.data", {"time": short, "vif": if_tone(short, -23.0), "idd": np.full_like(short, 0.024)})
    assert wake_up.main([]) == 1
