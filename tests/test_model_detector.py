# ----------------------------------------------------------------------------
# test_model_detector.py  -  follower law, inversion and tables
# ----------------------------------------------------------------------------
import numpy as np
import pytest
from scipy.special import i0

from model import check_detector, detector
from model.detector import Detector, DetectorError

# ----------------------------------------------------------------------------
# Laws with known answers
# ----------------------------------------------------------------------------
SLOPE = 0.035       # n kT/q of an exponential follower, V
SATURATION = 1e-9   # A
SINK = 100e-6       # A
BIAS = 1.2          # V
COUPLING = 0.8

K = 1e-3            # square-law follower, A/V^2
THRESHOLD = 0.5     # V


def exponential(gate, source):
    return SATURATION * np.exp((gate - source) / SLOPE)


def square(gate, source):
    overdrive = np.maximum(gate - source - THRESHOLD, 0.0)
    return K * overdrive ** 2


def exponential_detector(coupling=COUPLING):
    return Detector(follower=exponential,
                    sink=lambda source, scale: SINK * scale,
                    gate_bias=lambda scale: BIAS,
                    coupling=coupling,
                    source_limits=(0.0, 2.0),
                    gate_limit=2.5)


def test_square_law_average_by_hand():
    # both followers conduct over the whole cycle: 2K(V^2 + a^2/2)
    overdrive = BIAS - 0.3 - THRESHOLD
    expected = 2 * K * (overdrive ** 2 + 0.1 ** 2 / 2)
    assert detector.average_current(square, BIAS, 0.1, 0.3) == pytest.approx(expected, rel=1e-9)


def test_square_law_source_by_hand():
    # V^2 + a^2/2 = I/(2K), with a = coupling A / 2
    model = Detector(follower=square, sink=lambda source, scale: SINK,
                     gate_bias=lambda scale: BIAS, coupling=COUPLING,
                     source_limits=(0.0, 1.5), gate_limit=2.5)
    amplitude = 0.3
    swing = COUPLING * amplitude / 2
    overdrive = np.sqrt(SINK / (2 * K) - swing ** 2 / 2)
    assert model.source(amplitude) == pytest.approx(BIAS - THRESHOLD - overdrive, abs=1e-6)
    expected = np.sqrt(SINK / (2 * K)) - overdrive
    assert model.difference(amplitude) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("amplitude", [0.5, 0.75, 1.0, 1.2])
def test_exponential_law_by_hand(amplitude):
    # 2 Is exp((Vg - S)/s) I0(a/s) = I, so det - ref = s ln I0(a/s)
    model = exponential_detector()
    swing = COUPLING * amplitude / 2
    expected = SLOPE * np.log(i0(swing / SLOPE))
    assert model.difference(amplitude) == pytest.approx(expected, abs=2e-6)


def test_difference_follows_coupling():
    # half the coupling is half the swing, not the same reading
    full = exponential_detector().difference(1.0)
    half = exponential_detector(COUPLING / 2).difference(1.0)
    assert half == pytest.approx(SLOPE * np.log(i0(COUPLING / 4 / SLOPE)), abs=2e-6)
    assert half < 0.6 * full


def test_sink_scale_moves_both_levels():
    model = exponential_detector()
    shift = model.source(0.0, 0.5) - model.source(0.0, 1.0)
    assert shift == pytest.approx(SLOPE * np.log(2), abs=1e-6)


# ----------------------------------------------------------------------------
# Inversion
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("amplitude", [0.05, 0.5, 0.9, 1.2, 1.6])
def test_inversion_round_trip(amplitude):
    model = exponential_detector()
    assert model.amplitude(model.difference(amplitude)) == pytest.approx(amplitude, abs=1e-5)


def test_inversion_at_or_below_zero_is_no_amplitude():
    model = exponential_detector()
    assert model.amplitude(0.0) == 0.0
    assert model.amplitude(-0.02) == 0.0


def test_inversion_refuses_reading_above_table():
    with pytest.raises(DetectorError):
        exponential_detector().amplitude(5.0)


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_inversion_refuses_non_number(value):
    with pytest.raises(DetectorError):
        exponential_detector().amplitude(value)


def test_source_refuses_negative_amplitude():
    with pytest.raises(DetectorError):
        exponential_detector().source(-0.1)


def test_source_refuses_unbalanced_currents():
    model = exponential_detector()
    model.sink = lambda source, scale: 0.0
    with pytest.raises(DetectorError):
        model.source(0.5)


# ----------------------------------------------------------------------------
# Tables and netlist
# ----------------------------------------------------------------------------
def test_wrdata_pairs(tmp_path):
    path = tmp_path / "bias.dat"
    path.write_text(" 1.0e-5  1.10  1.0e-5  1.11\n 2.0e-5  1.20  2.0e-5  1.21\n")
    values = detector.read_wrdata(path, 2)
    assert values.tolist() == [[1.10, 1.11], [1.20, 1.21]]


@pytest.mark.parametrize("text", ["", "1.0 2.0 3.0\n", "1.0 nan\n", "1.0 x\n"])
def test_wrdata_garbled(tmp_path, text):
    path = tmp_path / "table.dat"
    path.write_text(text)
    with pytest.raises(DetectorError):
        detector.read_wrdata(path, 1)


def test_wrdata_missing(tmp_path):
    with pytest.raises(DetectorError):
        detector.read_wrdata(tmp_path / "absent.dat", 1)


def test_grid_order_and_size():
    # ngspice steps the first source inside the second
    first, second = np.arange(3), np.arange(2)
    values = np.array([0, 1, 2, 10, 11, 12], dtype=float)
    table = detector.grid(values, first, second, "t")
    assert table[2, 1] == 12 and table[1, 0] == 1
    with pytest.raises(DetectorError):
        detector.grid(values[:5], first, second, "t")


NETLIST = """* cells
.subckt sullcvco_detector tankp tankn det ref vbh vbn vdd vss
xmfp vdd gp src vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=2.32
xmr vdd gr rsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
.ends sullcvco_detector
"""


def test_device_copied_on_new_nodes(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    body = detector.subcircuit(path, "sullcvco_detector")
    line = detector.device(body, "xmfp", ["d", "g", "s", "0"], "xcopy")
    assert line == "xcopy d g s 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32"


def test_device_or_cell_missing(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    with pytest.raises(DetectorError):
        detector.device(detector.subcircuit(path, "sullcvco_detector"), "xmsd",
                        ["d", "g", "s", "0"], "xcopy")
    with pytest.raises(DetectorError):
        detector.subcircuit(path, "sullcvco_tail")
    path.write_text(NETLIST.replace(".ends sullcvco_detector", ""))
    with pytest.raises(DetectorError):
        detector.subcircuit(path, "sullcvco_detector")


# ----------------------------------------------------------------------------
# Worst error of the check
# ----------------------------------------------------------------------------
def test_worst_error_in_both_orders():
    # 5 % low at the first point, 12 % high at the second
    model = [0.475, 1.12]
    transistor = [0.5, 1.0]
    assert check_detector.worst_error(model, transistor) == pytest.approx(12.0)
    assert check_detector.worst_error(model[::-1], transistor[::-1]) == pytest.approx(12.0)
    assert check_detector.worst_error([0.56, 0.95], transistor) == pytest.approx(12.0)


def test_worst_error_is_relative_to_the_transistor():
    # 0.1 V off at 0.5 V is 20 %, not 16.7 % of the model's 0.6 V
    assert check_detector.worst_error([0.6], [0.5]) == pytest.approx(20.0)


@pytest.mark.parametrize("model, transistor", [([], []), ([1.0], [1.0, 0.5]),
                                               ([np.nan], [1.0]), ([1.0], [0.0])])
def test_worst_error_refuses_bad_input(model, transistor):
    with pytest.raises(check_detector.CheckError):
        check_detector.worst_error(model, transistor)


# ----------------------------------------------------------------------------
# Points of the whole-IP run
# ----------------------------------------------------------------------------
POINTS = [(1.0, 300.0, 40), (1.3, None, 30), (0.5, None, 35)]


def test_point_ends_add_up_from_the_nominal_start():
    ends = check_detector.point_ends(POINTS)
    assert ends == pytest.approx([40e-9, 80e-9, 110e-9, 145e-9], abs=1e-15)


def test_point_held_too_briefly_fails():
    with pytest.raises(check_detector.CheckError, match="held"):
        check_detector.point_ends([(1.0, None, 40), (0.5, None, 10)])


def test_deck_steps_the_tail_current_and_the_load():
    deck = check_detector.run_deck("/ip.spice", POINTS)
    assert deck.count("stop when time") == deck.count("resume") == 3
    assert "let drawn = 0 * inom" in deck
    assert "let drawn = -0.3 * inom" in deck
    assert "let drawn = 0.5 * inom" in deck
    assert "alter rshunt = 300" in deck
    assert deck.count("alter rshunt = 1e+12") == 2
    assert "tran 20p 1.45e-07 0 20p" in deck


def test_deck_without_a_load_has_no_resistor():
    deck = check_detector.run_deck("/ip.spice", [(1.3, None, 40), (0.5, None, 40)])
    assert "rshunt" not in deck


def detector_run(stop=100e-9, amplitude=0.8, offset=0.1, step=5e-12):
    time = np.arange(0, stop + step / 2, step)
    ref = 0.35 + 0.01 * time / stop
    return {"time": time, "vd": amplitude * np.sin(2 * np.pi * 2.4e9 * time),
            "det_out": ref + offset, "ref_out": ref, "icore": np.full(time.size, 0.8e-3)}


def test_readings_of_a_settled_point():
    found = check_detector.readings(detector_run(), 1.6e-3, 100e-9)
    assert found["amplitude"] == pytest.approx(0.8, rel=1e-3)
    assert found["spread"] < 0.1
    assert found["delta"] == pytest.approx(0.1, abs=1e-9)
    assert found["drift"] == pytest.approx(0.0, abs=1e-9)
    assert found["share"] == pytest.approx(0.5)


def test_readings_show_a_drifting_output():
    # det minus ref rising by 1 mV/ns reads 5 mV above the window before
    columns = detector_run()
    columns["det_out"] = columns["det_out"] + 1e6 * columns["time"]
    found = check_detector.readings(columns, 1.6e-3, 100e-9)
    assert found["drift"] == pytest.approx(5e-3, rel=1e-6)
    assert found["delta"] == pytest.approx(0.1 + 97.5e-3, rel=1e-6)


def test_readings_after_the_run_fail():
    with pytest.raises(check_detector.MeasureError):
        check_detector.readings(detector_run(), 1.6e-3, 120e-9)
