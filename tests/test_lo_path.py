import numpy as np
import pytest

from spruce import lo_path
import synthetic
from synthetic import tone_sum, volts_for, write_table

LO = 745e6
PERIOD = 1 / LO
TIME = np.arange(20e-9, 40e-9, 1e-12)


def square(time, rise_at, fall_at, edge, low=0.0, high=1.8):
    return synthetic.square(time, PERIOD, rise_at, fall_at, edge, low, high)


def phases(rise_offset, fall_offset, duty=0.5, edge=50e-12):
    return synthetic.lo_phases(TIME, PERIOD, rise_offset, fall_offset, duty, edge)


def test_skew_is_the_larger_offset_in_either_order():
    feed = tone_sum(TIME, [(LO, -40, 200, 0.0)])
    one = lo_path.figures(TIME, *phases(5e-12, -12e-12), feed, LO)
    other = lo_path.figures(TIME, *phases(-12e-12, 5e-12), feed, LO)
    assert one["skew_ps"] == pytest.approx(12, abs=0.2)
    assert other["skew_ps"] == pytest.approx(12, abs=0.2)
    assert one["offset_rise_ps"] == pytest.approx(5, abs=0.2)
    assert one["offset_fall_ps"] == pytest.approx(-12, abs=0.2)


def test_a_partner_cut_off_by_the_window_is_not_an_error():
    feed = tone_sum(TIME, [(LO, -40, 200, 0.0)])
    lo_p, lo_n = phases(8e-12, -6e-12)
    # start the window between an lo_n fall and the lo_p rise that answers it
    start = 0.1e-9 + 20 * PERIOD - 3e-12
    keep = TIME >= start
    found = lo_path.figures(TIME[keep], lo_p[keep], lo_n[keep], feed[keep], LO)
    assert found["skew_ps"] == pytest.approx(8, abs=0.2)


def test_edges_duty_and_isolation():
    feed = tone_sum(TIME, [(LO, -42, 200, 0.4), (2 * LO, -30, 200, 0.0)])
    found = lo_path.figures(TIME, *phases(0, 0, duty=0.55, edge=50e-12), feed, LO)
    for name in ("rise_p_ps", "fall_p_ps", "rise_n_ps", "fall_n_ps"):
        assert found[name] == pytest.approx(40, abs=1.5)
    assert found["duty_p_pct"] == pytest.approx(55, abs=0.3)
    assert found["duty_n_pct"] == pytest.approx(45, abs=0.3)
    assert found["isolation_db"] == pytest.approx(42, abs=0.05)


def test_supply_current_is_the_mean_over_whole_cycles():
    feed = tone_sum(TIME, [(LO, -40, 200, 0.0)])
    ripple = 0.024 + 0.01 * np.sin(2 * np.pi * LO * TIME + 0.3) + 0.004 * np.cos(4 * np.pi * LO * TIME)
    found = lo_path.figures(TIME, *phases(0, 0), feed, LO, supply_amps=(ripple, ripple / 4))
    assert found["idd_ma"] == pytest.approx(30.0, abs=0.01)
    assert found["idd_a_ma"] == pytest.approx(24.0, abs=0.01)
    assert found["idd_lo_ma"] == pytest.approx(6.0, abs=0.01)
    swapped = lo_path.figures(TIME, *phases(0, 0), feed, LO, supply_amps=(ripple / 4, ripple))
    assert swapped["idd_a_ma"] == pytest.approx(6.0, abs=0.01)
    assert swapped["idd_lo_ma"] == pytest.approx(24.0, abs=0.01)


def test_balun_balance_in_db_and_degrees():
    positive = tone_sum(TIME, [(LO, -10, 200, 0.0), (2 * LO, -30, 200, 0.0)])
    negative = tone_sum(TIME, [(LO, -10.5, 200, np.radians(-178)), (2 * LO, -30, 200, 0.0)])
    ratio, phase = lo_path.balance(TIME, positive, negative, LO)
    assert ratio == pytest.approx(0.5, abs=0.01)
    assert phase == pytest.approx(178, abs=0.05)
    ratio, phase = lo_path.balance(TIME, negative, positive, LO)
    assert ratio == pytest.approx(-0.5, abs=0.01)
    assert phase == pytest.approx(182, abs=0.05)


def test_a_flat_balun_output_is_refused_in_either_place():
    positive = tone_sum(TIME, [(LO, -10, 200, 0.0)])
    flat = np.full_like(TIME, 1.2)
    with pytest.raises(ValueError):
        lo_path.balance(TIME, positive, flat, LO)
    with pytest.raises(ValueError):
        lo_path.balance(TIME, flat, positive, LO)


def test_phases_that_do_not_switch_or_pair_are_refused():
    feed = tone_sum(TIME, [(LO, -40, 200, 0.0)])
    lo_p, _ = phases(0, 0)
    with pytest.raises(ValueError):
        lo_path.figures(TIME, lo_p, np.full_like(TIME, 0.9), feed, LO)
    with pytest.raises(ValueError):
        lo_path.figures(TIME, lo_p, lo_p, feed, LO)


def test_post_fails_on_a_missing_or_garbled_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lo_path.main([]) == 1
    lo_p, lo_n = phases(0, 0)
    write_table(tmp_path / "lo_path.data", {"time": TIME, "lop": lo_p, "lon": lo_n})
    assert lo_path.main([]) == 1
    write_table(tmp_path / "lo_path.data", {"time": TIME, "lop": lo_p, "lon": lo_n, "vif": 0 * TIME + volts_for(-50, 200),
                                            "idda": 0 * TIME + 0.02, "iddlo": 0 * TIME + 0.005, "lobp": lo_p, "lobn": lo_n,
                                            "vlo": 0 * TIME + 1.8})
    (tmp_path / "lo_path.data").write_text((tmp_path / "lo_path.data").read_text().replace("e-08", "e-0x", 3))
    assert lo_path.main([]) == 1


def test_gate_extremes_are_taken_over_both_phases_in_either_order():
    feed = tone_sum(TIME, [(LO, -40, 200, 0.0)])
    high_p = square(TIME, 0.1e-9, 0.1e-9 + PERIOD / 2, 50e-12, low=-0.02, high=2.06)
    low_n = square(TIME, 0.1e-9 + PERIOD / 2, 0.1e-9, 50e-12, low=-0.11, high=1.80)
    found = lo_path.figures(TIME, high_p, low_n, feed, LO)
    assert found["lo_gate_max_v"] == pytest.approx(2.06, abs=1e-6)
    assert found["lo_gate_min_v"] == pytest.approx(-0.11, abs=1e-6)
    low_p = square(TIME, 0.1e-9, 0.1e-9 + PERIOD / 2, 50e-12, low=-0.11, high=1.80)
    high_n = square(TIME, 0.1e-9 + PERIOD / 2, 0.1e-9, 50e-12, low=-0.02, high=2.06)
    found = lo_path.figures(TIME, low_p, high_n, feed, LO)
    assert found["lo_gate_max_v"] == pytest.approx(2.06, abs=1e-6)
    assert found["lo_gate_min_v"] == pytest.approx(-0.11, abs=1e-6)


def test_a_plateau_dipping_under_the_90_percent_level_keeps_the_edge_times():
    lo_p, _ = phases(0, 0, edge=50e-12)
    # a 30 ps dip to 85% of the swing in the middle of every high half
    phase = (TIME - 0.1e-9 - PERIOD / 4) % PERIOD
    dip = np.where(phase < 30e-12, 0.15 * 1.8 * np.sin(np.pi * phase / 30e-12), 0.0)
    wobbly = lo_p - dip
    assert lo_path.edge_time(TIME, wobbly, True) == pytest.approx(40e-12, abs=1.5e-12)
    assert lo_path.edge_time(TIME, wobbly, False) == pytest.approx(40e-12, abs=1.5e-12)
    assert lo_path.edge_time(TIME, lo_p, False) == pytest.approx(40e-12, abs=1.5e-12)


def test_isolation_is_taken_against_the_lo_power_the_run_set(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lo_p, lo_n = phases(0, 0)
    feed = tone_sum(TIME, [(LO, -80, 200, 0.0)])
    balun = tone_sum(TIME, [(LO, -10, 50, 0.0)])
    write_table(tmp_path / "lo_path.data", {"time": TIME, "lop": lo_p, "lon": lo_n, "vif": feed,
                                            "idda": 0 * TIME + 0.02, "iddlo": 0 * TIME + 0.005, "lobp": balun, "lobn": -balun,
                                            "vlo": 0 * TIME + 1.8})

    def isolation(lo_dbm):
        if lo_dbm is None:
            monkeypatch.delenv("SIGNOFF_LO_DBM", raising=False)
        else:
            monkeypatch.setenv("SIGNOFF_LO_DBM", lo_dbm)
        assert lo_path.main(["--stop", "39.9e-9"]) == 0
        line = [line for line in capsys.readouterr().out.splitlines() if line.startswith("isolation_db")]
        return float(line[0].split("=")[1])

    assert isolation(None) == pytest.approx(80, abs=0.05)
    assert isolation("-3") == pytest.approx(77, abs=0.05)
    assert isolation("3") == pytest.approx(83, abs=0.05)


# GATE OVERSHOOT AND SUPPLIES
def kicked(rise_at, fall_at, kick, supply, lead=40e-12, width=20e-12):
    """A gate that sits on its supply while high, with a triangular kick of this height ending lead before each fall."""
    gate = square(TIME, rise_at, fall_at, 50e-12) / 1.8 * supply
    phase = (TIME - fall_at + lead + width) % PERIOD
    return gate + kick * np.clip(1 - np.abs(phase - width / 2) / (width / 2), 0, None)


def test_overshoot_of_a_falling_edge_kick_above_a_flat_supply():
    supply = np.full_like(TIME, 1.98)
    lo_p = kicked(0.1e-9, 0.1e-9 + PERIOD / 2, 0.06, supply)
    lo_n = kicked(0.1e-9 + PERIOD / 2, 0.1e-9, 0.0, supply)
    excess, level = lo_path.overshoot(TIME, lo_p, lo_n, supply)
    assert level == pytest.approx(1.98, abs=1e-4)
    assert excess == pytest.approx(0.06, abs=1e-3)


def test_overshoot_takes_the_worse_phase_in_either_order():
    supply = np.full_like(TIME, 1.8)
    big = kicked(0.1e-9, 0.1e-9 + PERIOD / 2, 0.05, supply)
    small = kicked(0.1e-9 + PERIOD / 2, 0.1e-9, 0.02, supply)
    feed = tone_sum(TIME, [(LO, -40, 200, 0.0)])
    one = lo_path.figures(TIME, big, small, feed, LO, lo_supply=supply)
    other = lo_path.figures(TIME, small, big, feed, LO, lo_supply=supply)
    for found in (one, other):
        assert found["lo_overshoot_mv"] == pytest.approx(50, abs=1)
        assert found["lo_gate_plateau_v"] == pytest.approx(1.8, abs=1e-4)


def test_a_dip_before_the_fall_is_no_overshoot():
    supply = np.full_like(TIME, 1.8)
    lo_p = kicked(0.1e-9, 0.1e-9 + PERIOD / 2, -0.05, supply)
    lo_n = kicked(0.1e-9 + PERIOD / 2, 0.1e-9, -0.05, supply)
    excess, level = lo_path.overshoot(TIME, lo_p, lo_n, supply)
    assert excess == pytest.approx(0.0, abs=1e-4)
    assert level == pytest.approx(1.8, abs=1e-4)


def test_a_ringing_supply_and_a_kick_leave_the_plateau_where_it_was():
    ring = 0.025 * np.sin(2 * np.pi * 830e6 * TIME + 0.4)
    supply = 1.98 + ring
    lo_p = kicked(0.1e-9, 0.1e-9 + PERIOD / 2, 0.04, supply)
    lo_n = kicked(0.1e-9 + PERIOD / 2, 0.1e-9, 0.0, supply)
    excess, level = lo_path.overshoot(TIME, lo_p, lo_n, supply)
    assert level == pytest.approx(1.98, abs=2e-3)
    assert excess == pytest.approx(float(lo_p.max()) - 1.98, abs=2e-3)
    assert excess > 0.04
    found = lo_path.figures(TIME, lo_p, lo_n, tone_sum(TIME, [(LO, -40, 200, 0.0)]), LO, lo_supply=supply)
    assert found["vddlo_mean_v"] == pytest.approx(1.98, abs=1e-3)
    assert found["vddlo_peak_mv"] == pytest.approx(25, abs=0.5)


def test_a_gate_off_its_supply_is_refused():
    supply = np.full_like(TIME, 1.8)
    lo_p = kicked(0.1e-9, 0.1e-9 + PERIOD / 2, 0.0, supply)
    lo_n = kicked(0.1e-9 + PERIOD / 2, 0.1e-9, 0.0, supply)
    with pytest.raises(ValueError):
        lo_path.overshoot(TIME, lo_p, lo_n, supply / 2)
    with pytest.raises(ValueError):
        lo_path.overshoot(TIME, lo_p, np.full_like(TIME, 0.9), supply)


def test_post_prints_the_overshoot_and_fails_without_the_supply(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    supply = np.full_like(TIME, 1.98)
    lo_p = kicked(0.1e-9, 0.1e-9 + PERIOD / 2, 0.03, supply)
    lo_n = kicked(0.1e-9 + PERIOD / 2, 0.1e-9, 0.03, supply)
    columns = {"time": TIME, "lop": lo_p, "lon": lo_n, "vif": tone_sum(TIME, [(LO, -80, 200, 0.0)]),
               "idda": 0 * TIME + 0.024, "iddlo": 0 * TIME + 0.0055, "lobp": lo_p, "lobn": -lo_p, "vlo": supply}
    write_table(tmp_path / "lo_path.data", columns)
    assert lo_path.main(["--stop", "39.9e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["lo_overshoot_mv"]) == pytest.approx(30, abs=1)
    assert float(printed["lo_gate_plateau_v"]) == pytest.approx(1.98, abs=1e-3)
    assert float(printed["idd_lo_ma"]) == pytest.approx(5.5, abs=0.01)
    assert float(printed["idd_a_ma"]) == pytest.approx(24, abs=0.01)
    assert float(printed["idd_ma"]) == pytest.approx(29.5, abs=0.01)
    del columns["vlo"]
    write_table(tmp_path / "lo_path.data", columns)
    assert lo_path.main(["--stop", "39.9e-9"]) == 1
