import math

import numpy as np
import pytest

from spruce import p1db
from spruce.waves import BadRecord

LEVELS = [-20, -10, -5, -2, 0, 2, 4, 6, 8, 10]


def cubic_curve(levels, gain_db=-3.0, k=0.02):
    """Gain of a cubic stage, G0 + 20 log |1 - k P|, with P the source power in mW."""
    return {level: gain_db + 20 * math.log10(abs(1 - k * 10 ** (level / 10))) for level in levels}


def cubic_p1db(k=0.02):
    return 10 * math.log10((1 - 10 ** (-1 / 20)) / k)


def write_runs(folder, curves):
    for corner, curve in curves.items():
        for level, gain in curve.items():
            run = folder / f"{corner}_f_rf_902500000.0_rf_dbm_{level:g}"
            run.mkdir(parents=True)
            (run / "post.log").write_text(f"gain_db = {gain:.6g}\n")


def test_cubic_stage_compresses_where_its_formula_says():
    fine = cubic_curve(np.arange(-20, 10.01, 0.25))
    gain, point = p1db.compression_point(fine.items())
    assert gain == pytest.approx(-3.0 + 20 * math.log10(1 - 0.02 * 0.01), abs=1e-6)
    assert point == pytest.approx(cubic_p1db(), abs=0.02)
    coarse = p1db.compression_point(cubic_curve(LEVELS).items())[1]
    assert coarse == pytest.approx(cubic_p1db(), abs=0.3)


def test_crossing_is_interpolated_between_levels():
    curve = {-20: -3.0, 0: -3.0, 2: -3.8, 4: -4.6, 6: -6.0}
    assert p1db.compression_point(curve.items()) == (-3.0, pytest.approx(2.5, abs=1e-9))
    assert p1db.compression_point(reversed(list(curve.items()))) == (-3.0, pytest.approx(2.5, abs=1e-9))
    assert p1db.compression_point(curve.items(), drop_db=2.0)[1] == pytest.approx(4 + 2 * 0.4 / 1.4, abs=1e-9)


def test_expansion_before_compression_counts_from_the_lowest_level():
    curve = {-20: -3.0, 0: -2.5, 2: -3.5, 4: -4.5}
    assert p1db.compression_point(curve.items())[1] == pytest.approx(3.0, abs=1e-9)


def test_a_curve_that_never_falls_1_db_fails():
    with pytest.raises(BadRecord, match="never falls"):
        p1db.compression_point({-20: -3.0, 0: -3.2, 10: -3.9}.items())


def test_least_p1db_in_either_order():
    assert p1db.least({"tt": (-2.8, 6.0), "ss_cold": (-3.5, 4.0)}) == "ss_cold"
    assert p1db.least({"tt": (-2.8, 4.0), "ss_cold": (-3.5, 6.0)}) == "tt"


def test_run_folders_give_each_corner_its_point(tmp_path, capsys):
    write_runs(tmp_path, {"tt": cubic_curve(LEVELS, -2.8, 0.015), "ss_cold": cubic_curve(LEVELS, -3.5, 0.04)})
    assert p1db.main([str(tmp_path), "--corner", "tt,ss_cold"]) == 0
    out = capsys.readouterr().out
    assert "| tt | -2.80 |" in out
    assert f"Least input P1dB {p1db.compression_point(cubic_curve(LEVELS, -3.5, 0.04).items())[1]:.2f} dBm at ss_cold" in out


def test_missing_level_corner_or_figure_fails(tmp_path):
    curve = cubic_curve(LEVELS)
    del curve[4]
    write_runs(tmp_path / "short", {"tt": curve})
    assert p1db.main([str(tmp_path / "short"), "--corner", "tt"]) == 1
    write_runs(tmp_path / "whole", {"tt": cubic_curve(LEVELS)})
    assert p1db.main([str(tmp_path / "whole"), "--corner", "tt"]) == 0
    assert p1db.main([str(tmp_path / "whole"), "--corner", "tt,ss_cold"]) == 1
    (tmp_path / "whole" / "tt_f_rf_902500000.0_rf_dbm_6" / "post.log").write_text("gain_db = -3.x\n")
    assert p1db.main([str(tmp_path / "whole"), "--corner", "tt"]) == 1
    assert p1db.main([str(tmp_path / "nowhere"), "--corner", "tt"]) == 1


def test_a_list_that_stops_short_of_compression_fails(tmp_path):
    write_runs(tmp_path, {"tt": cubic_curve(LEVELS, k=0.001)})
    assert p1db.main([str(tmp_path), "--corner", "tt"]) == 1


def test_values_csv_is_read_like_the_run_folders(tmp_path, capsys):
    curve = cubic_curve(LEVELS)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"function,tt f_rf=902500000.0 rf_dbm={level:g},{gain:.6g},dB,extracted" for level, gain in curve.items()]
    lines += [f"function_tt,tt f_rf=902500000.0 rf_dbm={level:g},{gain:.6g},dB,extracted" for level, gain in curve.items()]
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
    assert p1db.main([str(tmp_path / "values.csv"), "--corner", "tt"]) == 0
    assert f"{p1db.compression_point(curve.items())[1]:.2f} |" in capsys.readouterr().out
    lines[3] = lines[3].replace(f"{curve[-5]:.6g}", "n/a")
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
    assert p1db.main([str(tmp_path / "values.csv"), "--corner", "tt"]) == 1
