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


def square(time, period, rise_at, fall_at, edge, low=0.0, high=1.8):
    """A periodic trapezoid through half swing at rise_at going up and at fall_at going down."""
    phase = (time - rise_at) % period
    high_for = (fall_at - rise_at) % period
    level = np.select(
        [phase < edge / 2, phase < high_for - edge / 2, phase < high_for + edge / 2, phase > period - edge / 2],
        [0.5 + phase / edge, 1.0, 0.5 - (phase - high_for) / edge, 0.5 + (phase - period) / edge],
        0.0)
    return low + (high - low) * level


def lo_phases(time, period, rise_offset, fall_offset, duty=0.5, edge=50e-12):
    """lo_p rises rise_offset after lo_n falls, and falls fall_offset after lo_n rises."""
    lo_p = square(time, period, 0.1e-9, 0.1e-9 + duty * period, edge)
    lo_n = square(time, period, 0.1e-9 + duty * period - fall_offset, 0.1e-9 - rise_offset, edge)
    return lo_p, lo_n
