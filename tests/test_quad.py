import numpy as np
import pytest

from spruce import quad
from synthetic import tone_sum, write_table

F1, F2, LO = 890e6, 910e6, 720e6
TIME = np.arange(30e-9, 80e-9, 2e-12)


def record(fundamentals=(-15.0, -15.6), products=(-85.0, -89.0), delivered=(-10.0, -10.0)):
    """IF across the 300 ohm termination and the source's copy across 200 ohm, as the bench writes them."""
    if_tones = [(170e6, fundamentals[0], 300, 0.3), (190e6, fundamentals[1], 300, 1.2),
                (150e6, products[0], 300, -0.5), (210e6, products[1], 300, 2.1),
                (720e6, -45, 300, 0.0), (1610e6, -22, 300, 0.4), (890e6, -50, 300, 0.0)]
    source_tones = [(F1, delivered[0], 200, 0.0), (F2, delivered[1], 200, 0.9)]
    return tone_sum(TIME, if_tones, offset=0.01), tone_sum(TIME, source_tones)


def test_gain_is_read_at_the_if_of_f1_against_the_measured_available_power():
    found = quad.figures(TIME, *record(fundamentals=(-12.0, -15.0)), F1, F2, LO, source_dbm=-10.0)
    assert found["gain_db"] == pytest.approx(-2.0, abs=0.05)
    assert found["available_dbm"] == pytest.approx(-10.0, abs=0.02)
    weaker_source = quad.figures(TIME, *record(delivered=(-13.0, -13.0)), F1, F2, LO, source_dbm=-10.0)
    assert weaker_source["gain_db"] == pytest.approx(-2.0, abs=0.05)
    assert quad.figures(TIME, *record(), F1, F2, LO, source_dbm=-10.0)["gain_db"] == pytest.approx(-5.0, abs=0.05)


def test_intercept_takes_the_worse_product_in_either_order():
    low_worse = quad.figures(TIME, *record(products=(-80.0, -90.0)), F1, F2, LO, source_dbm=-10.0)
    high_worse = quad.figures(TIME, *record(products=(-90.0, -80.0)), F1, F2, LO, source_dbm=-10.0)
    assert low_worse["iip3_dbm"] == pytest.approx(-10.0 + (-15.0 + 80.0) / 2, abs=0.1)
    assert high_worse["iip3_dbm"] == pytest.approx(-10.0 + (-15.6 + 80.0) / 2, abs=0.1)


def test_the_termination_sets_the_power_scale():
    vif, vsource = record()
    at_300 = quad.figures(TIME, vif, vsource, F1, F2, LO, source_dbm=-10.0)
    at_150 = quad.figures(TIME, vif, vsource, F1, F2, LO, source_dbm=-10.0, if_ohms=150.0)
    assert at_150["gain_db"] - at_300["gain_db"] == pytest.approx(3.01, abs=0.02)
    assert at_150["iip3_dbm"] == pytest.approx(at_300["iip3_dbm"], abs=0.02)


def test_post_fails_on_missing_cut_or_garbled_records(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert quad.main([]) == 1
    vif, vsource = record()
    write_table(tmp_path / "quad.data", {"time": TIME[:5000], "vif": vif[:5000], "vfix": vsource[:5000]})
    assert quad.main([]) == 1
    write_table(tmp_path / "quad.data", {"time": TIME, "vif": vif})
    assert quad.main([]) == 1
    write_table(tmp_path / "quad.data", {"time": TIME, "vif": vif, "vfix": vsource})
    text = (tmp_path / "quad.data").read_text().split("\n")
    text[200] = text[200][:20] + " 2.5e-0x "
    (tmp_path / "quad.data").write_text("\n".join(text))
    assert quad.main([]) == 1


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    vif, vsource = record()
    write_table(tmp_path / "quad.data", {"time": TIME, "vif": vif, "vfix": vsource})
    assert quad.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["iip3_dbm"]) == pytest.approx(-10.0 + (-15.0 + 85.0) / 2, abs=0.1)
    assert float(printed["gain_db"]) == pytest.approx(-5.0, abs=0.05)
