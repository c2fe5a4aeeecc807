"""Tone amplitudes by a least-squares fit of sines at known frequencies."""

import itertools
import math

import numpy as np


def mixing_frequencies(rf, lo, rf_order=3, lo_order=3, highest=4e9):
    """Every |a f1 + b f2 + ... + c f_lo| up to the given orders, below highest, without 0 and repeats.

    Higher LO orders put products half a bin beside the IM3 tones (4 f_lo - 3 f2 sits 10 MHz from 2 f2 - f1 - f_lo),
    which the 50 ns window cannot separate, so the default stops at the third LO harmonic.
    """
    found = set()
    for weights in itertools.product(range(-rf_order, rf_order + 1), repeat=len(rf)):
        if sum(map(abs, weights)) > rf_order:
            continue
        for c in range(-lo_order, lo_order + 1):
            frequency = abs(sum(w * f for w, f in zip(weights, rf)) + c * lo)
            if 1.0 < frequency <= highest:
                found.add(round(frequency, 3))
    return sorted(found)


def fit(time, signal, frequencies):
    """{frequency: complex peak amplitude} and the rms residual, fitting DC and a sine at each frequency."""
    frequencies = sorted(set(frequencies))
    if len(time) < 2 * len(frequencies) + 2:
        raise ValueError(f"{len(time)} samples cannot fit {len(frequencies)} tones")
    span = time - time[0]
    columns = [np.ones_like(span)]
    for frequency in frequencies:
        phase = 2 * math.pi * frequency * span
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.stack(columns, axis=1)
    solution, _, rank, _ = np.linalg.lstsq(basis, signal, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("the tone frequencies cannot be told apart over this window")
    residual = float(np.sqrt(np.mean((signal - basis @ solution) ** 2)))
    amplitudes = {f: complex(solution[1 + 2 * i], -solution[2 + 2 * i]) for i, f in enumerate(frequencies)}
    return amplitudes, residual


def dbm(peak_volts, ohms):
    """Power of a sine of this peak voltage across this resistance."""
    power = abs(peak_volts) ** 2 / (2 * ohms)
    return 10 * math.log10(power / 1e-3) if power > 0 else -math.inf


def nearest(amplitudes, frequency):
    """The fitted amplitude at the listed frequency closest to the one asked for."""
    key = min(amplitudes, key=lambda f: abs(f - frequency))
    if abs(key - frequency) > 1e3:
        raise KeyError(f"{frequency:g} Hz was not fitted")
    return amplitudes[key]
