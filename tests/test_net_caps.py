import pytest

from spruce import net_caps
from spruce.net_caps import BadNetlist

NETLIST = """* cell, extracted by Magic
.subckt cell a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 a vss 10f
Cw1 a b 2e-15
Cw2 b vss 1.2e-14
Cw3 c vss 0.5f
.ends cell
"""


def test_each_net_sums_every_capacitor_on_it():
    caps = net_caps.net_caps(NETLIST)
    assert caps["a"] == pytest.approx(12.0)
    assert caps["b"] == pytest.approx(14.0)
    assert caps["vss"] == pytest.approx(22.5)
    assert caps["c"] == pytest.approx(0.5)


def test_spread_is_the_same_in_either_order_and_catches_a_factor_of_two():
    caps = net_caps.net_caps(NETLIST)
    assert net_caps.pair_spread(caps, "a", "b")[2] == pytest.approx(100 * 2 / 13)
    assert net_caps.pair_spread(caps, "b", "a")[2] == pytest.approx(100 * 2 / 13)
    double = net_caps.net_caps(NETLIST.replace("Cw0 a vss 10f", "Cw0 a vss 22f"))
    assert net_caps.pair_spread(double, "a", "b")[2] > 50


def test_command_passes_within_and_fails_beyond(tmp_path, capsys):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    assert net_caps.main([str(path), "--pair", "a,b", "--within", "16"]) == 0
    assert "| a / b | 12.0 | 14.0 | 15.38 | 16 |" in capsys.readouterr().out
    assert net_caps.main([str(path), "--pair", "b,a", "--within", "15"]) == 1


@pytest.mark.parametrize("text", [
    NETLIST.replace("Cw1 a b 2e-15", "Cw1 a b two"),
    NETLIST.replace("Cw1 a b 2e-15", "Cw1 a b"),
    NETLIST.replace(".subckt cell a b vss\n", ""),
])
def test_garbled_netlist_fails(text):
    with pytest.raises(BadNetlist):
        net_caps.net_caps(text)


def test_missing_net_or_file_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    assert net_caps.main([str(path), "--pair", "a,d", "--within", "3"]) == 1
    assert net_caps.main([str(path), "--pair", "a", "--within", "3"]) == 1
    assert net_caps.main([str(tmp_path / "none.spice"), "--pair", "a,b", "--within", "3"]) == 1
