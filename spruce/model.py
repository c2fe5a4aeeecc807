"""Behavioural model of spruce-ring: fixture, commutating quad, IF low-pass and buffer polynomial."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import special

from . import tones

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 50.0

# GSM INTERMODULATION TEST
WANTED_DBM = -101.0
INTERFERER_DBM = -43.0
PRODUCT_LIMIT_DBM = -113.0
LNA_GAIN_DB = 15.0
CW_OFFSET_HZ = 800e3
GMSK_OFFSET_HZ = 1600e3
GMSK_BIT_RATE = 1625e3 / 6
GMSK_BT = 0.3
GMSK_BIT_SEED = 900
CHANNEL_HALF_WIDTH_HZ = 100e3
GSM_CHANNELS = {"low": 890.2e6, "middle": 902.4e6, "high": 914.8e6}


@dataclass(frozen=True)
class IntermodulationTest:
    """Levels at the antenna and the wanted channels of one band's intermodulation test."""
    name: str
    wanted_dbm: float
    interferer_dbm: float
    product_limit_dbm: float
    channels: dict


GSM900 = IntermodulationTest("gsm", WANTED_DBM, INTERFERER_DBM, PRODUCT_LIMIT_DBM, GSM_CHANNELS)

# DCS1800 TEST
# 3GPP TS 45.005 (Radio transmission and reception): the wanted signal 3 dB above the DCS 1 800 normal BTS's
# reference sensitivity of -104 dBm (Section 6.2), a CW and a GMSK interferer 800 and 1600 kHz above it
# (Section 5.3) and the uplink channels 512, 698 and 885 of 1710.2 + 0.2 (n - 512) MHz (Section 2). The
# interferers are taken at the GSM 900 BTS's -43 dBm, which has still to be checked against the DCS 1 800
# BTS entry of Section 5.3. The product is held 12 dB under the wanted signal, as in the GSM 900 test.
DCS1800 = IntermodulationTest(
    "dcs", wanted_dbm=-104.0 + 3.0, interferer_dbm=-43.0, product_limit_dbm=-104.0 + 3.0 - 12.0,
    channels={"low": 1710.2e6, "middle": 1747.4e6, "high": 1784.8e6})

TESTS = {"gsm900": GSM900, "dcs1800": DCS1800}


def intermodulation_test(band):
    """The intermodulation test of a band by its name."""
    if band not in TESTS:
        raise ValueError(f"no intermodulation test for the band {band!r} (has {', '.join(TESTS)})")
    return TESTS[band]

# 65 bits span exactly 192 cycles of 800 kHz, so both interferers sit on the record's bins
GSM_RECORD_BITS = 65 * 16
GSM_SAMPLES_A_BIT = 32


# POWER AND AMPLITUDE

def emf_for_dbm(dbm, ohms=SOURCE_OHMS):
    """Peak EMF of a source of this resistance whose available power is dbm."""
    return math.sqrt(8 * ohms * 1e-3 * 10 ** (dbm / 10))


def as_complex(value):
    """A phasor from the parameter file, written as [re, im] or as a number."""
    if isinstance(value, (list, tuple)):
        if len(value) != 2:
            raise ValueError(f"{value!r} is not a phasor [re, im]")
        return complex(float(value[0]), float(value[1]))
    return complex(value)


def tones_of(mapping):
    """{offset_hz: phasor} from a parameter file whose keys may be strings."""
    return {float(offset): as_complex(phasor) for offset, phasor in mapping.items()}


# LO SWITCHING FUNCTION

def switching_coefficient(k, duty_p, duty_n, delay_n, period):
    """c_k of m(t) = s_p(t) - s_n(t), with s_p high for duty_p of a period centred on 0, s_n for duty_n centred on
    half a period plus delay_n."""
    phase_n = k * (math.pi + 2 * math.pi * delay_n / period)
    return duty_p * np.sinc(k * duty_p) - duty_n * np.sinc(k * duty_n) * np.exp(-1j * phase_n)


def gate_common_mode_ratio(duty_p, duty_n, delay_n, period):
    """Fundamental of s_p + s_n over that of s_p - s_n: the LO common mode at the quad's gates, which reaches the
    IF only through the quad's mismatch."""
    phase_n = math.pi + 2 * math.pi * delay_n / period
    p = duty_p * np.sinc(duty_p)
    n = duty_n * np.sinc(duty_n) * np.exp(-1j * phase_n)
    return abs(p + n) / abs(p - n)


# ENVELOPE POLYNOMIAL
# y = a1 x + a3 x^3 + a5 x^5 on x = Re{X exp(jwt)} + Re{S exp(jw_s t)}, kept at the carrier of X

def polynomial(x, a1, a3=0.0, a5=0.0, beside=None):
    """In-band output of the polynomial for the envelope x, with a second carrier's envelope beside it."""
    x = np.asarray(x, dtype=complex)
    inband = np.abs(x) ** 2
    other = np.zeros_like(inband) if beside is None else np.abs(np.asarray(beside, dtype=complex)) ** 2
    third = 0.75 * inband + 1.5 * other
    fifth = 0.625 * inband ** 2 + 3.75 * inband * other + 1.875 * other ** 2
    return a1 * x + a3 * third * x + a5 * fifth * x


def _grid(offsets):
    """The beat period of a set of offsets and enough samples to hold the fifth-order products."""
    nonzero = [abs(f) for f in offsets if abs(f) > 0]
    if not nonzero:
        raise ValueError("no tone offset")
    step = nonzero[0]
    for f in nonzero[1:]:
        step = math.gcd(int(round(step)), int(round(f)))
    span = 5 * max(nonzero) / step
    samples = 1 << int(math.ceil(math.log2(4 * span + 8)))
    return 1.0 / step, samples


def envelope(tones, times):
    """Sum of phasors at their offsets, as a complex envelope."""
    return sum(phasor * np.exp(2j * math.pi * offset * times) for offset, phasor in tones.items())


def tone(signal, times, offset):
    """Phasor at one offset from an envelope sampled over whole beat periods."""
    return complex(np.mean(signal * np.exp(-2j * math.pi * offset * times)))


def fit_polynomial(levels, orders=(1, 3, 5)):
    """Complex a1, a3, a5 of the envelope polynomial from input and output tones at one or more levels.

    Each level is (input_tones, output_tones), {offset_hz: phasor}. The output's group delay across the input
    tones is taken out first, because the polynomial has no memory. Rows are weighted by the size of the measured
    tone, so the IM3 products count as much as the fundamentals.
    """
    if not levels:
        raise ValueError("no level to fit")
    first_in, first_out = levels[0]
    low, high = min(first_in), max(first_in)
    if low == high or low not in first_out or high not in first_out:
        raise ValueError("the first level needs two input tones and their outputs")
    turn = (first_out[high] / first_in[high]) / (first_out[low] / first_in[low])
    delay = -np.angle(turn) / (2 * math.pi * (high - low))

    rows, measured, weights = [], [], []
    for inputs, outputs in levels:
        offsets = list(inputs) + list(outputs)
        period, samples = _grid(offsets)
        times = np.arange(samples) * period / samples
        x = envelope(inputs, times)
        basis = {1: x, 3: 0.75 * np.abs(x) ** 2 * x, 5: 0.625 * np.abs(x) ** 4 * x}
        for offset, phasor in outputs.items():
            rows.append([tone(basis[order], times, offset) for order in orders])
            measured.append(phasor * np.exp(2j * math.pi * offset * delay))
            if abs(phasor) == 0:
                raise ValueError(f"the output at {offset:g} Hz is zero")
            weights.append(1.0 / abs(phasor))
    matrix = np.array(rows) * np.array(weights)[:, None]
    target = np.array(measured) * np.array(weights)
    if matrix.shape[0] < matrix.shape[1]:
        raise ValueError(f"{matrix.shape[0]} tones cannot fit {matrix.shape[1]} coefficients")
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the levels cannot tell the coefficients apart")
    found = {"a1": 0j, "a3": 0j, "a5": 0j}
    found.update({f"a{order}": complex(value) for order, value in zip(orders, solution)})
    found["delay_s"] = float(delay)
    return found


def cubic_iip3_peak(a1, a3):
    """Input amplitude at the third-order intercept of y = a1 x + a3 x^3 (textbook 4/3 |a1/a3|)."""
    if a3 == 0:
        return math.inf
    return math.sqrt(4 / 3 * abs(a1 / a3))


# THE CHAIN

class Chain:
    """Source EMF at 50 ohm, fixture, quad, IF low-pass, buffer, 200 ohm load; all as envelopes at the carrier."""

    def __init__(self, fixture, lo, quad, lowpass, buffer, noise=None, load_ohms=200.0, temp_c=27.0, test=GSM900):
        self.fixture = fixture
        self.lo = lo
        self.quad = quad
        self.lowpass = lowpass
        self.buffer = buffer
        self.noise = noise
        self.load_ohms = load_ohms
        self.temp_c = temp_c
        self.test = test

    # signal flow
    def lo_factor(self, harmonic=1):
        """c_k of the LO in use over c_1 of the LO the quad was fitted with."""
        now = switching_coefficient(harmonic, **self.lo)
        fitted = switching_coefficient(1, **self.quad["fitted_lo"])
        return now / fitted

    def respond(self, source, linear=False):
        """IF output envelope and IF-node envelope for a source EMF envelope."""
        terminals = self.fixture["h_rf"] * np.asarray(source, dtype=complex)
        g3 = 0.0 if linear else self.quad["g3"]
        at_if = self.lo_factor() * polynomial(terminals, self.quad["g1"], g3)
        at_sum = self.lo_factor() * self.quad["g_sum"] * terminals
        gate = self.lowpass["if"] * at_if
        gate_sum = self.lowpass["sum"] * at_sum
        if linear:
            return polynomial(gate, self.buffer["a1"])
        return polynomial(gate, self.buffer["a1"], self.buffer["a3"], self.buffer["a5"], beside=gate_sum)

    def voltage_gain(self):
        """Output over terminal voltage, small signal."""
        return self.buffer["a1"] * self.lowpass["if"] * self.lo_factor() * self.quad["g1"]

    def gain_db(self):
        """Conversion gain from the 50 ohm source's available power to the IF load."""
        emf = 1.0
        available = emf ** 2 / (8 * SOURCE_OHMS)
        delivered = abs(self.voltage_gain() * self.fixture["h_rf"] * emf) ** 2 / (2 * self.load_ohms)
        return 10 * math.log10(delivered / available)

    # linearity
    def tones_out(self, source_tones, output_offsets):
        """Output phasors at the given offsets for source EMF tones {offset: phasor}."""
        period, samples = _grid(list(source_tones) + list(output_offsets))
        times = np.arange(samples) * period / samples
        out = self.respond(envelope(source_tones, times))
        return {offset: tone(out, times, offset) for offset in output_offsets}

    def two_tone_levels(self, source_dbm, spacing=20e6):
        """Fundamental and IM3 at the IF load, in dBm, for two tones at source_dbm available each."""
        half = spacing / 2
        emf = emf_for_dbm(source_dbm)
        out = self.tones_out({-half: emf, half: emf}, [-3 * half, -half, half, 3 * half])
        levels = {offset: tones.dbm(value, self.load_ohms) for offset, value in out.items()}
        return {
            "fundamental_dbm": min(levels[-half], levels[half]),
            "im3_dbm": max(levels[-3 * half], levels[3 * half]),
            "sides": [(levels[-half], levels[-3 * half]), (levels[half], levels[3 * half])],
        }

    def iip3_dbm(self, source_dbm=-10.0, f1=890e6, f2=910e6, f_lo=730e6):
        """IIP3 referred to the available power at the IP's terminals (source less the fixture's loss), worst side.

        The model is flat over the band, so f_lo only names the bench it stands beside.
        """
        levels = self.two_tone_levels(source_dbm, spacing=f2 - f1)
        at_terminals = source_dbm - self.fixture["loss_db"]
        return min(at_terminals + (fundamental - product) / 2 for fundamental, product in levels["sides"])

    # GSM intermodulation test, in the band of self.test
    def gsm_product(self, channel="middle", second_cw=False):
        """IM product in the wanted channel, referred to the antenna, in dBm; the wanted signal is left out so the
        product stands alone."""
        rate = GMSK_BIT_RATE
        samples = GSM_RECORD_BITS * GSM_SAMPLES_A_BIT
        times = np.arange(samples) / (rate * GSM_SAMPLES_A_BIT)
        at_mixer = self.test.interferer_dbm + LNA_GAIN_DB
        emf = emf_for_dbm(at_mixer) * self.fixture["channel_gain"][channel]
        modulated = np.ones(samples) if second_cw else gmsk_envelope(GSM_RECORD_BITS, GSM_SAMPLES_A_BIT)
        source = emf * (np.exp(2j * math.pi * CW_OFFSET_HZ * times)
                        + modulated * np.exp(2j * math.pi * GMSK_OFFSET_HZ * times))
        product = self.respond(source) - self.respond(source, linear=True)
        spectrum = np.fft.fft(product) / samples
        bins = np.fft.fftfreq(samples, d=times[1] - times[0])
        inside = np.abs(bins) <= CHANNEL_HALF_WIDTH_HZ
        power = np.sum(np.abs(spectrum[inside]) ** 2) / (2 * self.load_ohms)
        at_output = 10 * math.log10(power / 1e-3) if power > 0 else -math.inf
        return at_output - self.gain_db() - 20 * math.log10(abs(self.fixture["channel_gain"][channel])) - LNA_GAIN_DB

    def gsm_test(self):
        """Product and margin to the test's limit at the low, middle and high channels; the worst margin."""
        products = {name: self.gsm_product(name) for name in self.test.channels}
        worst = max(products, key=products.get)
        return {
            "margin_db": self.test.product_limit_dbm - products[worst],
            "product_dbm": products[worst],
            "worst_channel": worst,
            "products": products,
        }

    # noise
    def noise_terms(self):
        """Output noise densities (V^2/Hz at the IF load) of each source, and the reference from the 50 ohm source."""
        if self.noise is None:
            raise ValueError("the chain has no noise parameters")
        n = self.noise
        kelvin = self.temp_c + 273.15
        gain = abs(self.voltage_gain()) ** 2
        at_terminals = {
            band: 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS * abs(n["h"][band]) ** 2 + n["fixture_v2"][band]
            for band in ("rf", "image", "lo3_low", "lo3_high")
        }
        third = abs(self.lo_factor(3)) ** 2
        series = 2 * n["r_on_ohm"] + n["z_source"]
        divider = abs(n["z_if"] / (n["z_if"] + series)) ** 2
        after_quad = abs(self.buffer["a1"] * self.lowpass["if"]) ** 2
        terms = {
            "source_rf": gain * at_terminals["rf"],
            "source_image": gain * at_terminals["image"],
            "source_lo3": gain * third * (at_terminals["lo3_low"] + at_terminals["lo3_high"]),
            "switches": 4 * BOLTZMANN * kelvin * 2 * n["r_on_ohm"] * divider * after_quad,
            "buffer": n["buffer_v2"],
            "lo": abs(n["leak_v"]) ** 2 * n["balun_v2"] / abs(n["balun_v"]) ** 2,
        }
        reference = gain * 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS * abs(n["h"]["rf"]) ** 2
        return terms, reference

    def noise_shares(self):
        """Share in percent of the output noise from each term, the buffer's own split by its groups of devices."""
        terms, _ = self.noise_terms()
        groups = self.noise["buffer_groups_v2"]
        if abs(sum(groups.values()) - terms["buffer"]) > 0.01 * terms["buffer"]:
            raise ValueError("the buffer's noise groups do not add up to its output noise")
        total = sum(terms.values())
        parts = {name: value for name, value in terms.items() if name != "buffer"}
        parts |= {f"buffer_{name}": value for name, value in groups.items()}
        return {name: 100 * value / total for name, value in parts.items()}

    def noise_figure_db(self):
        """Single-sideband noise figure estimate from the 50 ohm source, fixture included."""
        terms, reference = self.noise_terms()
        return 10 * math.log10(sum(terms.values()) / reference)

    def figures(self):
        """Every figure the model prints."""
        period = self.lo["period"]
        gsm = self.gsm_test()
        return {
            "gain_db": self.gain_db(),
            "iip3_dbm": self.iip3_dbm(),
            f"{self.test.name}_margin_db": gsm["margin_db"],
            f"{self.test.name}_product_dbm": gsm["product_dbm"],
            "nf_db": self.noise_figure_db(),
            **{f"noise_share_{name}_pct": share for name, share in self.noise_shares().items()},
            "fixture_loss_db": self.fixture["loss_db"],
            "quad_iip3_dbm": self.quad_iip3_dbm(),
            "lo_phase_deg": 360 * self.lo["delay_n"] / period,
            "lo_gain_loss_db": 20 * math.log10(abs(switching_coefficient(1, **self.lo)) / (2 / math.pi)),
            "lo_common_mode_db": 20 * math.log10(max(gate_common_mode_ratio(**self.lo), 1e-12)),
            "rf_feedthrough_db": 20 * math.log10(max(abs(switching_coefficient(0, **self.lo)), 1e-12)
                                                 / abs(switching_coefficient(1, **self.lo))),
        }

    def quad_iip3_dbm(self):
        """The quad's own intercept in power at the terminals, into the IP's input resistance."""
        peak = cubic_iip3_peak(self.quad["g1"], self.quad["g3"])
        resistance = 1 / (1 / self.fixture["z_in"]).real
        return tones.dbm(peak, resistance) if math.isfinite(peak) else math.inf


def gmsk_pulse(samples_a_bit, bt=GMSK_BT, span_bits=4):
    """GMSK frequency pulse, a bit's rectangle through the Gaussian filter, sampled and scaled to unit sum."""
    t = np.arange(-span_bits * samples_a_bit, span_bits * samples_a_bit + 1) / samples_a_bit
    scale = 2 * math.pi * bt / math.sqrt(math.log(2))

    def q(x):
        return 0.5 * special.erfc(x / math.sqrt(2))

    pulse = q(scale * (t - 0.5)) - q(scale * (t + 0.5))
    return pulse / pulse.sum()


def gmsk_envelope(bits, samples_a_bit, bt=GMSK_BT, seed=GMSK_BIT_SEED):
    """Unit GMSK envelope of seeded random bits, modulation index 0.5, made periodic over the record."""
    symbols = 2.0 * np.random.default_rng(seed).integers(0, 2, bits) - 1
    impulses = np.zeros(bits * samples_a_bit)
    impulses[::samples_a_bit] = symbols
    pulse = gmsk_pulse(samples_a_bit, bt)
    # circular, so the record repeats without a seam
    frequency = np.real(np.fft.ifft(np.fft.fft(impulses) * np.fft.fft(np.roll(
        np.pad(pulse, (0, impulses.size - pulse.size)), -(pulse.size // 2)))))
    phase = 0.5 * math.pi * np.cumsum(frequency)
    # a residual phase step at the wrap is spread over the record: at most half a bin of frequency
    total = phase[-1]
    residual = total - 2 * math.pi * round(total / (2 * math.pi))
    phase -= residual * np.arange(1, len(phase) + 1) / len(phase)
    return np.exp(1j * phase)


# FROM THE BLOCK RUNS

def from_parameters(params):
    """The chain from the block runs' parameters (see spruce.model_bench); a run without a band is GSM900."""
    test = intermodulation_test(params.get("band", "gsm900"))
    f_lo = float(params["f_lo"])
    period = 1.0 / f_lo
    fixture_in = params["fixture"]
    h = {band: as_complex(value) for band, value in fixture_in["h"].items()}
    fixture = {
        "h_rf": h["rf"],
        "loss_db": float(fixture_in["loss_db"]),
        "z_in": as_complex(fixture_in["z_in"]),
        "channel_gain": {name: h[f"channel_{name}"] / h["rf"] for name in test.channels},
    }
    lo_in = params["lo"]
    lo = {"duty_p": float(lo_in["duty_p"]), "duty_n": float(lo_in["duty_n"]),
          "delay_n": float(lo_in["delay_n_s"]), "period": period}

    quad_in = params["quad"]
    rf_tones = tones_of(quad_in["rf_tones"])
    if_tones = tones_of(quad_in["if_tones"])
    sum_tones = tones_of(quad_in["sum_tones"])
    fitted = fit_polynomial([(rf_tones, if_tones)], orders=(1, 3))
    g_sum = np.mean([sum_tones[offset] / rf_tones[offset] for offset in rf_tones])
    quad = {"g1": fitted["a1"], "g3": fitted["a3"], "g_sum": complex(g_sum), "fitted_lo": dict(lo)}

    lowpass = {"if": as_complex(quad_in["lowpass_if"]), "sum": as_complex(quad_in["lowpass_sum"])}
    buffer_in = params["buffer"]
    buffer = {name: as_complex(buffer_in[name]) for name in ("a1", "a3", "a5")}

    noise = {
        "h": h,
        "fixture_v2": {band: float(value) for band, value in fixture_in["noise_v2"].items()},
        "z_source": as_complex(fixture_in["z_source"]).real,
        "r_on_ohm": float(quad_in["r_on_ohm"]),
        "z_if": as_complex(quad_in["z_if"]),
        "buffer_v2": float(buffer_in["noise_v2"]),
        "buffer_groups_v2": {name: float(value) for name, value in buffer_in["noise_groups_v2"].items()},
        "leak_v": as_complex(lo_in["leak_v"]),
        "balun_v2": float(params["balun"]["noise_v2"]),
        "balun_v": as_complex(params["balun"]["swing_v"]),
    }
    return Chain(fixture, lo, quad, lowpass, buffer, noise,
                 load_ohms=float(buffer_in.get("load_ohm", 200.0)), temp_c=float(params["temp_c"]), test=test)


# IDEAL STAGE FOR THE INTERMODULATION ROWS

def ideal_chain(iip3_dbm_at_terminals, fixture_loss_db, input_ohms=200.0, band="gsm900"):
    """A lossy fixture into a purely cubic stage whose IIP3 at the IP's terminals is the given figure."""
    test = intermodulation_test(band)
    # |h|^2 = 10^(-L/10) * 8 * 50 / (2 * R_in) makes the power delivered L dB below the available power
    h = math.sqrt(10 ** (-fixture_loss_db / 10) * 8 * SOURCE_OHMS / (2 * input_ohms))
    peak = math.sqrt(2 * input_ohms * 1e-3 * 10 ** (iip3_dbm_at_terminals / 10))
    fixture = {"h_rf": complex(h), "loss_db": fixture_loss_db, "z_in": complex(input_ohms),
               "channel_gain": {name: 1.0 for name in test.channels}}
    lo = {"duty_p": 0.5, "duty_n": 0.5, "delay_n": 0.0, "period": 1 / 732.5e6}
    quad = {"g1": 1.0, "g3": 0.0, "g_sum": 0.0, "fitted_lo": dict(lo)}
    buffer = {"a1": 1.0, "a3": -4 / 3 / peak ** 2, "a5": 0.0}
    return Chain(fixture, lo, quad, {"if": 1.0, "sum": 0.0}, buffer, load_ohms=input_ohms, test=test)


def gsm_margin_limit(fixture_loss_db, iip3_dbm_at_terminals=10.0, band="gsm900"):
    """The band's intermodulation margin that an ideal cubic stage with the specification's IIP3 at the IP's
    terminals gives."""
    return ideal_chain(iip3_dbm_at_terminals, fixture_loss_db, band=band).gsm_test()["margin_db"]
