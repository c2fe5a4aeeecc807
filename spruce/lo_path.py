"""Post of the LO-path bench: skew, duty cycle, edges, extremes and overshoot at the quad gates, and LO power in the IF load."""

import argparse
import os
import sys

import numpy as np

from . import tones, waves


def crossings(time, volts, level, rising):
    """Times at which the waveform passes the level in one direction, by linear interpolation."""
    above = volts > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + share * (time[index + 1] - time[index])


def mean_offset(late, early, period):
    """Mean of each crossing in late less the crossing in early nearest to it.

    A crossing within a quarter period of the window's ends may have lost its partner to the cut, so
    only those with room for a partner on both sides are paired.
    """
    if len(late) == 0 or len(early) == 0:
        raise ValueError("a phase has no crossing in the window")
    late = late[(late >= early[0] - period / 4) & (late <= early[-1] + period / 4)]
    if len(late) == 0:
        raise ValueError("no crossing of one phase lies among the other's")
    offsets = np.array([t - early[np.argmin(np.abs(early - t))] for t in late])
    if np.any(np.abs(offsets) > period / 4):
        raise ValueError("the two phases are not complementary: a crossing has no partner within a quarter period")
    return float(np.mean(offsets))


def swing(volts):
    low, high = float(np.min(volts)), float(np.max(volts))
    if high - low < 1e-3:
        raise ValueError("a gate does not switch")
    return low, high


def edge_time(time, volts, rising):
    """Mean 10 to 90% time of the edges in one direction.

    A plateau that wobbles across the 90% level (supply dips, the input edge kicking through the gate-drain
    capacitance) crosses it more than once, so each edge runs from the last crossing of its start level to
    the first crossing of its end level.
    """
    low, high = swing(volts)
    first = crossings(time, volts, low + 0.1 * (high - low), rising)
    second = crossings(time, volts, low + 0.9 * (high - low), rising)
    if not rising:
        first, second = second, first
    spans = {}
    for end in second:
        starts = first[first < end]
        if len(starts) and (starts[-1] not in spans or end < spans[starts[-1]]):
            spans[starts[-1]] = end
    if not spans:
        raise ValueError("no whole edge in the window")
    return float(np.mean([end - start for start, end in spans.items()]))


def duty(time, volts):
    low, high = swing(volts)
    keep = whole_cycles(time, volts)
    step = np.gradient(time[keep])
    return float(np.sum(step * (volts[keep] > (low + high) / 2)) / np.sum(step))


def cycle_mean(time, values, frequency):
    """Mean over the whole LO cycles that fit in the record from its start."""
    cycles = int((time[-1] - time[0]) * frequency * (1 + 1e-9))
    if cycles < 1:
        raise ValueError("the record is shorter than one LO cycle")
    keep = time <= time[0] + cycles / frequency * (1 + 1e-9)
    return float(np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[0]))


def high_intervals(time, volts, level):
    """(rise, fall) times of the whole high intervals of a waveform about a level."""
    rises, falls = crossings(time, volts, level, True), crossings(time, volts, level, False)
    intervals = []
    for start in rises:
        later = falls[falls > start]
        if len(later):
            intervals.append((start, later[0]))
    return intervals


def high_middles(time, volts):
    """Mask of the samples in the middle half of each whole high interval.

    The guard of a quarter interval on either side leaves out the rising edge with its overshoot and the
    input edge's kick through the gate-drain capacitance that starts the falling edge.
    """
    keep = np.zeros(len(time), dtype=bool)
    for start, end in high_intervals(time, volts, sum(swing(volts)) / 2):
        quarter = (end - start) / 4
        keep |= (time >= start + quarter) & (time <= end - quarter)
    if not np.any(keep):
        raise ValueError("no whole high interval in the window")
    return keep


def whole_cycles(time, volts):
    """Mask of the samples from the first to the last rising half-swing crossing."""
    rises = crossings(time, volts, sum(swing(volts)) / 2, True)
    if len(rises) < 2:
        raise ValueError("fewer than two periods in the window")
    return (time >= rises[0]) & (time <= rises[-1])


def plateau(time, gate, supply):
    """Settled high level of a gate on its local supply.

    It is the supply's median over whole cycles plus the gate's median offset from the supply in the middle
    of its high intervals. The supply's ringing is symmetric about its median and drops out of the offset,
    and the edges with their kicks lie outside the middles, so neither moves the level.
    """
    middles = high_middles(time, gate)
    offset = float(np.median(gate[middles] - supply[middles]))
    if abs(offset) > 0.1 * np.ptp(gate):
        raise ValueError(f"the gate settles {offset:.3g} V away from its supply")
    return float(np.median(supply[whole_cycles(time, gate)])) + offset


def overshoot(time, lo_p, lo_n, supply):
    """The larger overshoot of the two phases, each gate's peak less its own plateau, and that plateau."""
    levels = [plateau(time, volts, supply) for volts in (lo_p, lo_n)]
    return max((float(volts.max()) - level, level) for volts, level in zip((lo_p, lo_n), levels))


DEAD_VOLTS = 1e-6


def balance(time, positive, negative, frequency):
    """Amplitude ratio in dB and phase difference in degrees of two outputs at the LO fundamental."""
    amplitudes = [tones.fit(time, volts, [frequency * k for k in range(1, 6)])[0][frequency] for volts in (positive, negative)]
    # a fit of a flat trace leaves about 1e-17 V, so a dead output is one under a microvolt
    if min(map(abs, amplitudes)) < DEAD_VOLTS:
        raise ValueError("a balun output carries no LO")
    ratio = amplitudes[0] / amplitudes[1]
    return 20 * np.log10(abs(ratio)), float(np.degrees(np.angle(ratio)) % 360)


def gate_timing(time, lo_p, lo_n, frequency):
    """Skew as the larger of the two mean offsets between opposite edges, with each phase's edges and duty."""
    period = 1 / frequency
    levels = [sum(swing(v)) / 2 for v in (lo_p, lo_n)]
    p_rise, p_fall = (crossings(time, lo_p, levels[0], rising) for rising in (True, False))
    n_rise, n_fall = (crossings(time, lo_n, levels[1], rising) for rising in (True, False))
    offsets = [mean_offset(p_rise, n_fall, period), mean_offset(p_fall, n_rise, period)]
    return {
        "skew_ps": 1e12 * max(map(abs, offsets)),
        "offset_rise_ps": 1e12 * offsets[0],
        "offset_fall_ps": 1e12 * offsets[1],
        "duty_p_pct": 100 * duty(time, lo_p),
        "duty_n_pct": 100 * duty(time, lo_n),
        "rise_p_ps": 1e12 * edge_time(time, lo_p, True),
        "fall_p_ps": 1e12 * edge_time(time, lo_p, False),
        "rise_n_ps": 1e12 * edge_time(time, lo_n, True),
        "fall_n_ps": 1e12 * edge_time(time, lo_n, False),
    }


def figures(time, lo_p, lo_n, if_volts, frequency, supply_amps=None, lo_dbm=0.0, if_ohms=200.0, lo_supply=None):
    """Figures at the quad gates and the IF load.

    supply_amps is the pair of vdda and vddlo currents, and lo_supply the local vddlo beside the gates.
    """
    amplitudes, _ = tones.fit(time, if_volts, [frequency * k for k in range(1, 8)])
    found = gate_timing(time, lo_p, lo_n, frequency)
    if supply_amps is not None:
        analog, lo = (1e3 * cycle_mean(time, amps, frequency) for amps in supply_amps)
        found |= {"idd_ma": analog + lo, "idd_a_ma": analog, "idd_lo_ma": lo}
    if lo_supply is not None:
        excess, level = overshoot(time, lo_p, lo_n, lo_supply)
        mean = cycle_mean(time, lo_supply, frequency)
        found |= {"lo_gate_plateau_v": level, "lo_overshoot_mv": 1e3 * excess,
                  "vddlo_mean_v": mean, "vddlo_peak_mv": 1e3 * (float(lo_supply.max()) - mean)}
    return found | {
        "isolation_db": lo_dbm - tones.dbm(amplitudes[frequency], if_ohms),
        "lo_gate_max_v": float(max(lo_p.max(), lo_n.max())),
        "lo_gate_min_v": float(min(lo_p.min(), lo_n.min())),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spruce.lo_path")
    parser.add_argument("--record", default="lo_path.data")
    parser.add_argument("--lo", type=float, default=745e6)
    parser.add_argument("--lo-dbm", type=float, default=None, help="default: $SIGNOFF_LO_DBM, else 0")
    parser.add_argument("--start", type=float, default=20e-9)
    parser.add_argument("--stop", type=float, default=40e-9)
    args = parser.parse_args(argv)

    def measure():
        names = ["time", "lop", "lon", "vif", "idda", "iddlo", "lobp", "lobn", "vlo"]
        part = waves.window(waves.read_table(waves.run_folder() / args.record, names), args.start, args.stop)
        lo_dbm = args.lo_dbm if args.lo_dbm is not None else float(os.environ.get("SIGNOFF_LO_DBM", "0"))
        found = figures(part["time"], part["lop"], part["lon"], part["vif"], args.lo, (part["idda"], part["iddlo"]), lo_dbm,
                        lo_supply=part["vlo"])
        found["balun_ratio_db"], found["balun_phase_deg"] = balance(part["time"], part["lobp"], part["lobn"], args.lo)
        return found

    return waves.report("spruce.lo_path", measure)


if __name__ == "__main__":
    sys.exit(main())
