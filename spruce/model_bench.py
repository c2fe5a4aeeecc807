"""Command bench of the behavioural model: block runs, their fits, the transistor chain and the model's figures."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

# The bench keeps to one thread, and OpenBLAS's own threads slow the tone fits on a shared machine.
# This must be set before numpy loads.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from . import function, lo_path, tones, waves

DECKS = Path(__file__).resolve().parents[1] / "benches" / "model"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
BOLTZMANN = 1.380649e-23

# FREQUENCIES
F_LO = 732.5e6
F_IF = 170e6
F_RF = F_LO + F_IF
F_RF1, F_RF2 = F_RF - 10e6, F_RF + 10e6
F_IF1, F_IF2 = F_IF - 10e6, F_IF + 10e6
GSM_CHANNELS = {"channel_low": 890.2e6, "channel_middle": 902.4e6, "channel_high": 914.8e6}
# The switches' square-wave drive puts the RF tones around every odd LO harmonic, and around the even
# ones as far as the duty cycles part from 50%.
FITTED_LO_HARMONICS = tuple(range(4, 16))
CHECK_LO_HARMONICS = tuple(range(16, 23))
CHAIN_DBM = -20.0
FIXTURE_STEP_HZ = 5e6
CHANNEL_STEP_HZ = 0.1e6


@dataclass(frozen=True)
class Band:
    """LO, fixture and channels of one band; the RF tones sit 10 MHz either side of the LO plus the IF."""
    name: str
    f_lo: float
    fixture_hz: float
    channels: dict
    fitted_lo_harmonics: tuple
    check_lo_harmonics: tuple

    @property
    def f_rf(self):
        return self.f_lo + F_IF

    @property
    def f_sum(self):
        return self.f_rf + self.f_lo

    @property
    def rf_tones(self):
        return self.f_rf - 10e6, self.f_rf + 10e6

    @property
    def fixture_bands(self):
        return {"rf": self.f_rf, "image": self.f_lo - F_IF, "lo3_low": 3 * self.f_lo - F_IF,
                "lo3_high": 3 * self.f_lo + F_IF}

    def deck_params(self):
        """Frequencies that the block decks take from the runner: the fixture's sweep on a 5 MHz grid from the
        image to the upper third-harmonic band, and its channel sweep on a 0.1 MHz grid."""
        low, high = self.fixture_bands["image"], self.fixture_bands["lo3_high"]
        first, last = min(self.channels.values()), max(self.channels.values())
        f_rf1, f_rf2 = self.rf_tones
        return {
            "f_lo": self.f_lo, "f_rf": self.f_rf, "f_rf1": f_rf1, "f_rf2": f_rf2, "fix_f0": self.fixture_hz,
            "sweep_start": low, "sweep_stop": high, "sweep_points": round((high - low) / FIXTURE_STEP_HZ) + 1,
            "channel_start": first, "channel_stop": last,
            "channel_points": round((last - first) / CHANNEL_STEP_HZ) + 1,
        }


GSM900 = Band("gsm900", F_LO, 902.5e6, GSM_CHANNELS, FITTED_LO_HARMONICS, CHECK_LO_HARMONICS)

# The LO at 1577.5 MHz puts its second and third harmonic's products above the 4 GHz at which the main mixing
# list stops, so the fit starts at the second harmonic. It reaches about as far in frequency as GSM900's does.
DCS1800 = Band("dcs1800", 1577.5e6, 1747.5e6,
               {"channel_low": 1710.2e6, "channel_middle": 1747.4e6, "channel_high": 1784.8e6},
               fitted_lo_harmonics=tuple(range(2, 8)), check_lo_harmonics=tuple(range(8, 11)))

BANDS = {band.name: band for band in (GSM900, DCS1800)}
START, STOP = 30e-9, 80e-9
SETTLED_START, SETTLED_STOP = 80e-9, 130e-9

# LIMITS OF THE BENCH'S OWN CHECKS
POLY_NOISE_TOLERANCE = 0.2
IM3_ABOVE_FLOOR_DB = 20.0
NOISE_SUM_TOLERANCE = 0.01

# BUFFER NOISE BY SOURCE
# Instances in sr_if_buffer behind each share of the buffer's output noise; every other device (the tail, its
# mirrors, sr_bias and the supply feed) falls in tail_and_bias.
BUFFER_NOISE_GROUPS = {
    "terminations": r"^xifbuf\.xrterm_",
    "lowpass": r"^xifbuf\.xrlp_",
    "gate_bias": r"^xifbuf\.xrgb_",
    "bleeds": r"^xifbuf\.x(mbleed|rbdeg)_",
    "loads": r"^xifbuf\.xrload_",
    "pair": r"^xifbuf\.x(mpair|rdeg)_",
}
NOISE_VECTOR = re.compile(r"^onoise[._](?:[a-z]\.)?(.+)$")


class SimulationFailed(Exception):
    """An ngspice run that exited badly or logged an error."""


# RUNNING THE DECKS
ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such vector|no such command|unable to open|could not find|undefined parameter|"
    r"unknown subckt|too (few|many) parameters for subcircuit|is not a valid .* line",
    re.I)


def log_errors(text):
    return [line.strip() for line in text.split("\n") if ERROR.search(line)]


class Runner:
    def __init__(self, folder, header, netlist, vdd_lo, band=GSM900, ngspice="ngspice"):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        self.vdd_lo, self.band, self.ngspice = vdd_lo, band, ngspice
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationFailed(f"{path}: no such file")
        (self.folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    def deck(self, name, params=None):
        # the decks define none of the band's parameters, since ngspice keeps the last .param of a name
        lines = [f"* model bench: {name}",
                 f".include {self.header.resolve()}",
                 f".include {self.netlist.resolve()}",
                 f".param vdd_lo = {self.vdd_lo!r}"]
        lines += [f".param {key} = {value!r}" for key, value in self.band.deck_params().items()]
        lines += [f".param {key} = {value!r}" for key, value in (params or {}).items()]
        lines += [f".include {(DECKS / name).with_suffix('.sp')}", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, name, params=None):
        """Write the deck, run ngspice on it in the run folder and check its exit code and log."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(self.deck(name, params))
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        with open(log, "w") as stream:
            done = subprocess.run([self.ngspice, "-b", deck.name], cwd=self.folder, env=environment,
                                  stdout=stream, stderr=subprocess.STDOUT)
        found = log_errors(log.read_text(errors="replace"))
        if done.returncode != 0 or found:
            why = found[0] if found else f"exit code {done.returncode}"
            raise SimulationFailed(f"{name}: {why}; see {log}")

    def table(self, record, names, min_rows=1):
        return waves.read_table(self.folder / record, names, min_rows)

    def wave(self, record, names, start=START, stop=STOP):
        return waves.window(waves.read_table(self.folder / record, ["time", *names]), start, stop)


# MEASUREMENTS
def around_lo_harmonics(rf, harmonics, rf_order=1, f_lo=F_LO):
    """Mixing products of the RF tones up to rf_order about the listed LO harmonics."""
    products = tones.mixing_frequencies(rf, 0.0, rf_order=rf_order, lo_order=0, highest=math.inf)
    return sorted({round(abs(k * f_lo + sign * f), 3) for k in harmonics for f in products for sign in (1, -1)} - {0.0})


def phasors(time, signal, wanted, every):
    """Fitted phasors at the wanted frequencies, fitting every listed mixing frequency together."""
    amplitudes, residual = tones.fit(time, signal, list(every) + list(wanted))
    return {f: tones.nearest(amplitudes, f) for f in wanted}, residual


def high_centres(time, volts, level):
    """Centres of the whole high intervals of a waveform."""
    centres = [(rise + fall) / 2 for rise, fall in lo_path.high_intervals(time, volts, level)]
    if len(centres) < 2:
        raise ValueError("fewer than two whole high intervals in the window")
    return np.array(centres)


def levels(volts):
    """Plateau levels as the medians of the samples above and below half swing."""
    low, high = lo_path.swing(volts)
    middle = (low + high) / 2
    return float(np.median(volts[volts < middle])), float(np.median(volts[volts > middle]))


def lo_timing(time, lo_p, lo_n, frequency):
    """Duty of each phase and the lag of lo_n's high centre behind half a period after lo_p's."""
    period = 1 / frequency
    low_p, high_p = levels(lo_p)
    low_n, high_n = levels(lo_n)
    centres_p = high_centres(time, lo_p, sum(lo_path.swing(lo_p)) / 2)
    centres_n = high_centres(time, lo_n, sum(lo_path.swing(lo_n)) / 2)
    lags = []
    for centre in centres_p:
        target = centre + period / 2
        nearest = centres_n[np.argmin(np.abs(centres_n - target))]
        if abs(nearest - target) < period / 4:
            lags.append(nearest - target)
    if not lags:
        raise ValueError("no high interval of lo_n lies half a period after one of lo_p")
    return {
        "duty_p": lo_path.duty(time, lo_p),
        "duty_n": lo_path.duty(time, lo_n),
        "delay_n_s": float(np.mean(lags)),
        "high_v": (high_p + high_n) / 2,
        "low_v": (low_p + low_n) / 2,
    }


def quad_and_lo(part, band=GSM900):
    """Quad, low-pass and LO parameters of the whole-circuit run with two RF tones through the fixture."""
    time = part["time"]
    f_lo = band.f_lo
    rf_wanted = list(band.rf_tones)
    every = tones.mixing_frequencies(rf_wanted, f_lo)
    every += around_lo_harmonics(rf_wanted, band.fitted_lo_harmonics, f_lo=f_lo)
    if_wanted = [F_IF - 30e6, F_IF1, F_IF2, F_IF + 30e6]
    sum_wanted = [f + f_lo for f in rf_wanted]

    v_rf, _ = phasors(time, part["vrf"], rf_wanted, every)
    i_p, _ = phasors(time, part["irf_p"], rf_wanted, every)
    i_n, _ = phasors(time, part["irf_n"], rf_wanted, every)
    v_ifq, _ = phasors(time, part["vifq"], if_wanted + sum_wanted, every)
    v_gate, _ = phasors(time, part["vgate"], [F_IF1, F_IF2] + sum_wanted, every)
    v_out, _ = phasors(time, part["vif"], [f_lo], every)
    v_balun, _ = phasors(time, part["vlob"], [f_lo], every)

    # Products left out of the fit leak into every fitted sine over this window, so the IM3 products are
    # fitted again with more of them, and the change is taken as the fit's floor.
    more = around_lo_harmonics(rf_wanted, band.fitted_lo_harmonics[1::2], rf_order=3, f_lo=f_lo)
    more += around_lo_harmonics(rf_wanted, band.check_lo_harmonics, f_lo=f_lo)
    again, _ = phasors(time, part["vifq"], if_wanted, every + more)
    floor = max(abs(again[f] - v_ifq[f]) for f in (F_IF - 30e6, F_IF + 30e6))

    # differential current: half the difference of the currents into the two terminals
    z_in = np.mean([v_rf[f] / ((i_p[f] - i_n[f]) / 2) for f in rf_wanted])
    im3 = min(abs(v_ifq[F_IF - 30e6]), abs(v_ifq[F_IF + 30e6]))
    quad = {
        "rf_tones": {-10e6: v_rf[rf_wanted[0]], 10e6: v_rf[rf_wanted[1]]},
        "if_tones": {f - F_IF: v_ifq[f] for f in if_wanted},
        "sum_tones": {f - band.f_sum: v_ifq[f] for f in sum_wanted},
        "lowpass_if": complex(np.mean([v_gate[f] / v_ifq[f] for f in (F_IF1, F_IF2)])),
        "lowpass_sum": complex(np.mean([v_gate[f] / v_ifq[f] for f in sum_wanted])),
    }
    lo = lo_timing(time, part["lop"], part["lon"], f_lo) | {"leak_v": v_out[f_lo]}
    return quad, lo, complex(z_in), v_balun[f_lo], 20 * math.log10(im3 / max(floor, 1e-12))


def buffer_levels(part):
    """(gate tones, output tones) about 170 MHz of one two-tone buffer run."""
    time = part["time"]
    every = tones.mixing_frequencies((F_IF1, F_IF2), 0.0, rf_order=5, lo_order=0)
    outputs = [F_IF - 30e6, F_IF1, F_IF2, F_IF + 30e6]
    gate, _ = phasors(time, part["vgate"], [F_IF1, F_IF2], every)
    out, _ = phasors(time, part["vif"], outputs, every)
    return {f - F_IF: gate[f] for f in gate}, {f - F_IF: out[f] for f in out}


def at_frequency(table, frequency):
    row = np.argmin(np.abs(table["frequency"] - frequency))
    if abs(table["frequency"][row] - frequency) > 1.0:
        raise waves.BadRecord(f"the sweep has no point at {frequency:g} Hz")
    return row


def series_load(z_in, frequency):
    """R with the L or C that makes z_in at this frequency; the other reactance is set to a short."""
    omega = 2 * math.pi * frequency
    if z_in.real <= 0:
        raise ValueError(f"the input impedance {z_in:.4g} has no positive real part")
    if z_in.imag >= 0:
        return {"load_r": z_in.real, "load_l": max(z_in.imag / omega, 1e-18), "load_c": 1.0}
    return {"load_r": z_in.real, "load_l": 1e-18, "load_c": -1 / (omega * z_in.imag)}


def fixture(sweep, channels, noise, z_in, band=GSM900):
    """Transfer, own noise, source impedance and loss of the fixture loaded by z_in."""
    h = {name: complex(sweep["h_re"][at_frequency(sweep, f)], sweep["h_im"][at_frequency(sweep, f)])
         for name, f in band.fixture_bands.items()}
    h |= {name: complex(channels["h_re"][at_frequency(channels, f)], channels["h_im"][at_frequency(channels, f)])
          for name, f in band.channels.items()}
    noise_v2 = {name: float(noise["density"][at_frequency(noise, f)]) for name, f in band.fixture_bands.items()}
    row = at_frequency(sweep, band.f_rf)
    z_source = complex(sweep["zs_re"][row], sweep["zs_im"][row])
    # one volt of EMF behind 50 ohm makes 1/400 W available
    delivered = 0.5 * abs(h["rf"]) ** 2 * (1 / z_in).real
    if delivered <= 0:
        raise ValueError("no power reaches the input impedance")
    return {"h": h, "noise_v2": noise_v2, "z_in": z_in, "z_source": z_source,
            "loss_db": 10 * math.log10((1 / 400) / delivered)}


def noise_parts(path):
    """Each device's output noise density (V^2/Hz) by instance path, from a noise run's vectors in V/sqrt(Hz).

    A device's own vector is the one that its generators' vectors (NAME.id, NAME_thermal, ...) extend, and the
    devices must add up to the total output noise.
    """
    path = Path(path)
    header = path.read_text(errors="replace").split("\n", 1)[0].split() if path.is_file() else []
    names = sorted({name for name in header if NOISE_VECTOR.match(name)})
    if "onoise_spectrum" not in names:
        raise waves.BadRecord(f"{path}: no total output noise")
    table = waves.read_table(path, names, min_rows=1)
    densities = {name: float(table[name][0]) ** 2 for name in names}
    total = densities.pop("onoise_spectrum")
    devices = {}
    for name, density in densities.items():
        if any(other.startswith(name + ".") or other.startswith(name + "_") for other in densities):
            devices[NOISE_VECTOR.match(name).group(1)] = density
    if total <= 0 or abs(sum(devices.values()) / total - 1) > NOISE_SUM_TOLERANCE:
        raise ValueError(f"{path}: the devices' noise adds up to {sum(devices.values()):.4g}, not {total:.4g} V^2/Hz")
    return devices


def noise_groups(devices, groups=None):
    """Output noise density of each group of instances, the rest under tail_and_bias; an empty group is an error."""
    groups = BUFFER_NOISE_GROUPS if groups is None else groups
    found = dict.fromkeys([*groups, "tail_and_bias"], 0.0)
    members = dict.fromkeys(groups, 0)
    for device, density in devices.items():
        hits = [name for name, pattern in groups.items() if re.search(pattern, device)]
        if len(hits) > 1:
            raise ValueError(f"{device} falls in the noise groups {', '.join(hits)}")
        if hits:
            members[hits[0]] += 1
        found[hits[0] if hits else "tail_and_bias"] += density
    empty = [name for name, count in members.items() if count == 0]
    if empty:
        raise ValueError(f"no device in the noise group {empty[0]}")
    return found


def noise_ratio(density, ohms, celsius):
    """Noise density of a resistor over 4kTR."""
    return density / (4 * BOLTZMANN * (celsius + 273.15) * ohms)


# MODEL
def model():
    """The behavioural model; imported here alone, so the measurements stand without it."""
    from . import model as behavioural
    return behavioural


def to_json(value):
    if isinstance(value, dict):
        return {str(key): to_json(item) for key, item in value.items()}
    if isinstance(value, (complex, np.complexfloating)):
        return [float(value.real), float(value.imag)]
    if isinstance(value, (np.floating, np.integer)):
        return float(value)
    return value


def model_figures(params):
    """The model's figures beside the transistors' conversion gain, from the fitted parameters."""
    found = model().from_parameters(params).figures()
    gain = params["transistors"]["gain_db"]
    figures = {"gain_error_db": abs(found["gain_db"] - gain), "transistor_gain_db": gain}
    for name, value in found.items():
        if isinstance(value, (int, float, np.floating)) and not isinstance(value, bool):
            figures[name] = float(value)
    return figures


# THE BENCH
def parameters(runner, celsius):
    """Run every block deck in order and build the model's parameters; also returns the bench's own figures."""
    band = runner.band
    runner.run("quad_lo")
    quad, lo, z_in, balun_swing, im3_margin = quad_and_lo(
        runner.wave("quad_lo.data", ["vrf", "irf_p", "irf_n", "vifq", "vgate", "lop", "lon", "vif", "vlob"]), band)
    if im3_margin < IM3_ABOVE_FLOOR_DB:
        raise ValueError(f"the quad's IM3 lies only {im3_margin:.1f} dB above the fit's floor")

    runner.run("buffer")
    records = [buffer_levels(runner.wave(record, ["vgate", "vif"], SETTLED_START, SETTLED_STOP))
               for record in ("buffer_low.data", "buffer_high.data")]
    runner.run("buffer_input")
    z_if = runner.table("buffer_input.data", ["zif_re", "zif_im"])
    quad["z_if"] = complex(z_if["zif_re"][0], z_if["zif_im"][0])

    runner.run("fixture", series_load(z_in, band.f_rf))
    fixture_found = fixture(runner.table("fixture_ac.data", ["frequency", "h_re", "h_im", "zs_re", "zs_im"], 16),
                            runner.table("fixture_band.data", ["frequency", "h_re", "h_im"], 16),
                            runner.table("fixture_noise.data", ["frequency", "density"], 16), z_in, band)

    runner.run("switches")
    switches = runner.table("switches.data", ["r_on_p", "r_on_n"])
    quad["r_on_ohm"] = float((switches["r_on_p"][0] + switches["r_on_n"][0]) / 2)

    runner.run("poly_noise")
    poly_ratio = noise_ratio(runner.table("poly_noise.data", ["density"])["density"][0],
                             runner.table("poly_op.data", ["r_ohm"])["r_ohm"][0], celsius)
    if abs(poly_ratio - 1) > POLY_NOISE_TOLERANCE:
        raise ValueError(f"a lone res_high_po gives {poly_ratio:.3f} of 4kTR in .noise")

    runner.run("buffer_noise", {"drive_ohm": (2 * quad["r_on_ohm"] + fixture_found["z_source"].real) / 2})
    gain = runner.table("buffer_gain.data", ["gain_re", "gain_im"])
    buffer = {"noise_v2": float(runner.table("buffer_noise.data", ["density"])["density"][0]),
              "noise_groups_v2": noise_groups(noise_parts(runner.folder / "buffer_noise_parts.data")),
              "gain": complex(gain["gain_re"][0], gain["gain_im"][0]), "load_ohm": 200.0}

    runner.run("balun")
    gain = runner.table("balun_gain.data", ["gain_re", "gain_im"])
    balun = {"noise_v2": float(runner.table("balun_noise.data", ["density"])["density"][0]),
             "gain": complex(gain["gain_re"][0], gain["gain_im"][0]), "swing_v": balun_swing}

    runner.run("chain")
    part = runner.wave("chain.data", ["vif"])
    chain_gain = function.gain_db(part["time"], part["vif"], band.f_rf, band.f_lo, CHAIN_DBM)

    params = {
        "band": band.name, "f_rf": band.f_rf, "f_lo": band.f_lo, "f_if": F_IF, "temp_c": celsius,
        "fixture": fixture_found,
        "lo": lo,
        "quad": quad,
        "buffer": buffer,
        "balun": balun,
        "transistors": {"gain_db": chain_gain},
    }
    own = {
        "fixture_loss_db": fixture_found["loss_db"],
        "r_on_ohm": quad["r_on_ohm"],
        "duty_p_pct": 100 * lo["duty_p"],
        "duty_n_pct": 100 * lo["duty_n"],
        "lo_phase_deg": 360 * band.f_lo * lo["delay_n_s"],
        "poly_noise_ratio": poly_ratio,
        "quad_im3_above_floor_db": im3_margin,
        "buffer_gate_low_v": float(np.mean([abs(v) for v in records[0][0].values()])),
    }
    return params, records, own


def fit_buffer(params, records):
    params["buffer"].update(model().fit_polynomial(records, orders=(1, 3, 5)))


def settings(environ):
    try:
        folder = Path(environ["SIGNOFF_DIR"])
        header, netlist = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
        vdd = float(environ["SIGNOFF_VDD"])
        celsius = float(environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise SimulationFailed(f"{missing.args[0]} is not set") from None
    vdd_lo = float(environ.get("SIGNOFF_VDD_LO", vdd))
    return folder, header, netlist, vdd_lo, celsius


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="spruce.model_bench")
    parser.add_argument("--band", choices=sorted(BANDS), default=GSM900.name)
    args = parser.parse_args(argv)
    environ = os.environ if environ is None else environ
    try:
        folder, header, netlist, vdd_lo, celsius = settings(environ)
        runner = Runner(folder, header, netlist, vdd_lo, BANDS[args.band])
        params, records, own = parameters(runner, celsius)
        for name, value in own.items():
            waves.say(name, value)
        (folder / "model_parameters.json").write_text(json.dumps(to_json(params), indent=1) + "\n")
        fit_buffer(params, records)
        (folder / "model_parameters.json").write_text(json.dumps(to_json(params), indent=1) + "\n")
        for name, value in model_figures(params).items():
            if name not in own:
                waves.say(name, value)
    except (SimulationFailed, waves.BadRecord, ValueError, KeyError, ImportError) as error:
        print(f"spruce.model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
