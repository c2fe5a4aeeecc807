import numpy as np
import pytest

from spruce import bias_loop


def injections(y11, y12, y21, y22):
    """Break-point readings of a two-port given by its admittances, currents counted into each side."""
    # voltage injection: vx = vy + 1 and the same current leaves one side as enters the other
    vy = -(y11 + y21) / (y11 + y12 + y21 + y22)
    vx = vy + 1
    # unit current injection into the joined node
    v = 1 / (y11 + y12 + y21 + y22)
    return vx, vy, (y11 + y12) * v


def test_unilateral_loop_gives_its_return_ratio():
    frequency = np.logspace(3, 9, 40)
    y11 = 1e-3 + 1j * 2 * np.pi * frequency * 1e-12
    y22 = 2e-5 + 1j * 2 * np.pi * frequency * 0.2e-12
    gm = -0.6 * (1e-3 + 2e-5)  # positive feedback of 0.6 at low frequency
    gain = bias_loop.loop_gain(*injections(y11, 0, gm, y22))
    assert gain == pytest.approx(gm / (y11 + y22), rel=1e-9)
    assert bias_loop.gain_margin_db(gain) == pytest.approx(-20 * np.log10(0.6), abs=0.01)


def test_swapping_the_sides_is_caught():
    frequency = np.array([1e3])
    vx, vy, ix = injections(1e-3 + 0 * frequency, 0, -0.6e-3, 2e-5)
    assert bias_loop.loop_gain(vx, vy, ix)[0].real == pytest.approx(-0.6 / 1.02, rel=1e-6)
    assert bias_loop.loop_gain(vy, vx, 1 - ix)[0].real != pytest.approx(-0.6 / 1.02, rel=1e-2)


def test_margin_is_set_by_the_largest_gain_in_either_order():
    rising = np.array([0.2, 0.5, 0.8])
    assert bias_loop.gain_margin_db(rising) == pytest.approx(-20 * np.log10(0.8), abs=1e-9)
    assert bias_loop.gain_margin_db(rising[::-1]) == pytest.approx(-20 * np.log10(0.8), abs=1e-9)
    assert bias_loop.gain_margin_db(np.array([0.25, 0.5])) == pytest.approx(6.02, abs=0.01)


def test_post_fails_on_a_missing_or_short_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias_loop.main([]) == 1
    (tmp_path / "loop.data").write_text("frequency vx_re vx_im\n1e3 1 0\n")
    assert bias_loop.main([]) == 1
