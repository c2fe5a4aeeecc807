import numpy as np
import pytest

from spruce import lo_balun
from synthetic import tone_sum, write_table

LO = 745e6
TIME = np.arange(20e-9, 40e-9 + 1e-12, 2e-12)


def outputs(positive_dbm=-10.0, negative_dbm=-10.6, lag_deg=172.0):
    """Balun outputs on a 1.3 V bias with second and third harmonics; lo_bn lags lo_bp by lag_deg."""
    positive = tone_sum(TIME, [(LO, positive_dbm, 200, 0.0), (2 * LO, -30, 200, 0.4), (3 * LO, -40, 200, 1.0)], offset=1.3)
    negative = tone_sum(TIME, [(LO, negative_dbm, 200, -np.radians(lag_deg)), (2 * LO, -30, 200, 0.4),
                               (3 * LO, -40, 200, -2.0)], offset=1.26)
    return positive, negative


def test_imbalance_and_phase_error_of_a_known_pair():
    found = lo_balun.figures(TIME, *outputs(), LO)
    assert found["imbalance_db"] == pytest.approx(0.6, abs=0.01)
    assert found["ratio_db"] == pytest.approx(0.6, abs=0.01)
    assert found["phase_error_deg"] == pytest.approx(-8.0, abs=0.05)


def test_imbalance_is_a_magnitude_in_either_order():
    positive, negative = outputs()
    swapped = lo_balun.figures(TIME, negative, positive, LO)
    assert swapped["imbalance_db"] == pytest.approx(0.6, abs=0.01)
    assert swapped["ratio_db"] == pytest.approx(-0.6, abs=0.01)
    assert swapped["phase_error_deg"] == pytest.approx(8.0, abs=0.05)


def test_phase_error_follows_the_sign_of_the_lag():
    late = lo_balun.figures(TIME, *outputs(lag_deg=185.0), LO)
    early = lo_balun.figures(TIME, *outputs(lag_deg=175.0), LO)
    assert late["phase_error_deg"] == pytest.approx(5.0, abs=0.05)
    assert early["phase_error_deg"] == pytest.approx(-5.0, abs=0.05)


def test_an_output_without_lo_is_refused():
    positive, _ = outputs()
    with pytest.raises(ValueError):
        lo_balun.figures(TIME, positive, np.full_like(TIME, 1.26), LO)


def test_post_fails_on_missing_short_or_garbled_records(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lo_balun.main([]) == 1
    positive, negative = outputs()
    write_table(tmp_path / "lo_balun.data", {"time": TIME[:5000], "lobp": positive[:5000], "lobn": negative[:5000]})
    assert lo_balun.main([]) == 1
    write_table(tmp_path / "lo_balun.data", {"time": TIME, "lobp": positive})
    assert lo_balun.main([]) == 1
    write_table(tmp_path / "lo_balun.data", {"time": TIME, "lobp": positive, "lobn": negative})
    text = (tmp_path / "lo_balun.data").read_text().split("\n")
    text[300] = text[300][:20] + " 1.2e-0x "
    (tmp_path / "lo_balun.data").write_text("\n".join(text))
    assert lo_balun.main([]) == 1


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    positive, negative = outputs()
    write_table(tmp_path / "lo_balun.data", {"time": TIME, "lobp": positive, "lobn": negative})
    assert lo_balun.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["imbalance_db"]) == pytest.approx(0.6, abs=0.01)
    assert float(printed["phase_error_deg"]) == pytest.approx(-8.0, abs=0.05)
