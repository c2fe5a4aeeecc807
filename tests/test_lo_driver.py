import numpy as np
import pytest

from spruce import lo_driver
import synthetic
from synthetic import write_table

LO = 745e6
PERIOD = 1 / LO
TIME = np.arange(20e-9, 40.0005e-9, 1e-12)


def phases(rise_offset, fall_offset, duty=0.5, edge=50e-12):
    return synthetic.lo_phases(TIME, PERIOD, rise_offset, fall_offset, duty, edge)


def test_skew_is_the_larger_offset_with_its_sign_in_either_order():
    one = lo_driver.figures(TIME, *phases(6e-12, -13e-12), LO)
    other = lo_driver.figures(TIME, *phases(-13e-12, 6e-12), LO)
    assert one["skew_ps"] == pytest.approx(13, abs=0.2)
    assert other["skew_ps"] == pytest.approx(13, abs=0.2)
    assert one["offset_rise_ps"] == pytest.approx(6, abs=0.2)
    assert one["offset_fall_ps"] == pytest.approx(-13, abs=0.2)
    assert other["offset_rise_ps"] == pytest.approx(-13, abs=0.2)


def test_edges_and_duty():
    found = lo_driver.figures(TIME, *phases(0, 0, duty=0.55, edge=50e-12), LO)
    for name in ("rise_p_ps", "fall_p_ps", "rise_n_ps", "fall_n_ps"):
        assert found[name] == pytest.approx(40, abs=1.5)
    assert found["duty_p_pct"] == pytest.approx(55, abs=0.3)
    assert found["duty_n_pct"] == pytest.approx(45, abs=0.3)
    slow = lo_driver.figures(TIME, *phases(0, 0, edge=100e-12), LO)
    assert slow["rise_p_ps"] == pytest.approx(80, abs=2)


def test_phases_that_do_not_switch_or_pair_are_refused():
    lo_p, _ = phases(0, 0)
    with pytest.raises(ValueError):
        lo_driver.figures(TIME, lo_p, np.full_like(TIME, 0.9), LO)
    with pytest.raises(ValueError):
        lo_driver.figures(TIME, lo_p, lo_p, LO)


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lo_p, lo_n = phases(4e-12, -2e-12)
    write_table(tmp_path / "lo_driver.data", {"time": TIME, "lop": lo_p, "lon": lo_n})
    assert lo_driver.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["skew_ps"]) == pytest.approx(4, abs=0.2)
    assert float(printed["offset_fall_ps"]) == pytest.approx(-2, abs=0.2)


def test_post_fails_on_a_missing_short_or_garbled_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lo_driver.main([]) == 1
    lo_p, lo_n = phases(0, 0)
    write_table(tmp_path / "lo_driver.data", {"time": TIME, "lop": lo_p})
    assert lo_driver.main([]) == 1
    write_table(tmp_path / "lo_driver.data", {"time": TIME[:5000], "lop": lo_p[:5000], "lon": lo_n[:5000]})
    assert lo_driver.main([]) == 1
    write_table(tmp_path / "lo_driver.data", {"time": TIME, "lop": lo_p, "lon": lo_n})
    (tmp_path / "lo_driver.data").write_text((tmp_path / "lo_driver.data").read_text().replace("e-08", "e-0x", 3))
    assert lo_driver.main([]) == 1
