import json
import math
import os
import re
import shutil
import stat
import types
from pathlib import Path

import numpy as np
import pytest

from spruce import model_bench, waves
from synthetic import write_table

CASES = Path(__file__).resolve().parent / "cases" / "model"
LO = model_bench.F_LO
PERIOD = 1 / LO
TIME = np.arange(30e-9, 80e-9, 4e-12)


def sines(time, phasors):
    """Tones whose phasors are referred to the window's start, as the fit gives them."""
    return sum((p * np.exp(2j * math.pi * f * (time - time[0]))).real for f, p in phasors.items())


def pulse_train(time, centre, duty, edge=40e-12, low=0.0, high=1.8, period=PERIOD):
    """Trapezoids of the given duty at half swing, each high interval centred on centre + k periods."""
    offset = (time - centre + period / 2) % period - period / 2
    half = duty * period / 2
    level = np.clip((half - np.abs(offset)) / edge + 0.5, 0.0, 1.0)
    return low + (high - low) * level


# LO TIMING
@pytest.mark.parametrize("duty_p, duty_n", [(0.45, 0.55), (0.55, 0.45)])
@pytest.mark.parametrize("delay", [5e-12, -5e-12])
def test_duty_and_delay_of_the_gates(duty_p, duty_n, delay):
    lo_p = pulse_train(TIME, 0.3e-9, duty_p, low=0.02, high=1.75)
    lo_n = pulse_train(TIME, 0.3e-9 + PERIOD / 2 + delay, duty_n, low=0.02, high=1.75)
    found = model_bench.lo_timing(TIME, lo_p, lo_n, LO)
    assert found["duty_p"] == pytest.approx(duty_p, abs=0.002)
    assert found["duty_n"] == pytest.approx(duty_n, abs=0.002)
    assert found["delay_n_s"] == pytest.approx(delay, abs=0.3e-12)
    assert found["high_v"] == pytest.approx(1.75, abs=1e-3)
    assert found["low_v"] == pytest.approx(0.02, abs=1e-3)


def test_a_gate_that_never_switches_is_an_error():
    with pytest.raises(ValueError):
        model_bench.lo_timing(TIME, np.full_like(TIME, 1.8), pulse_train(TIME, 0.0, 0.5), LO)


# QUAD RUN
def quad_record(z_in=complex(180, -60), lowpass=complex(0.7, -0.25), im3=0.01, beside=0.0, band=model_bench.GSM900):
    time = TIME[::5]
    lo, (f_rf1, f_rf2) = band.f_lo, band.rf_tones
    rf = {f_rf1: 0.6 + 0.1j, f_rf2: -0.2 + 0.55j}
    ifq = {140e6: im3 * (1 - 1j), 160e6: 0.4 - 0.07j, 180e6: -0.37 - 0.17j, 200e6: im3 * (-0.6 - 0.8j),
           f_rf1 + lo: 0.35 + 0.03j, f_rf2 + lo: -0.26 - 0.23j}
    gate = {f: p * (lowpass if f < 1e9 else lowpass / 4) for f, p in ifq.items()}
    current = {f: v / z_in for f, v in rf.items()}
    # each terminal carries the differential current, with a common part that the measure must drop
    common = {f: 1e-3 * (1 + 1j) for f in rf}
    part = {
        "time": time,
        "vrf": sines(time, rf | {lo: 0.02}),
        "irf_p": sines(time, {f: current[f] + common[f] for f in rf}),
        "irf_n": sines(time, {f: -current[f] + common[f] for f in rf}),
        # the last tone is left out of the main fit and fitted only in the floor's check
        "vifq": sines(time, ifq | {3 * lo - f_rf1: 0.05, 5 * lo - 2 * f_rf1 + f_rf2: beside}),
        "vgate": sines(time, gate),
        "lop": pulse_train(time, 0.3e-9, 0.5, period=1 / lo),
        "lon": pulse_train(time, 0.3e-9 + 0.5 / lo, 0.5, period=1 / lo),
        "vif": sines(time, {160e6: 0.3, lo: 2e-4 - 1e-4j}),
        "vlob": sines(time, {lo: 0.5 + 0.2j, 2 * lo: 0.05}),
    }
    return part, rf, ifq


@pytest.mark.parametrize("band", [model_bench.GSM900, model_bench.DCS1800], ids=lambda band: band.name)
def test_quad_phasors_impedance_and_low_pass(band):
    part, rf, ifq = quad_record(band=band)
    quad, lo, z_in, balun_swing, margin = model_bench.quad_and_lo(part, band)
    f_rf1, f_rf2 = band.rf_tones
    assert z_in == pytest.approx(complex(180, -60), rel=1e-4)
    assert quad["rf_tones"][-10e6] == pytest.approx(rf[f_rf1], abs=1e-5)
    assert quad["rf_tones"][10e6] == pytest.approx(rf[f_rf2], abs=1e-5)
    assert quad["if_tones"][-30e6] == pytest.approx(ifq[140e6], abs=1e-6)
    assert quad["if_tones"][30e6] == pytest.approx(ifq[200e6], abs=1e-6)
    assert quad["if_tones"][10e6] == pytest.approx(ifq[180e6], abs=1e-6)
    assert quad["sum_tones"][-10e6] == pytest.approx(ifq[f_rf1 + band.f_lo], abs=1e-6)
    assert quad["sum_tones"][10e6] == pytest.approx(ifq[f_rf2 + band.f_lo], abs=1e-6)
    assert quad["lowpass_if"] == pytest.approx(complex(0.7, -0.25), abs=1e-5)
    assert quad["lowpass_sum"] == pytest.approx(complex(0.7, -0.25) / 4, abs=1e-5)
    assert lo["leak_v"] == pytest.approx(2e-4 - 1e-4j, abs=1e-7)
    assert lo["duty_p"] == pytest.approx(0.5, abs=0.01)
    assert balun_swing == pytest.approx(0.5 + 0.2j, abs=1e-6)
    assert margin > 40



def test_im3_buried_in_the_fit_floor_is_seen():
    clear = model_bench.quad_and_lo(quad_record(im3=0.01, beside=0.05)[0])[-1]
    buried = model_bench.quad_and_lo(quad_record(im3=1e-5, beside=0.05)[0])[-1]
    assert clear > model_bench.IM3_ABOVE_FLOOR_DB
    assert buried < model_bench.IM3_ABOVE_FLOOR_DB


def test_buffer_levels_about_the_if():
    gate = {160e6: 0.09 + 0.01j, 180e6: 0.085 - 0.02j}
    out = {140e6: 2e-4j, 160e6: 0.13, 180e6: -0.12j, 200e6: -2e-4}
    part = {"time": TIME, "vgate": sines(TIME, gate), "vif": sines(TIME, out | {20e6: 0.01, 340e6: 0.02})}
    inputs, outputs = model_bench.buffer_levels(part)
    assert inputs[-10e6] == pytest.approx(gate[160e6], abs=1e-7)
    assert inputs[10e6] == pytest.approx(gate[180e6], abs=1e-7)
    assert outputs[-30e6] == pytest.approx(out[140e6], abs=1e-7)
    assert outputs[30e6] == pytest.approx(out[200e6], abs=1e-7)


# FIXTURE
def fixture_tables(h_rf):
    frequency = np.arange(562.5e6, 2367.5e6 + 1, 5e6)
    h = np.where(np.abs(frequency - model_bench.F_RF) < 1, h_rf, 0.3 - 0.1j)
    sweep = {"frequency": frequency, "h_re": h.real, "h_im": h.imag,
             "zs_re": np.full_like(frequency, 210.0), "zs_im": np.full_like(frequency, 15.0)}
    channels = np.arange(890.2e6, 914.8e6 + 1, 0.1e6)
    band = {"frequency": channels, "h_re": np.full_like(channels, 0.9), "h_im": np.zeros_like(channels)}
    noise = {"frequency": frequency, "density": np.where(np.abs(frequency - 562.5e6) < 1, 3e-19, 1e-19)}
    return sweep, band, noise


@pytest.mark.parametrize("h_rf, loss_db", [(1.0, 0.0), (1 / math.sqrt(2), 3.0103), (0.5j, 6.0206)])
def test_fixture_loss_into_a_known_load(h_rf, loss_db):
    found = model_bench.fixture(*fixture_tables(h_rf), complex(200, 0))
    assert found["loss_db"] == pytest.approx(loss_db, abs=1e-3)
    assert found["h"]["rf"] == pytest.approx(h_rf)
    assert found["h"]["image"] == pytest.approx(0.3 - 0.1j)
    assert found["h"]["channel_middle"] == pytest.approx(0.9)
    assert found["noise_v2"]["image"] == pytest.approx(3e-19)
    assert found["noise_v2"]["rf"] == pytest.approx(1e-19)
    assert found["z_source"] == pytest.approx(210 + 15j)


def test_loss_counts_only_the_real_part_of_the_load():
    # 200 - j200 takes half the power of 200 ohm at the same voltage
    found = model_bench.fixture(*fixture_tables(1.0), complex(200, -200))
    assert found["loss_db"] == pytest.approx(3.0103, abs=1e-3)


def test_series_load_of_either_sign():
    omega = 2 * math.pi * model_bench.F_RF
    capacitive = model_bench.series_load(complex(187, -64), model_bench.F_RF)
    assert capacitive["load_r"] == 187
    assert -1 / (omega * capacitive["load_c"]) == pytest.approx(-64)
    assert capacitive["load_l"] < 1e-15
    inductive = model_bench.series_load(complex(150, 30), model_bench.F_RF)
    assert omega * inductive["load_l"] == pytest.approx(30)
    assert inductive["load_c"] >= 1.0
    with pytest.raises(ValueError):
        model_bench.series_load(complex(-5, 10), model_bench.F_RF)


def dcs_fixture_tables(h_rf):
    band = model_bench.DCS1800
    params = band.deck_params()
    frequency = np.linspace(params["sweep_start"], params["sweep_stop"], params["sweep_points"])
    h = np.where(np.abs(frequency - band.f_rf) < 1, h_rf, 0.3 - 0.1j)
    sweep = {"frequency": frequency, "h_re": h.real, "h_im": h.imag,
             "zs_re": np.full_like(frequency, 205.0), "zs_im": np.full_like(frequency, -20.0)}
    channels = np.linspace(params["channel_start"], params["channel_stop"], params["channel_points"])
    gain = np.where(np.abs(channels - 1784.8e6) < 1, 0.8, 0.9)
    table = {"frequency": channels, "h_re": gain, "h_im": np.zeros_like(channels)}
    noise = {"frequency": frequency, "density": np.where(np.abs(frequency - 1407.5e6) < 1, 3e-19, 1e-19)}
    return sweep, table, noise


def test_dcs_fixture_reads_its_own_bands():
    found = model_bench.fixture(*dcs_fixture_tables(0.5j), complex(200, 0), model_bench.DCS1800)
    assert found["loss_db"] == pytest.approx(6.0206, abs=1e-3)
    assert found["h"]["image"] == pytest.approx(0.3 - 0.1j)
    assert found["h"]["channel_high"] == pytest.approx(0.8)
    assert found["h"]["channel_low"] == pytest.approx(0.9)
    assert found["noise_v2"]["image"] == pytest.approx(3e-19)
    assert found["z_source"] == pytest.approx(205 - 20j)
    # the GSM900 channels are not in the DCS1800 sweep
    with pytest.raises(waves.BadRecord):
        model_bench.fixture(*dcs_fixture_tables(0.5j), complex(200, 0))


# BANDS
def test_gsm900_deck_frequencies():
    params = model_bench.GSM900.deck_params()
    assert (params["f_lo"], params["f_rf"], params["f_rf1"], params["f_rf2"]) == (732.5e6, 902.5e6, 892.5e6, 912.5e6)
    assert (params["sweep_start"], params["sweep_stop"], params["sweep_points"]) == (562.5e6, 2367.5e6, 362)
    assert (params["channel_start"], params["channel_stop"], params["channel_points"]) == (890.2e6, 914.8e6, 247)
    assert params["fix_f0"] == 902.5e6


def test_dcs1800_deck_frequencies():
    band = model_bench.DCS1800
    params = band.deck_params()
    assert (params["f_lo"], params["f_rf"], params["f_rf1"], params["f_rf2"]) == (1577.5e6, 1747.5e6, 1737.5e6, 1757.5e6)
    assert (params["sweep_start"], params["sweep_stop"], params["sweep_points"]) == (1407.5e6, 4902.5e6, 700)
    assert (params["channel_start"], params["channel_stop"], params["channel_points"]) == (1710.2e6, 1784.8e6, 747)
    assert params["fix_f0"] == 1747.5e6
    assert band.f_sum == 3325e6


@pytest.mark.parametrize("band", [model_bench.GSM900, model_bench.DCS1800], ids=lambda band: band.name)
def test_every_band_and_channel_lies_on_its_sweep(band):
    params = band.deck_params()
    for frequency in band.fixture_bands.values():
        steps = (frequency - params["sweep_start"]) / model_bench.FIXTURE_STEP_HZ
        assert steps == pytest.approx(round(steps), abs=1e-6) and 0 <= round(steps) < params["sweep_points"]
    for frequency in band.channels.values():
        steps = (frequency - params["channel_start"]) / model_bench.CHANNEL_STEP_HZ
        assert steps == pytest.approx(round(steps), abs=1e-6) and 0 <= round(steps) < params["channel_points"]


def test_no_block_deck_sets_a_band_parameter():
    # the runner's .param lines come first, and ngspice keeps the last definition of a name
    names = set(model_bench.GSM900.deck_params())
    for deck in model_bench.DECKS.glob("*.sp"):
        for line in deck.read_text().split("\n"):
            if line.lower().startswith(".param"):
                defined = set(re.findall(r"(\w+)\s*=", line))
                assert not defined & names, f"{deck.name} sets {', '.join(sorted(defined & names))}"


# NOISE
def test_resistor_noise_against_4ktr():
    density = 4 * 1.380649e-23 * 300.15 * 1000
    assert model_bench.noise_ratio(density, 1000, 27.0) == pytest.approx(1.0, rel=1e-9)
    assert model_bench.noise_ratio(2 * density, 1000, 27.0) == pytest.approx(2.0, rel=1e-9)
    assert model_bench.noise_ratio(density, 1000, -40.0) == pytest.approx(300.15 / 233.15, rel=1e-9)


# BUFFER NOISE BY SOURCE
NOISE_DEVICES = {
    "onoise_r.xifbuf.xrterm_p.rbody": 1e-18,
    "onoise_r.xifbuf.xrlp_p.rbody": 4e-18,
    "onoise_r.xifbuf.xrlp_p.rhead": 1e-18,
    "onoise_r.xifbuf.xrgb_n.rbody": 2e-18,
    "onoise.m.xifbuf.xmbleed_p.msky130_fd_pr__pfet_01v8": 3e-18,
    "onoise_r.xifbuf.xrbdeg_p.rbody": 0.5e-18,
    "onoise_r.xifbuf.xrload_n.rbody": 0.25e-18,
    "onoise.m.xifbuf.xmpair_n.msky130_fd_pr__nfet_01v8": 6e-18,
    "onoise_r.xifbuf.xrdeg_n.rbody": 1.5e-18,
    "onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8": 0.75e-18,
    "onoise_rsup_a": 0.125e-18,
}


def noise_record(path, devices=NOISE_DEVICES, total=None):
    """A noise run's vectors in V/sqrt(Hz): the total, each device and two generators of each."""
    columns = {"frequency": np.array([170e6]),
               "onoise_spectrum": np.sqrt([sum(devices.values()) if total is None else total])}
    for name, density in devices.items():
        columns[name] = np.sqrt([density])
        joint = "." if name.startswith("onoise.m.") else "_"
        columns[name + joint + ("id" if joint == "." else "thermal")] = np.sqrt([0.75 * density])
        columns[name + joint + "1overf"] = np.sqrt([0.25 * density])
    write_table(path, columns)
    return path


def test_noise_groups_of_the_buffer(tmp_path):
    found = model_bench.noise_groups(model_bench.noise_parts(noise_record(tmp_path / "parts.data")))
    expected = {"terminations": 1e-18, "lowpass": 5e-18, "gate_bias": 2e-18, "bleeds": 3.5e-18, "loads": 0.25e-18,
                "pair": 7.5e-18, "tail_and_bias": 0.875e-18}
    assert found == pytest.approx(expected, rel=1e-6)


def test_devices_that_miss_the_total_fail(tmp_path):
    whole = sum(NOISE_DEVICES.values())
    for total in (2 * whole, whole / 2):
        with pytest.raises(ValueError, match="adds up"):
            model_bench.noise_parts(noise_record(tmp_path / "parts.data", total=total))


def test_a_device_without_its_generators_is_missed(tmp_path):
    path = noise_record(tmp_path / "parts.data")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if not name.startswith("onoise.m.xifbuf.xmpair_n.msky130_fd_pr__nfet_01v8.")]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines if line.strip()) + "\n")
    with pytest.raises(ValueError, match="adds up"):
        model_bench.noise_parts(path)


def test_an_empty_or_doubled_noise_group_fails(tmp_path):
    devices = model_bench.noise_parts(noise_record(tmp_path / "parts.data"))
    without = {name: value for name, value in devices.items() if "xrgb_" not in name}
    with pytest.raises(ValueError, match="gate_bias"):
        model_bench.noise_groups(without)
    overlapping = model_bench.BUFFER_NOISE_GROUPS | {"gate_bias": r"^xifbuf\.xr(gb|lp)_"}
    with pytest.raises(ValueError, match="falls in"):
        model_bench.noise_groups(devices, overlapping)


def test_a_missing_or_garbled_noise_record_fails(tmp_path):
    with pytest.raises(waves.BadRecord):
        model_bench.noise_parts(tmp_path / "absent.data")
    garbled = noise_record(tmp_path / "parts.data")
    garbled.write_text(garbled.read_text().replace("e-09", "e-0x", 1))
    with pytest.raises(waves.BadRecord):
        model_bench.noise_parts(garbled)
    no_total = tmp_path / "no_total.data"
    write_table(no_total, {"frequency": np.array([170e6]), "onoise_r.xifbuf.xrterm_p.rbody": np.array([1e-9])})
    with pytest.raises(waves.BadRecord, match="no total"):
        model_bench.noise_parts(no_total)


# RUNNER
FAKE_NGSPICE = """#!/bin/sh
# stands in for ngspice: copies a prepared log and records into the run folder
cat "{cases}/clean.log"
cp "{cases}/"*.data . 2>/dev/null
exit {code}
"""


def fake_run(tmp_path, monkeypatch, code=0, log=None, records=(), band=model_bench.GSM900):
    """A run folder with header and netlist, and a fake ngspice on PATH that leaves the given log and records."""
    cases = tmp_path / "cases"
    cases.mkdir()
    shutil.copy(CASES / (log or "clean.log"), cases / "clean.log")
    for name, path in records:
        shutil.copy(path, cases / name)
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(FAKE_NGSPICE.format(cases=cases, code=code))
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text(".temp 27\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text("* cells\n")
    return model_bench.Runner(folder, folder / "header.spice", folder / "cells.spice", 1.62, band)


def test_wrapper_deck_and_spiceinit(tmp_path, monkeypatch):
    runner = fake_run(tmp_path, monkeypatch, records=[("switches.data", CASES / "switches.data")])
    runner.run("switches", {"drive_ohm": 110.5})
    deck = (runner.folder / "switches.sp").read_text().split("\n")
    assert deck[0].startswith("*")
    assert deck[1] == f".include {runner.header}"
    assert ".param vdd_lo = 1.62" in deck
    assert ".param drive_ohm = 110.5" in deck
    assert deck[-3] == f".include {model_bench.DECKS / 'switches.sp'}"
    assert "set num_threads=1" in (runner.folder / ".spiceinit").read_text()
    table = runner.table("switches.data", ["r_on_p", "r_on_n"])
    assert table["r_on_p"][0] == pytest.approx(9.7)


@pytest.mark.parametrize("band", [model_bench.GSM900, model_bench.DCS1800], ids=lambda band: band.name)
def test_the_deck_carries_the_band(tmp_path, monkeypatch, band):
    runner = fake_run(tmp_path, monkeypatch, band=band)
    runner.run("chain")
    deck = (runner.folder / "chain.sp").read_text().split("\n")
    assert f".param f_lo = {band.f_lo!r}" in deck
    assert f".param fix_f0 = {band.fixture_hz!r}" in deck
    assert f".param f_rf = {band.f_rf!r}" in deck


def test_an_error_in_the_log_fails(tmp_path, monkeypatch):
    runner = fake_run(tmp_path, monkeypatch, log="error.log")
    with pytest.raises(model_bench.SimulationFailed, match="too small"):
        runner.run("chain")


def test_a_bad_exit_code_fails(tmp_path, monkeypatch):
    runner = fake_run(tmp_path, monkeypatch, code=1)
    with pytest.raises(model_bench.SimulationFailed, match="exit code 1"):
        runner.run("chain")


def test_a_missing_or_garbled_record_fails(tmp_path, monkeypatch):
    runner = fake_run(tmp_path, monkeypatch, records=[("switches.data", CASES / "garbled.data")])
    runner.run("switches")
    with pytest.raises(waves.BadRecord, match="not a row of numbers"):
        runner.table("switches.data", ["r_on_p", "r_on_n"])
    with pytest.raises(waves.BadRecord, match="no such record"):
        runner.table("balun_gain.data", ["gain_re", "gain_im"])


def test_a_clean_log_has_no_error():
    assert model_bench.log_errors((CASES / "clean.log").read_text()) == []
    assert len(model_bench.log_errors((CASES / "error.log").read_text())) == 2


def test_the_lo_supply_follows_its_own_parameter():
    environ = {"SIGNOFF_DIR": "run", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.62",
               "SIGNOFF_TEMP": "-40"}
    assert model_bench.settings(environ)[3] == 1.62
    assert model_bench.settings(environ | {"SIGNOFF_VDD_LO": "1.98"})[3] == 1.98
    assert model_bench.settings(environ)[4] == -40.0


def test_every_deck_in_the_folder_is_run():
    source = Path(model_bench.__file__).read_text()
    run = set(re.findall(r'runner\.run\("(\w+)"', source))
    assert run == {path.stem for path in model_bench.DECKS.glob("*.sp")}


def test_main_fails_on_a_failed_simulation(tmp_path, monkeypatch, capsys):
    runner = fake_run(tmp_path, monkeypatch, log="error.log")
    environ = {"SIGNOFF_DIR": str(runner.folder), "SIGNOFF_HEADER": str(runner.header),
               "SIGNOFF_NETLIST": str(runner.netlist), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    assert model_bench.main([], environ) == 1
    assert "too small" in capsys.readouterr().err
    del environ["SIGNOFF_TEMP"]
    assert model_bench.main([], environ) == 1


# THE MODEL CALL, WITH A STAND-IN FOR THE MODEL
class StandIn:
    def __init__(self, params):
        self.params = params

    def gain_db(self):
        return -1.2

    def iip3_dbm(self, source_dbm, f1, f2, f_lo):
        return 13.0

    def gsm_test(self):
        return {"margin_db": 9.0, "product_dbm": -122.0}

    def noise_figure_db(self):
        return 7.5

    def figures(self):
        gsm = self.gsm_test()
        return {"gain_db": self.gain_db(), "iip3_dbm": self.iip3_dbm(-10.0, 890e6, 910e6, 730e6),
                "gsm_margin_db": gsm["margin_db"], "gsm_product_dbm": gsm["product_dbm"],
                "nf_db": self.noise_figure_db(), "quad_iip3_dbm": 25.0, "worst_channel": "low"}


def stand_in_model():
    return types.SimpleNamespace(from_parameters=StandIn,
                                 fit_polynomial=lambda levels, orders: {"a1": 1.5 + 0j, "a3": -0.2j, "a5": 0j})


def test_figures_and_parameter_file(tmp_path, monkeypatch, capsys):
    params = {"f_lo": LO, "buffer": {"load_ohm": 200.0}, "quad": {"z_if": 250 - 45j},
              "transistors": {"gain_db": -0.5}}
    own = {"r_on_ohm": 9.7, "lo_phase_deg": 0.06}
    monkeypatch.setattr(model_bench, "model", stand_in_model)
    monkeypatch.setattr(model_bench, "parameters", lambda runner, celsius: (params, [], own))
    monkeypatch.setattr(model_bench, "Runner", lambda *args: None)
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
               "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    assert model_bench.main([], environ) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["gain_error_db"]) == pytest.approx(0.7)
    assert float(printed["iip3_dbm"]) == 13.0
    assert float(printed["gsm_margin_db"]) == 9.0
    assert float(printed["quad_iip3_dbm"]) == 25.0
    assert "worst_channel" not in printed
    written = json.loads((tmp_path / "model_parameters.json").read_text())
    assert written["buffer"]["a3"] == [0.0, -0.2]
    assert written["quad"]["z_if"] == [250.0, -45.0]


def test_the_band_option_reaches_the_runner(tmp_path, monkeypatch, capsys):
    bands = []
    params = {"buffer": {}, "transistors": {"gain_db": -0.5}}
    monkeypatch.setattr(model_bench, "model", stand_in_model)
    monkeypatch.setattr(model_bench, "parameters", lambda runner, celsius: (params, [], {}))
    monkeypatch.setattr(model_bench, "Runner", lambda *args: bands.append(args[-1]))
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
               "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    assert model_bench.main(["--band", "dcs1800"], environ) == 0
    assert model_bench.main([], environ) == 0
    assert bands == [model_bench.DCS1800, model_bench.GSM900]
    with pytest.raises(SystemExit) as stopped:
        model_bench.main(["--band", "unknown"], environ)
    assert stopped.value.code != 0


def test_a_model_figure_that_is_not_finite_fails(tmp_path, monkeypatch):
    params = {"buffer": {}, "transistors": {"gain_db": -0.5}}
    monkeypatch.setattr(model_bench, "model", stand_in_model)
    monkeypatch.setattr(model_bench, "parameters", lambda runner, celsius: (params, [], {}))
    monkeypatch.setattr(model_bench, "Runner", lambda *args: None)
    monkeypatch.setattr(StandIn, "noise_figure_db", lambda self: math.nan)
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
               "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    assert model_bench.main([], environ) == 1
