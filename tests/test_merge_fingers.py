import pytest

from spruce import merge_fingers
from spruce.merge_fingers import BadNetlist

HEAD = "* cell, extracted by Magic\n.subckt cell a b g vss\n"
FINGERS = [
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.7 ps=5.6 w=2.5 l=0.15",
    "X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15",
    "X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15",
    "X3 b g a vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.7 ps=5.6 w=2.5 l=0.15",
]
OTHERS = [
    "X4 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15",
    "X5 a g b vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=4.6 as=0.8 ps=4.6 w=5 l=0.15",
]
TAIL = "Cw0 a b 1.5e-15\n.ends cell\n"


def devices(lines):
    return [merge_fingers.parse_device(line) for line in lines]


def test_parallel_fingers_become_one_device_with_their_areas_on_each_net():
    merged = merge_fingers.merge(devices(FINGERS))
    assert len(merged) == 1
    device = merged[0]
    assert (device["drain"], device["source"], device["nf"], device["w"]) == ("a", "b", 4, 10.0)
    # net a faces X0 drain, X1 source, X2 drain, X3 source; net b the rest
    assert device["ad"] == pytest.approx(0.4 + 0.4 + 0.4 + 0.7)
    assert device["as"] == pytest.approx(0.7 + 0.4 + 0.4 + 0.4)
    assert device["pd"] == pytest.approx(2.8 * 3 + 5.6)


def test_order_of_fingers_moves_no_area():
    forward = merge_fingers.merge(devices(FINGERS))[0]
    backward = merge_fingers.merge(devices(FINGERS[::-1]))[0]
    area = lambda device: {device["drain"]: device["ad"], device["source"]: device["as"]}
    assert area(forward) == pytest.approx(area(backward))


def test_other_gate_or_width_stays_apart():
    merged = merge_fingers.merge(devices(FINGERS + OTHERS))
    assert sorted((device["gate"], device["w"], device["nf"]) for device in merged) == [
        ("b", 2.5, 1), ("g", 5.0, 1), ("g", 10.0, 4)]


def test_netlist_keeps_its_capacitors_and_ends():
    text, fingers, count = merge_fingers.rewrite(HEAD + "\n".join(FINGERS + OTHERS) + "\n" + TAIL)
    assert (fingers, count) == (6, 3)
    lines = text.splitlines()
    assert lines[1] == ".subckt cell a b g vss"
    assert "Cw0 a b 1.5e-15" in lines and lines[-1] == ".ends cell"
    assert "XM0 a g b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4" in text


def test_kit_capacitors_pass_through_unjoined():
    mim = ["X6 a g sky130_fd_pr__cap_mim_m3_1 w=5 l=5", "X7 a g sky130_fd_pr__cap_mim_m3_1 w=5 l=5"]
    text, fingers, count = merge_fingers.rewrite(HEAD + "\n".join(FINGERS + mim) + "\n" + TAIL)
    assert (fingers, count) == (4, 1)
    assert all(line in text.splitlines() for line in mim)
    assert text.splitlines()[-1] == ".ends cell"


def test_kit_resistors_and_diodes_pass_through_unjoined():
    passive = ["X6 a b vss sky130_fd_pr__res_high_po_0p35 l=40", "X7 a b vss sky130_fd_pr__res_high_po_0p35 l=40",
               "X8 a vss sky130_fd_pr__res_generic_po w=4 l=25", "X9 vss a sky130_fd_pr__diode_pw2nd_05v5 area=1 pj=4"]
    text, fingers, count = merge_fingers.rewrite(HEAD + "\n".join(FINGERS + passive) + "\n" + TAIL)
    assert (fingers, count) == (4, 1)
    assert all(line in text.splitlines() for line in passive)
    assert text.splitlines()[-1] == ".ends cell"


@pytest.mark.parametrize("line", [
    "X9 a b nokit_res w=1 l=5",
    "X9 a g b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 l=0.15",
    "X9 a g b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=two l=0.15",
    "X9 a g b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15 nf=2",
    "X9 a g b",
])
def test_garbled_device_fails(line):
    with pytest.raises(BadNetlist):
        merge_fingers.rewrite(HEAD + line + "\n" + TAIL)


def test_command_fails_on_a_cut_or_missing_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(HEAD + "\n".join(FINGERS))
    assert merge_fingers.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    source.write_text(HEAD + "\n".join(FINGERS) + "\n" + TAIL)
    assert merge_fingers.main([str(source), str(tmp_path / "out.spice")]) == 0
    assert "nf=4" in (tmp_path / "out.spice").read_text()
