"""Records with known content for the measurement tests."""

import math

import numpy as np


def volts_for(dbm, ohms):
    """Peak voltage of a sine that delivers this power into this resistance."""
    return math.sqrt(2 * ohms * 1e-3 * 10 ** (dbm / 10))


def tone_sum(time, tones, offset=0.0):
    """Sum of sines given as (frequency, dBm into ohms, ohms, phase in radians)."""
    signal = np.full_like(time, offset)
    for frequency, dbm, ohms, phase in tones:
        signal += volts_for(dbm, ohms) * np.cos(2 * math.pi * frequency * time + phase)
    return signal


def write_table(path, columns):
    names = list(columns)
    rows = np.stack([columns[name] for name in names], axis=1)
    with open(path, "w") as stream:
        stream.write(" ".join(f"{name:<15}" for name in names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value: .8e}" for value in row) + "\n")
