# ----------------------------------------------------------------------------
# test_fingers.py  -  merging of extracted MOS fingers
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from layout.fingers import NetlistError, main, merge, parse_device

CASES = Path(__file__).resolve().parent / "cases"


def devices(text):
    return [parse_device(line) for line in text.splitlines() if line[:1] in ("X", "x")]


def test_fingers_on_the_same_nets_become_one_device():
    merged = devices(merge((CASES / "fingers_extracted.spice").read_text()))
    pfets = [device for device in merged if device[2] == "sky130_fd_pr__pfet_01v8"]
    assert len(pfets) == 1
    name, pins, model, parameters = pfets[0]
    assert pins == ["tail", "tankp", "tankn", "tail"]
    assert float(parameters["w"]) == pytest.approx(15.0)
    assert parameters["nf"] == "2"
    assert parameters["l"] == "0.15"


def test_drain_and_source_keep_their_own_areas():
    # X0 has drain tankn and X1 drain tail; tail sorts first, so X0 is turned
    # round and its source area (2.0) joins X1's drain area (3.0)
    merged = devices(merge((CASES / "fingers_extracted.spice").read_text()))
    parameters = next(device[3] for device in merged if device[2].endswith("pfet_01v8"))
    assert float(parameters["ad"]) == pytest.approx(5.0)
    assert float(parameters["as"]) == pytest.approx(5.0)
    assert float(parameters["pd"]) == pytest.approx(17.0)
    assert float(parameters["ps"]) == pytest.approx(17.0)


def test_shorted_dummy_is_dropped_and_the_rest_kept():
    text = merge((CASES / "fingers_extracted.spice").read_text())
    assert "48.45" not in text
    assert "sky130_fd_pr__cap_mim_m3_1 l=4 w=4" in text
    assert "C0 tankp vss 1.5e-15" in text
    assert text.splitlines()[-1] == ".ends"
    nfets = [device for device in devices(text) if device[2].endswith("nfet_01v8_lvt")]
    assert len(nfets) == 1 and nfets[0][3]["nf"] == "1"


def test_long_rows_are_split_in_groups():
    fingers = "\n".join(
        f"X{index} d g s vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.25"
        for index in range(130))
    merged = devices(merge(f".subckt row d g s vdd\n{fingers}\n.ends\n"))
    assert [device[3]["nf"] for device in merged] == ["64", "64", "2"]
    assert sum(float(device[3]["w"]) for device in merged) == pytest.approx(1300)


def test_different_lengths_stay_apart():
    text = (".subckt two d g s b\n"
            "X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15\n"
            "X1 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.5\n"
            ".ends\n")
    assert len(devices(merge(text))) == 2


SCHEMATIC = """.subckt pair tankp tankn tail vss
xmp1 tankn tankp tail tail sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=2
xmn1 tankp tankn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2
.ends
"""


def test_fingers_take_the_schematic_name_where_they_match():
    merged = devices(merge((CASES / "fingers_extracted.spice").read_text(), SCHEMATIC))
    names = {device[0]: device for device in merged}
    assert "xmp1" in names
    assert names["xmp1"][3]["nf"] == "2"
    # xmn1 has two fingers in the schematic but one was drawn, so it keeps
    # a generated name rather than a wrong one
    assert "xmn1" not in names


def test_schematic_split_follows_its_finger_counts():
    fingers = "\n".join(
        f"X{index} d g vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.25"
        for index in range(12))
    schematic = (".subckt row d g vdd\n"
                 "xbig d g vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8\n"
                 "xsmall d g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4\n"
                 ".ends\n")
    merged = devices(merge(f".subckt row d g vdd\n{fingers}\n.ends\n", schematic))
    assert [(device[0], device[3]["nf"], device[3]["w"]) for device in merged] == [
        ("xbig", "8", "80"), ("xsmall", "4", "40")]


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        main(tmp_path / "none.spice", CASES / "fingers_extracted.spice", tmp_path / "out.spice")
    with pytest.raises(NetlistError, match="no netlist"):
        main(CASES / "fingers_extracted.spice", tmp_path / "none.spice", tmp_path / "out.spice")


def test_garbled_parameter_fails():
    text = ".subckt one d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1 l\n.ends\n"
    with pytest.raises(NetlistError, match="unreadable"):
        merge(text)


def test_missing_width_fails():
    text = ".subckt one d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 l=0.15 ad=1 as=1 pd=1 ps=1\n.ends\n"
    with pytest.raises(NetlistError, match="missing or unreadable"):
        merge(text)


def test_unterminated_subcircuit_fails():
    with pytest.raises(NetlistError, match="without .ends"):
        merge(".subckt one d g s b\nC0 d s 1f\n")


def test_empty_netlist_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        merge("* nothing here\n")
