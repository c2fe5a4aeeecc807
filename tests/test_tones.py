import math

import numpy as np
import pytest

from spruce import tones
from synthetic import tone_sum, volts_for


def test_off_bin_tones_are_fitted_to_their_amplitude():
    time = np.arange(30e-9, 80e-9, 2e-12)
    signal = tone_sum(time, [(730e6, -20, 200, 0.3), (160e6, -25, 200, 1.0), (745e6, -60, 200, -2.0)], offset=0.1)
    amplitudes, residual = tones.fit(time, signal, [160e6, 730e6, 745e6, 1460e6])
    assert abs(amplitudes[730e6]) == pytest.approx(volts_for(-20, 200), rel=1e-6)
    assert abs(amplitudes[745e6]) == pytest.approx(volts_for(-60, 200), rel=1e-4)
    assert abs(amplitudes[1460e6]) < 1e-9
    assert residual < 1e-9


def test_power_in_dbm():
    assert tones.dbm(volts_for(-10, 50), 50) == pytest.approx(-10, abs=1e-9)
    assert tones.dbm(2 * volts_for(-10, 200), 200) == pytest.approx(-10 + 20 * math.log10(2), abs=1e-9)


def test_mixing_frequencies_hold_the_products_and_no_zero():
    found = tones.mixing_frequencies((890e6, 910e6), 730e6)
    for wanted in (140e6, 160e6, 180e6, 200e6, 730e6, 1620e6, 20e6):
        assert wanted in found
    assert 0.0 not in found
    assert len(found) == len(set(found))


def test_too_short_a_window_is_refused():
    time = np.arange(0, 1e-9, 1e-10)
    with pytest.raises(ValueError):
        tones.fit(time, np.zeros_like(time), tones.mixing_frequencies((890e6, 910e6), 730e6))
