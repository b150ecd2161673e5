# ----------------------------------------------------------------------------
# test_model_spice.py  -  block-simulation helpers of the model
# ----------------------------------------------------------------------------
import pytest

from model import spice


def test_harness_sets_parameters_and_drops_the_cell_include():
    text = spice.harness({"vsup": "{vdd}", "code": 8, "vt": 0.7})
    lines = text.splitlines()
    assert lines[0] == ".param vsup={vdd} code=8 vt=0.7"
    assert not any(line.lower().startswith(".include") for line in lines)
    assert any(line.startswith("xdut ") for line in lines)
    assert any(line.startswith("ikick ") for line in lines)


def test_harness_replaces_an_element():
    kick = "ikick xdut.tankp xdut.tankn pulse(0 20u 0.1n 50p 50p 200p 1)"
    text = spice.harness({"vsup": 1.8}, replace={"ikick": kick})
    kicks = [line for line in text.splitlines() if line.startswith("ikick")]
    assert kicks == [kick]


def test_harness_refuses_an_unknown_element():
    with pytest.raises(spice.SimulationError, match="vnone"):
        spice.harness({"vsup": 1.8}, replace={"vnone": "vnone a 0 1"})


def test_printed_reads_the_last_value():
    log = "x = 1\nf_ghz = 2.4\nf_ghz = 2.5\n"
    assert spice.printed(log, ["f_ghz"]) == {"f_ghz": 2.5}


@pytest.mark.parametrize("log", ["y = 1\n", "f_ghz = nan?\n"])
def test_printed_fails_on_a_missing_or_garbled_value(log):
    with pytest.raises(spice.SimulationError):
        spice.printed(log, ["f_ghz"])


def test_environment_must_be_complete(tmp_path):
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER"):
        spice.from_environment({"SIGNOFF_NETLIST": "x"})


def setup_with_header(folder, text):
    header = folder / "header.spice"
    header.write_text(text)
    netlist = folder / "cells.spice"
    netlist.write_text("* cells\n")
    return spice.from_environment({
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_CORNER": "tt",
        "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"})


def test_nominal_header_switches_mismatch_off(tmp_path):
    setup = setup_with_header(tmp_path, "* tt sample 3\n.param MC_MM_SWITCH=1\n.option seed=3\n")
    text = spice.nominal_header(setup).read_text()
    assert ".param MC_MM_SWITCH=0" in text
    assert "MC_MM_SWITCH=1" not in text


def test_nominal_header_needs_exactly_one_switch(tmp_path):
    setup = setup_with_header(tmp_path, "* no switch\n")
    with pytest.raises(spice.SimulationError):
        spice.nominal_header(setup)
