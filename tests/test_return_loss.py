import cmath
import math

import numpy as np
import pytest

from spruce import return_loss
from synthetic import write_table

F_RF, F_LO = 902.5e6, 732.5e6
TIME = np.arange(30e-9, 80e-9, 10e-12)


def phasor(value, frequency, time=TIME):
    return abs(value) * np.cos(2 * math.pi * frequency * time + cmath.phase(value))


def record(z_rf=75.0, z_lo=complex(25, 25), z_in=complex(180, -40)):
    """A 50 ohm source into a known load at each port, with other mixing tones riding on every node."""
    emf_rf, emf_lo = 0.0632, 0.632
    rfin = emf_rf * z_rf / (z_rf + 50)
    loin = emf_lo * z_lo / (z_lo + 50)
    current = 0.4e-3 * cmath.exp(0.3j)
    spur = 0.01 * np.cos(2 * math.pi * 170e6 * TIME) + 0.02 * np.cos(2 * math.pi * 2 * F_LO * TIME + 0.5)
    return {
        "time": TIME,
        "rfsrc": phasor(emf_rf, F_RF),
        "rfin": phasor(rfin, F_RF) + 0.5 * spur + phasor(0.003, F_LO),
        "losrc": phasor(emf_lo, F_LO),
        "loin": phasor(loin, F_LO) + spur,
        "vrf": phasor(current * z_in, F_RF) + spur,
        "irf": phasor(current, F_RF) + 1e-5 * np.cos(2 * math.pi * 170e6 * TIME),
    }


def test_known_loads_give_their_return_loss():
    found = return_loss.figures(record(), F_RF, F_LO)
    assert found["rf_return_loss_db"] == pytest.approx(-20 * math.log10(0.2), abs=0.01)
    assert found["lo_return_loss_db"] == pytest.approx(-20 * math.log10(abs(complex(-25, 25) / complex(75, 25))), abs=0.01)
    assert found["z_in_re_ohm"] == pytest.approx(180, abs=0.1)
    assert found["z_in_im_ohm"] == pytest.approx(-40, abs=0.1)


def test_load_on_either_side_of_50_ohm():
    above = return_loss.figures(record(z_rf=100.0), F_RF, F_LO)
    below = return_loss.figures(record(z_rf=25.0), F_RF, F_LO)
    assert above["rf_return_loss_db"] == pytest.approx(9.54, abs=0.01)
    assert below["rf_return_loss_db"] == pytest.approx(9.54, abs=0.01)
    near = return_loss.figures(record(z_rf=55.0), F_RF, F_LO)
    assert near["rf_return_loss_db"] == pytest.approx(-20 * math.log10(5 / 105), abs=0.01)


def test_reactance_keeps_its_sign():
    found = return_loss.figures(record(z_in=complex(150, 60)), F_RF, F_LO)
    assert found["z_in_im_ohm"] == pytest.approx(60, abs=0.1)


def test_least_return_loss_in_either_order():
    good = {"rf_return_loss_db": 14.0, "lo_return_loss_db": 9.0, "z_in_re_ohm": 190.0, "z_in_im_ohm": -10.0}
    poor = {"rf_return_loss_db": 11.0, "lo_return_loss_db": 12.0, "z_in_re_ohm": 170.0, "z_in_im_ohm": 20.0}
    assert return_loss.worst({"tt": good, "ss_cold": poor}) == {"rf_return_loss_db": "ss_cold", "lo_return_loss_db": "tt"}
    assert return_loss.worst({"tt": poor, "ss_cold": good}) == {"rf_return_loss_db": "tt", "lo_return_loss_db": "ss_cold"}


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_table(tmp_path / "return_loss.data", record())
    assert return_loss.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["rf_return_loss_db"]) == pytest.approx(13.98, abs=0.01)
    assert float(printed["z_in_re_ohm"]) == pytest.approx(180, abs=0.1)


def test_post_fails_on_missing_cut_or_garbled_records(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert return_loss.main([]) == 1
    columns = record()
    write_table(tmp_path / "return_loss.data", {name: values[:1000] for name, values in columns.items()})
    assert return_loss.main([]) == 1
    write_table(tmp_path / "return_loss.data", {name: values for name, values in columns.items() if name != "irf"})
    assert return_loss.main([]) == 1
    write_table(tmp_path / "return_loss.data", columns)
    text = (tmp_path / "return_loss.data").read_text().split("\n")
    text[200] = text[200][:30] + " nan?"
    (tmp_path / "return_loss.data").write_text("\n".join(text))
    assert return_loss.main([]) == 1


def test_table_needs_every_figure_of_every_run(tmp_path, capsys):
    for corner, rf in (("tt", 14.0), ("ss_cold", 12.5)):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "post.log").write_text(
            f"rf_return_loss_db = {rf}\nlo_return_loss_db = 10\nz_in_re_ohm = 180\nz_in_im_ohm = -12\n")
    assert return_loss.main(["--table", str(tmp_path)]) == 0
    assert "Least RF return loss 12.50 dB at ss_cold" in capsys.readouterr().out
    (tmp_path / "ss_cold" / "post.log").write_text("rf_return_loss_db = 12.5\n")
    assert return_loss.main(["--table", str(tmp_path)]) == 1
    assert return_loss.main(["--table", str(tmp_path / "none")]) == 1
