import pytest

from spruce import crossings
from spruce.waves import BadRecord

CORNERS = ["tt", "ss_cold", "ff_cold_high", "ff_cold_high_low_vdd"]

ROWS = {
    "two_tone.iip3_dbm": [{"min": 10.0, "unit": "dBm"}],
    "lo_path.skew_ps": [{"max": 15.0, "unit": "ps"}],
    "startup.ratio": [{"min": 0.98, "max": 1.02}],
}


def write_run(folder, figures, log="post.log"):
    folder.mkdir(parents=True)
    (folder / log).write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_figure_lines_of_ngspice_and_posts():
    text = "Circuit: bench\nbalun_cg_ma = 1.5181213171e+00\nskew_ps = 2.6236\nv(a) = 3\nratio = -.5\nnote = high\n"
    assert crossings.read_figures(text) == {"balun_cg_ma": 1.5181213171, "skew_ps": 2.6236, "ratio": -0.5}


def test_folder_goes_to_the_longest_corner_name():
    assert crossings.corner_of("ff_cold_high_low_vdd_sample_3", CORNERS) == "ff_cold_high_low_vdd"
    assert crossings.corner_of("ff_cold_high_sample_3", CORNERS) == "ff_cold_high"
    assert crossings.corner_of("ss_cold_ramp_1e-08", CORNERS) == "ss_cold"
    with pytest.raises(BadRecord):
        crossings.corner_of("ss_hot", CORNERS)


def test_worst_in_both_orders():
    assert crossings.worst([12.0, 10.5], "min") == crossings.worst([10.5, 12.0], "min") == 10.5
    assert crossings.worst([3.0, 9.0], "max") == crossings.worst([9.0, 3.0], "max") == 9.0
    assert crossings.worst([0.99, 1.01], "range") == (0.99, 1.01)


def test_judged_against_the_rows_and_their_guard():
    assert crossings.judge(9.9, ROWS["two_tone.iip3_dbm"]) == "miss"
    assert crossings.judge(10.4, ROWS["two_tone.iip3_dbm"]) == "near"
    assert crossings.judge(10.6, ROWS["two_tone.iip3_dbm"]) == ""
    assert crossings.judge(15.5, ROWS["lo_path.skew_ps"]) == "miss"
    assert crossings.judge(14.2, ROWS["lo_path.skew_ps"]) == "near"
    assert crossings.judge(7.0, ROWS["lo_path.skew_ps"]) == ""
    assert crossings.judge((0.99, 1.0), ROWS["startup.ratio"]) == ""
    assert crossings.judge((0.984, 1.0), ROWS["startup.ratio"]) == "near"
    assert crossings.judge((0.99, 1.03), ROWS["startup.ratio"]) == "miss"


def test_table_takes_the_worst_sample(tmp_path):
    runs = tmp_path / "lo_path" / "spec" / "lo_path"
    base = {name: 1.0 for name, _ in crossings.FIGURES["lo_path"]}
    write_run(runs / "ss_cold", base | {"skew_ps": 3.0})
    write_run(runs / "ss_cold_sample_1", base | {"skew_ps": 16.0})
    write_run(runs / "ss_cold_sample_2", base | {"skew_ps": 5.0})
    write_run(runs / "tt", base | {"skew_ps": 2.0})
    collected = crossings.collect(runs, "lo_path", CORNERS)
    text, flagged = crossings.table("lo_path", collected, ROWS, CORNERS)
    assert "| tt | 2 |" in text
    assert "| ss_cold | **16** miss |" in text
    assert flagged == [("ss_cold", "lo_path.skew_ps", "miss")]


def test_missing_figure_or_folder_fails(tmp_path):
    runs = tmp_path / "two_tone" / "spec" / "two_tone"
    write_run(runs / "tt", {"iip3_dbm": 12.0, "gain_db": -3.0})
    with pytest.raises(BadRecord, match="no figure"):
        crossings.collect(runs, "two_tone", CORNERS)
    with pytest.raises(BadRecord, match="no runs"):
        crossings.collect(tmp_path / "absent", "two_tone", CORNERS)


def test_command_fails_on_a_garbled_log(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "x"\nfigure = "function.gain_db"\nmin = -5.0\nunit = "dB"\n')
    config = tmp_path / "config.toml"
    config.write_text("")
    runs = tmp_path / "function" / "spec" / "function" / "tt_f_rf_902500000.0"
    runs.mkdir(parents=True)
    (runs / "post.log").write_text("gain_db = nan-ish\n")
    arguments = [str(tmp_path), "--limits", str(limits), "--project", str(config), "--config", str(config),
                 "--bench", "function"]
    assert crossings.main(arguments) == 1
    (runs / "post.log").write_text("gain_db = -4.7\n")
    assert crossings.main(arguments) == 0
    assert "| tt | -4.7 near |" in capsys.readouterr().out


def test_rows_of_the_project_are_judged_beside_the_specification(tmp_path):
    locked = tmp_path / "limits.toml"
    locked.write_text('[[spec]]\nname = "iip3"\nfigure = "two_tone.iip3_dbm"\nmin = 10.0\nunit = "dBm"\n'
                      '[[spec]]\nname = "supply"\nfigure = "lo_path.idd_ma"\nmax = 30.0\ncorners = ["tt"]\n')
    project = tmp_path / "project.toml"
    project.write_text('[[spec]]\nname = "iip3_margin"\nfigure = "two_tone.iip3_dbm"\nmin = 13.5\nunit = "dBm"\n')
    rows = crossings.limits(locked, project)
    assert [row["min"] for row in rows["two_tone.iip3_dbm"]] == [10.0, 13.5]
    assert "lo_path.idd_ma" not in rows
    assert crossings.judge(12.0, rows["two_tone.iip3_dbm"]) == "miss"
    assert crossings.judge(13.8, rows["two_tone.iip3_dbm"]) == "near"
    assert crossings.judge(12.0, crossings.limits(locked)["two_tone.iip3_dbm"]) == ""
