import math

import numpy as np
import pytest

from spruce import model

PERIOD = 1 / 732.5e6


# POLYNOMIAL AND INTERCEPT

def test_cubic_gives_textbook_iip3():
    chain = model.ideal_chain(10.0, 1.0)
    assert chain.gain_db() == pytest.approx(-1.0, abs=1e-9)
    assert chain.iip3_dbm(source_dbm=-30.0) == pytest.approx(10.0, abs=0.05)
    assert chain.iip3_dbm(source_dbm=-30.0, f1=900e6, f2=902e6) == pytest.approx(10.0, abs=0.05)


def test_doubled_cubic_coefficient_costs_three_db_of_intercept():
    chain = model.ideal_chain(10.0, 1.0)
    chain.buffer["a3"] *= 2
    assert chain.iip3_dbm(source_dbm=-30.0) == pytest.approx(10.0 - 10 * math.log10(2), abs=0.05)


def test_compressive_sign_compresses_and_swapped_sign_expands():
    compressive = model.ideal_chain(10.0, 0.0)
    expansive = model.ideal_chain(10.0, 0.0)
    expansive.buffer["a3"] = -expansive.buffer["a3"]
    small = compressive.two_tone_levels(-30.0)["fundamental_dbm"] + 20.0
    assert compressive.two_tone_levels(-10.0)["fundamental_dbm"] < small - 0.1
    assert expansive.two_tone_levels(-10.0)["fundamental_dbm"] > small + 0.1


def test_iip3_takes_the_worse_side_in_either_order():
    chain = model.ideal_chain(10.0, 0.0)
    base = chain.iip3_dbm(source_dbm=-30.0)
    # a tilt in the quad's sum path leaves the sides equal; tilt the product instead by an a5 term of either sign
    for sign in (1, -1):
        tilted = model.ideal_chain(10.0, 0.0)
        tilted.buffer["a5"] = sign * 1e3
        sides = tilted.two_tone_levels(-10.0)["sides"]
        worst = min(-10.0 + (f - p) / 2 for f, p in sides)
        assert tilted.iip3_dbm() == pytest.approx(worst, abs=1e-9)
    assert base == pytest.approx(10.0, abs=0.05)


def test_fit_recovers_known_coefficients_with_delay():
    truth = {"a1": -1.6 + 0.2j, "a3": 12.0 - 1.0j, "a5": -30.0 + 0j}
    delay = 0.4e-9
    levels = []
    for amplitude in (0.09, 0.18):
        inputs = {-10e6: amplitude, 10e6: amplitude * (0.97 + 0.05j)}
        period, samples = model._grid([-30e6, -10e6, 10e6, 30e6])
        times = np.arange(samples) * period / samples
        out = model.polynomial(model.envelope(inputs, times), truth["a1"], truth["a3"], truth["a5"])
        outputs = {f: model.tone(out, times, f) * np.exp(-2j * math.pi * f * delay) for f in (-30e6, -10e6, 10e6, 30e6)}
        levels.append((inputs, outputs))
    found = model.fit_polynomial(levels)
    for name, value in truth.items():
        assert abs(found[name] - value) < 1e-4 * abs(value)
    assert found["delay_s"] == pytest.approx(delay, rel=1e-3)


def test_fit_refuses_missing_and_too_few_tones():
    with pytest.raises(ValueError):
        model.fit_polynomial([({-10e6: 0.1, 10e6: 0.1}, {-10e6: 0.2})])
    with pytest.raises(ValueError):
        model.fit_polynomial([({-10e6: 0.1, 10e6: 0.1}, {-10e6: 0.2, 10e6: 0.2})], orders=(1, 3, 5))
    with pytest.raises(ValueError):
        model.fit_polynomial([])


# LO IMBALANCE

def test_ideal_lo_gives_two_over_pi_and_a_third_at_the_third_harmonic():
    assert abs(model.switching_coefficient(1, 0.5, 0.5, 0.0, PERIOD)) == pytest.approx(2 / math.pi, rel=1e-12)
    assert abs(model.switching_coefficient(3, 0.5, 0.5, 0.0, PERIOD)) == pytest.approx(2 / (3 * math.pi), rel=1e-12)
    assert abs(model.switching_coefficient(2, 0.5, 0.5, 0.0, PERIOD)) < 1e-12


@pytest.mark.parametrize("degrees", [10.0, -10.0, 30.0])
def test_phase_imbalance_gives_known_gain_loss_and_common_mode(degrees):
    delay = PERIOD * degrees / 360
    c1 = model.switching_coefficient(1, 0.5, 0.5, delay, PERIOD)
    assert abs(c1) == pytest.approx(2 / math.pi * math.cos(math.radians(degrees / 2)), rel=1e-9)
    assert model.gate_common_mode_ratio(0.5, 0.5, delay, PERIOD) == pytest.approx(
        abs(math.tan(math.radians(degrees / 2))), rel=1e-9)


@pytest.mark.parametrize("duty_p, duty_n", [(0.52, 0.48), (0.48, 0.52)])
def test_duty_imbalance_feeds_rf_through_with_its_sign(duty_p, duty_n):
    assert model.switching_coefficient(0, duty_p, duty_n, 0.0, PERIOD) == pytest.approx(duty_p - duty_n, abs=1e-12)


def test_chain_follows_its_lo():
    chain = model.ideal_chain(10.0, 0.0)
    chain.lo["delay_n"] = PERIOD * 20 / 360
    assert chain.gain_db() == pytest.approx(20 * math.log10(math.cos(math.radians(10))), abs=1e-9)


# GSM TEST

def test_two_cw_interferers_give_three_p_less_two_iip3():
    loss = 1.0
    chain = model.ideal_chain(10.0, loss)
    at_terminals = model.INTERFERER_DBM + model.LNA_GAIN_DB - loss
    expected = 3 * at_terminals - 2 * 10.0 + loss - model.LNA_GAIN_DB
    assert chain.gsm_product(second_cw=True) == pytest.approx(expected, abs=0.5)
    assert chain.gsm_product(second_cw=True) == pytest.approx(expected, abs=0.02)


def test_gsm_margin_grows_two_db_a_db_of_iip3():
    assert model.gsm_margin_limit(1.0) == pytest.approx(8.18, abs=0.05)
    assert model.gsm_margin_limit(1.0, 12.0) - model.gsm_margin_limit(1.0) == pytest.approx(4.0, abs=0.05)
    assert model.gsm_margin_limit(1.0, 8.0) - model.gsm_margin_limit(1.0) == pytest.approx(-4.0, abs=0.05)


def test_gmsk_envelope_is_seeded_unit_and_within_its_channel():
    first = model.gmsk_envelope(1040, 32)
    assert np.allclose(np.abs(first), 1.0)
    assert np.array_equal(first, model.gmsk_envelope(1040, 32))
    spectrum = np.abs(np.fft.fft(first)) ** 2
    bins = np.fft.fftfreq(first.size, d=1 / (model.GMSK_BIT_RATE * 32))
    inside = spectrum[np.abs(bins) <= 100e3].sum() / spectrum.sum()
    assert 0.9 < inside < 0.99


# NOISE

def noiseless_chain(h_image=1.0, h_lo3=1.0):
    chain = model.ideal_chain(30.0, 0.0)
    chain.noise = {
        "h": {"rf": 1.0, "image": h_image, "lo3_low": h_lo3, "lo3_high": h_lo3},
        "fixture_v2": {"rf": 0.0, "image": 0.0, "lo3_low": 0.0, "lo3_high": 0.0},
        "z_source": 50.0, "r_on_ohm": 0.0, "z_if": 200.0 + 0j,
        "buffer_v2": 0.0, "leak_v": 0.0, "balun_v2": 0.0, "balun_v": 1.0,
    }
    return chain


def test_noiseless_switch_gives_three_db_with_image_only():
    assert noiseless_chain(h_lo3=0.0).noise_figure_db() == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_third_harmonic_bands_add_two_ninths():
    assert noiseless_chain().noise_figure_db() == pytest.approx(10 * math.log10(2 + 2 / 9), abs=1e-9)


def test_fixture_that_rejects_the_image_removes_it():
    assert noiseless_chain(h_image=0.1, h_lo3=0.0).noise_figure_db() == pytest.approx(10 * math.log10(1.01), abs=1e-9)


def test_switch_resistance_adds_its_own_noise():
    chain = noiseless_chain(h_image=0.0, h_lo3=0.0)
    chain.noise["r_on_ohm"] = 25.0
    terms, reference = chain.noise_terms()
    divider = (200 / (200 + 50 + 50)) ** 2
    kelvin = 27 + 273.15
    expected = 4 * model.BOLTZMANN * kelvin * 50 * divider
    assert terms["switches"] == pytest.approx(expected, rel=1e-9)


def test_noise_shares_split_the_buffer_by_its_groups():
    chain = noiseless_chain(h_image=0.0, h_lo3=0.0)
    terms, reference = chain.noise_terms()
    chain.noise["buffer_v2"] = 3 * reference
    chain.noise["buffer_groups_v2"] = {"loads": 2 * reference, "pair": reference}
    shares = chain.noise_shares()
    assert shares["source_rf"] == pytest.approx(25.0)
    assert shares["buffer_loads"] == pytest.approx(50.0)
    assert shares["buffer_pair"] == pytest.approx(25.0)
    assert "buffer" not in shares
    assert sum(shares.values()) == pytest.approx(100.0)


def test_noise_groups_that_miss_the_buffer_fail():
    chain = noiseless_chain()
    chain.noise["buffer_v2"] = 1e-17
    chain.noise["buffer_groups_v2"] = {"loads": 0.25e-17, "pair": 0.25e-17}
    with pytest.raises(ValueError, match="add up"):
        chain.noise_shares()


# PARAMETERS

def test_missing_parameter_fails():
    with pytest.raises(KeyError):
        model.from_parameters({"f_lo": 732.5e6, "fixture": {}})
    with pytest.raises(ValueError):
        model.as_complex([1.0, 2.0, 3.0])


def known_parameters(r_source=62.0, r_load=300.0, a1=1.5, lowpass=0.8):
    """An ideal commutating quad behind a known source, read across a known load, and a linear buffer."""
    divider = r_load / (r_load + r_source)
    rf = {-10e6: 0.1 + 0j, 10e6: 0.1 + 0j}
    # a tiny cubic keeps the fit's second column independent
    out = {-30e6: -1e-9 + 0j, -10e6: 0.1 * 2 / math.pi * divider, 10e6: 0.1 * 2 / math.pi * divider, 30e6: -1e-9 + 0j}
    return {
        "f_lo": 732.5e6, "temp_c": 27.0,
        "fixture": {"h": {"rf": 0.9, "image": 0.5, "lo3_low": 0.1, "lo3_high": 0.1,
                          "channel_low": 0.9, "channel_middle": 0.9, "channel_high": 0.9},
                    "noise_v2": {"rf": 0.0, "image": 0.0, "lo3_low": 0.0, "lo3_high": 0.0},
                    "z_in": [200.0, 0.0], "z_source": [200.0, 0.0], "loss_db": 0.5},
        "lo": {"duty_p": 0.5, "duty_n": 0.5, "delay_n_s": 0.0, "leak_v": [0.0, 0.0]},
        "quad": {"rf_tones": rf, "if_tones": out, "sum_tones": {-10e6: 0.0, 10e6: 0.0},
                 "lowpass_if": [lowpass, 0.0], "lowpass_sum": [0.0, 0.0], "r_on_ohm": 10.0, "z_if": [300.0, 0.0]},
        "buffer": {"a1": [a1, 0.0], "a3": [0.0, 0.0], "a5": [0.0, 0.0], "noise_v2": 0.0,
                   "noise_groups_v2": {"pair": 0.0}, "load_ohm": 200.0},
        "balun": {"noise_v2": 0.0, "swing_v": [1.0, 0.0]},
    }


@pytest.mark.parametrize("r_source", [62.0, 150.0])
def test_loaded_divider_sets_the_gain(r_source):
    chain = model.from_parameters(known_parameters(r_source=r_source))
    volts = 0.9 * 2 / math.pi * 300 / (300 + r_source) * 0.8 * 1.5
    expected = 10 * math.log10((volts ** 2 / (2 * 200)) / (1 / (8 * 50)))
    assert chain.gain_db() == pytest.approx(expected, abs=1e-6)


def test_parameters_with_a_channel_missing_fail():
    params = known_parameters()
    del params["fixture"]["h"]["channel_high"]
    with pytest.raises(KeyError):
        model.from_parameters(params)


# DCS1800 TEST

def test_dcs_channels_sit_on_the_uplink_raster():
    channels = model.DCS1800.channels
    numbers = {name: 512 + (frequency - 1710.2e6) / 0.2e6 for name, frequency in channels.items()}
    assert numbers["low"] == pytest.approx(512)
    assert numbers["middle"] == pytest.approx(698)
    assert numbers["high"] == pytest.approx(885)
    assert model.DCS1800.wanted_dbm == -101.0
    assert model.DCS1800.wanted_dbm - model.DCS1800.product_limit_dbm == pytest.approx(12.0)


def test_dcs_margin_grows_two_db_a_db_less_of_fixture_loss():
    base = model.gsm_margin_limit(1.0, band="dcs1800")
    assert model.gsm_margin_limit(2.0, band="dcs1800") - base == pytest.approx(2.0, abs=0.05)
    assert model.gsm_margin_limit(1.0, 12.0, band="dcs1800") - base == pytest.approx(4.0, abs=0.05)


def test_dcs_product_of_two_cw_interferers():
    loss = 1.2
    chain = model.ideal_chain(10.0, loss, band="dcs1800")
    at_terminals = model.DCS1800.interferer_dbm + model.LNA_GAIN_DB - loss
    expected = 3 * at_terminals - 2 * 10.0 + loss - model.LNA_GAIN_DB
    assert chain.gsm_product(second_cw=True) == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("hot", ["low", "high"])
def test_the_worst_channel_is_the_one_with_the_most_fixture_gain(hot):
    chain = model.ideal_chain(10.0, 1.0, band="dcs1800")
    chain.fixture["channel_gain"][hot] = 1.2
    found = chain.gsm_test()
    assert found["worst_channel"] == hot
    # 1.58 dB more interferer at the stage gives three times that at its output, less once through the gain
    assert found["products"][hot] - found["products"]["middle"] == pytest.approx(2 * 20 * math.log10(1.2), abs=0.05)
    assert found["margin_db"] == pytest.approx(model.DCS1800.product_limit_dbm - found["products"][hot])


def test_unknown_band_fails():
    with pytest.raises(ValueError, match="unknown"):
        model.gsm_margin_limit(1.0, band="unknown")
    with pytest.raises(ValueError):
        model.from_parameters(known_parameters() | {"band": "gsm1900"})


def test_a_dcs_run_names_its_own_margin():
    gsm = model.from_parameters(known_parameters()).figures()
    dcs = model.from_parameters(known_parameters() | {"band": "dcs1800"}).figures()
    assert "gsm_margin_db" in gsm and "dcs_margin_db" not in gsm
    assert "dcs_margin_db" in dcs and "gsm_margin_db" not in dcs
    assert dcs["dcs_product_dbm"] == pytest.approx(gsm["gsm_product_dbm"], abs=1e-6)
