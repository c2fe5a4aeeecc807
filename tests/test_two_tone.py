import numpy as np
import pytest

from spruce import two_tone
from synthetic import tone_sum, write_table

F1, F2, LO = 890e6, 910e6, 730e6
TIME = np.arange(30e-9, 80e-9, 2e-12)


def record(fundamentals=(-13.0, -13.5), products=(-70.0, -74.0), delivered=(-10.6, -10.7)):
    if_tones = [(160e6, fundamentals[0], 200, 0.2), (180e6, fundamentals[1], 200, 1.1),
                (140e6, products[0], 200, -0.4), (200e6, products[1], 200, 2.0),
                (730e6, -40, 200, 0.0), (1620e6, -20, 200, 0.5), (890e6, -45, 200, 0.0)]
    fixture_tones = [(F1, delivered[0], 200, 0.0), (F2, delivered[1], 200, 0.7)]
    return tone_sum(TIME, if_tones, offset=0.02), tone_sum(TIME, fixture_tones)


def test_intercept_and_gain_from_known_tones():
    vif, vfix = record()
    found = two_tone.figures(TIME, vif, vfix, F1, F2, LO)
    available = (-10.6 - 10.7) / 2
    assert found["fixture_loss_db"] == pytest.approx(-10 - available, abs=0.01)
    assert found["iip3_dbm"] == pytest.approx(available + (-13.0 + 70.0) / 2, abs=0.1)
    assert found["gain_db"] == pytest.approx(-13.5 + 10, abs=0.05)


def test_worst_product_is_taken_in_either_order():
    low_worse = two_tone.figures(TIME, *record(products=(-64.0, -74.0)), F1, F2, LO)
    high_worse = two_tone.figures(TIME, *record(products=(-74.0, -64.0)), F1, F2, LO)
    available = (-10.6 - 10.7) / 2
    assert low_worse["iip3_dbm"] == pytest.approx(available + (-13.0 + 64.0) / 2, abs=0.1)
    assert high_worse["iip3_dbm"] == pytest.approx(available + (-13.5 + 64.0) / 2, abs=0.1)


def test_worse_fundamental_sets_the_gain_in_either_order():
    one = two_tone.figures(TIME, *record(fundamentals=(-12.0, -15.0)), F1, F2, LO)
    other = two_tone.figures(TIME, *record(fundamentals=(-15.0, -12.0)), F1, F2, LO)
    assert one["gain_db"] == pytest.approx(-5.0, abs=0.05)
    assert other["gain_db"] == pytest.approx(-5.0, abs=0.05)


def test_half_the_if_amplitude_is_6_db_less_gain_and_3_db_less_intercept():
    vif, vfix = record()
    full = two_tone.figures(TIME, vif, vfix, F1, F2, LO)
    half = two_tone.figures(TIME, vif / 2, vfix, F1, F2, LO)
    assert full["gain_db"] - half["gain_db"] == pytest.approx(6.02, abs=0.02)
    assert full["iip3_dbm"] == pytest.approx(half["iip3_dbm"], abs=0.02)


def test_stronger_product_lowers_the_intercept():
    weak = two_tone.figures(TIME, *record(products=(-80.0, -80.0)), F1, F2, LO)
    strong = two_tone.figures(TIME, *record(products=(-60.0, -60.0)), F1, F2, LO)
    assert weak["iip3_dbm"] - strong["iip3_dbm"] == pytest.approx(10.0, abs=0.1)


def test_post_fails_on_missing_cut_or_garbled_records(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert two_tone.main([]) == 1
    vif, vfix = record()
    write_table(tmp_path / "two_tone.data", {"time": TIME[:5000], "vif": vif[:5000], "vfix": vfix[:5000]})
    assert two_tone.main([]) == 1
    write_table(tmp_path / "two_tone.data", {"time": TIME, "vif": vif, "vfix": vfix})
    text = (tmp_path / "two_tone.data").read_text().split("\n")
    text[100] = text[100][:20] + " 1.0q3 "
    (tmp_path / "two_tone.data").write_text("\n".join(text))
    assert two_tone.main([]) == 1


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    vif, vfix = record()
    write_table(tmp_path / "two_tone.data", {"time": TIME, "vif": vif, "vfix": vfix})
    assert two_tone.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["iip3_dbm"]) == pytest.approx(-10.65 + (-13.0 + 70.0) / 2, abs=0.1)


def margins(pair=(0.40, 0.35), tail=0.22, bleed=(0.18, 0.25)):
    ripple = 0.1 * np.sin(2 * np.pi * 170e6 * TIME)
    return {"time": TIME, "margin_p": pair[0] + ripple, "margin_n": pair[1] - ripple,
            "tail": tail + 0.5 * ripple, "bleed_p": bleed[0] - ripple, "bleed_n": bleed[1] + ripple}


def test_headroom_is_the_least_value_of_each_device():
    found = two_tone.headroom(margins())
    assert found["pair_headroom_v"] == pytest.approx(0.25, abs=1e-3)
    assert found["tail_headroom_v"] == pytest.approx(0.17, abs=1e-3)
    assert found["bleed_headroom_v"] == pytest.approx(0.08, abs=1e-3)


def test_headroom_takes_the_worse_side_in_either_order():
    one = two_tone.headroom(margins(pair=(0.30, 0.50), bleed=(0.30, 0.20)))
    other = two_tone.headroom(margins(pair=(0.50, 0.30), bleed=(0.20, 0.30)))
    assert one["pair_headroom_v"] == pytest.approx(0.20, abs=1e-3)
    assert other["pair_headroom_v"] == pytest.approx(0.20, abs=1e-3)
    assert one["bleed_headroom_v"] == pytest.approx(0.10, abs=1e-3)
    assert other["bleed_headroom_v"] == pytest.approx(0.10, abs=1e-3)


def test_headroom_below_saturation_stays_negative():
    found = two_tone.headroom(margins(tail=-0.05))
    assert found["tail_headroom_v"] == pytest.approx(-0.10, abs=1e-3)


def run_post(folder, monkeypatch, capsys, option, record_name, columns):
    """The post on a known two-tone record and one side record; its exit code and printed figures."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    vif, vfix = record()
    write_table(folder / "two_tone.data", {"time": TIME, "vif": vif, "vfix": vfix})
    write_table(folder / record_name, columns)
    code = two_tone.main([option, record_name])
    return code, dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n") if " = " in line)


def test_post_prints_headroom_and_fails_without_a_column(tmp_path, monkeypatch, capsys):
    code, printed = run_post(tmp_path, monkeypatch, capsys, "--headroom", "headroom.data", margins())
    assert code == 0
    assert float(printed["tail_headroom_v"]) == pytest.approx(0.17, abs=1e-3)
    assert float(printed["bleed_headroom_v"]) == pytest.approx(0.08, abs=1e-3)
    partial = margins()
    del partial["tail"]
    assert run_post(tmp_path, monkeypatch, capsys, "--headroom", "headroom.data", partial)[0] == 1
    assert two_tone.main(["--headroom", "missing.data"]) == 1


def test_source_level_comes_from_signoff_when_set(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    vif, vfix = record()
    write_table(tmp_path / "two_tone.data", {"time": TIME, "vif": vif, "vfix": vfix})
    monkeypatch.setenv("SIGNOFF_RF_DBM", "-20")
    assert two_tone.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["gain_db"]) == pytest.approx(-13.5 + 20, abs=0.05)
    assert float(printed["fixture_loss_db"]) == pytest.approx(-20 + 10.65, abs=0.01)
    assert two_tone.main(["--source-dbm", "-10"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["gain_db"]) == pytest.approx(-3.5, abs=0.05)


# RING SWITCHES
def switch_nets(lop=1.9, lon=-0.05, rfp=-0.3, rfn=0.1, ifqp=0.05, ifqn=-0.1):
    nets = {"time": TIME}
    for name, level in (("lop", lop), ("lon", lon), ("rfp", rfp), ("rfn", rfn), ("ifqp", ifqp), ("ifqn", ifqn)):
        nets[name] = np.full_like(TIME, level)
    return nets


def test_gate_to_channel_is_read_at_the_lower_terminal():
    nets = switch_nets()
    nets["lop"][1000] = 2.05
    found = two_tone.switch_voltages(nets)
    assert found["switch_gate_channel_max_v"] == pytest.approx(2.05 + 0.3)
    assert found["switch_gate_drain_max_v"] == pytest.approx(2.05 + 0.3)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_switch_is_found_on_either_phase(swap):
    levels = {"lop": 1.8, "lon": 1.6, "rfp": -0.1, "rfn": -0.35}
    if swap:
        levels = {"lop": 1.6, "lon": 1.8, "rfp": -0.35, "rfn": -0.1}
    found = two_tone.switch_voltages(switch_nets(**levels, ifqp=0.0, ifqn=0.0))
    # lop over rfn (or lon over rfp when swapped) is the largest pair
    assert found["switch_gate_channel_max_v"] == pytest.approx(2.15)


def test_gate_to_drain_counts_an_off_gate_below_its_terminal():
    found = two_tone.switch_voltages(switch_nets(lop=1.0, lon=-1.0, rfp=-0.2, rfn=0.6, ifqp=0.0, ifqn=0.0))
    assert found["switch_gate_channel_max_v"] == pytest.approx(1.2)
    assert found["switch_gate_drain_max_v"] == pytest.approx(1.6)


def test_post_prints_switch_voltages_and_fails_without_a_net(tmp_path, monkeypatch, capsys):
    code, printed = run_post(tmp_path, monkeypatch, capsys, "--switches", "switch_terminals.data", switch_nets())
    assert code == 0
    assert float(printed["switch_gate_channel_max_v"]) == pytest.approx(2.2, abs=1e-6)
    partial = switch_nets()
    del partial["ifqn"]
    assert run_post(tmp_path, monkeypatch, capsys, "--switches", "switch_terminals.data", partial)[0] == 1
    assert two_tone.main(["--switches", "missing.data"]) == 1
