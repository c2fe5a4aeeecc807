import numpy as np
import pytest

from spruce import en_cycle
from synthetic import tone_sum, write_table

TIME = np.arange(0, 1380e-9, 5e-12)
RISES = (20e-9, 820e-9)


def write_cycle(folder, first_dbm, second_dbm, first_ma=24.0, second_ma=24.0, nbias=(0.9, 0.9)):
    on_first = (TIME >= RISES[0]) & (TIME < 622e-9)
    on_second = TIME >= RISES[1]
    vif = np.where(on_first, tone_sum(TIME, [(170e6, first_dbm, 200, 0.2)]), 0.0)
    vif += np.where(on_second, tone_sum(TIME, [(170e6, second_dbm, 200, 0.7)]), 0.0)
    idd = np.where(on_first, first_ma * 1e-3, 0.0) + np.where(on_second, second_ma * 1e-3, 0.0) + 1e-6
    bias = np.where(on_first, nbias[0], 0.0) + np.where(on_second, nbias[1], 0.0)
    write_table(folder / "en_cycle.data", {"time": TIME, "vif": vif, "idd": idd, "nbias": bias, "vcm_if": bias + 0.2})


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.split("\n") if " = " in line}


@pytest.mark.parametrize("first_dbm, second_dbm", [(-23.0, -23.6), (-23.6, -23.0)])
def test_both_wake_ups_and_their_repeat(tmp_path, monkeypatch, capsys, first_dbm, second_dbm):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_F_RF", raising=False)
    write_cycle(tmp_path, first_dbm, second_dbm, first_ma=24.0, second_ma=12.0, nbias=(0.9, 0.85))
    assert en_cycle.main([]) == 0
    found = figures(capsys.readouterr().out)
    assert found["gain_db_first"] == pytest.approx(first_dbm + 20, abs=0.02)
    assert found["gain_db_second"] == pytest.approx(second_dbm + 20, abs=0.02)
    assert found["repeat_gain_db"] == pytest.approx(0.6, abs=0.02)
    assert found["idd_ma_second"] == pytest.approx(12.0, rel=1e-3)
    assert found["repeat_idd_pct"] == pytest.approx(50.0, rel=1e-3)
    assert found["repeat_nbias_mv"] == pytest.approx(50.0, rel=1e-3)
    assert found["vcm_if_v_first"] == pytest.approx(1.1, rel=1e-6)


def test_rises_must_come_in_order(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_cycle(tmp_path, -23.0, -23.0)
    assert en_cycle.main(["--rises", "820e-9,20e-9"]) == 1
    assert en_cycle.main(["--rises", "20e-9"]) == 1


def test_missing_or_short_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert en_cycle.main([]) == 1
    write_cycle(tmp_path, -23.0, -23.0)
    lines = (tmp_path / "en_cycle.data").read_text().split("\n")
    (tmp_path / "en_cycle.data").write_text("\n".join(lines[: len(lines) // 2]))
    assert en_cycle.main([]) == 1
