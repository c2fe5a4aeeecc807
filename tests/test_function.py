import numpy as np
import pytest

from spruce import function
from synthetic import tone_sum, write_table

TIME = np.arange(30e-9, 80e-9, 2e-12)


def test_gain_of_a_known_if_tone():
    vif = tone_sum(TIME, [(170e6, -23.5, 200, 0.3), (732.5e6, -45, 200, 0), (1635e6, -30, 200, 0)])
    assert function.gain_db(TIME, vif, 902.5e6, 732.5e6, -20.0) == pytest.approx(-3.5, abs=0.02)
    assert function.gain_db(TIME, vif / 2, 902.5e6, 732.5e6, -20.0) == pytest.approx(-9.52, abs=0.02)


def test_post_needs_its_frequency_and_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_F_RF", raising=False)
    vif = tone_sum(TIME, [(170e6, -23.5, 200, 0.3)])
    write_table(tmp_path / "function.data", {"time": TIME, "vif": vif})
    assert function.main([]) == 1
    monkeypatch.setenv("SIGNOFF_F_RF", "902500000")
    assert function.main([]) == 0
    assert "gain_db = -3.5" in capsys.readouterr().out
    (tmp_path / "function.data").unlink()
    assert function.main([]) == 1


def test_source_level_comes_from_signoff_when_set(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_F_RF", "902500000")
    vif = tone_sum(TIME, [(170e6, -13.5, 200, 0.3)])
    write_table(tmp_path / "function.data", {"time": TIME, "vif": vif})
    monkeypatch.setenv("SIGNOFF_RF_DBM", "-10.0")
    assert function.main([]) == 0
    assert "gain_db = -3.5" in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_RF_DBM")
    assert function.main([]) == 0
    assert "gain_db = 6.5" in capsys.readouterr().out
    monkeypatch.setenv("SIGNOFF_RF_DBM", "-1O")
    assert function.main([]) == 1
