# ----------------------------------------------------------------------------
# test_steady.py  -  per-cycle peaks, spread and the core current probe
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasureError
from measure.amplitude_steady import settled
from measure.steady import (cycle_peaks, peak_spread, peaks_within, probed_tail,
                            time_mean, worst)

STEP = 5e-12
F0 = 2.4e9


def grid(stop=100e-9):
    return np.arange(0, stop, STEP)


def tank(time, envelope):
    return envelope * np.sin(2 * np.pi * F0 * time)


# ----------------------------------------------------------------------------
# Peaks of each cycle
# ----------------------------------------------------------------------------
def test_peaks_of_a_steady_sine():
    time = grid(10e-9)
    times, peaks = cycle_peaks(time, tank(time, 0.8))
    assert len(peaks) == 22
    assert np.allclose(peaks, 0.8, rtol=1e-3)
    assert np.allclose(np.diff(times), 1 / F0, atol=STEP)


@pytest.mark.parametrize("step", [10e-12, 15e-12, 20e-12])
def test_peaks_between_samples(step):
    # the highest sample alone lies up to 1.1 % low at 20 ps
    time = np.arange(0, 20e-9, step) + 1.234e-12
    times, peaks = cycle_peaks(time, 0.8 * np.sin(2 * np.pi * F0 * time + 0.3))
    assert np.allclose(peaks, 0.8, rtol=2e-4)
    assert np.allclose(np.sin(2 * np.pi * F0 * times + 0.3), 1, atol=1e-6)


def test_peaks_follow_the_envelope():
    # each peak sits a quarter period after its rising crossing
    time = grid(20e-9)
    envelope = 0.5 + 10e6 * time
    times, peaks = cycle_peaks(time, tank(time, envelope))
    assert np.allclose(peaks, 0.5 + 10e6 * times, rtol=1e-3)


@pytest.mark.parametrize("level", [0.0, 0.3])
def test_no_whole_cycle_fails(level):
    time = grid(10e-9)
    with pytest.raises(MeasureError, match="whole cycle"):
        cycle_peaks(time, np.full(time.size, level))


def test_one_cycle_is_not_enough():
    time = grid(0.6e-9)
    with pytest.raises(MeasureError, match="whole cycle"):
        cycle_peaks(time, tank(time, 0.8))


def test_garbled_samples_fail():
    time = grid(10e-9)
    signal = tank(time, 0.8)
    signal[100] = np.nan
    with pytest.raises(MeasureError, match="not a number"):
        cycle_peaks(time, signal)
    with pytest.raises(MeasureError, match="same length"):
        cycle_peaks(time, signal[:-1])


# ----------------------------------------------------------------------------
# Spread
# ----------------------------------------------------------------------------
def test_spread_by_hand():
    # mean 1.0, the largest deviation 0.03
    assert peak_spread([0.98, 1.03, 0.99, 1.0]) == pytest.approx(3.0)


@pytest.mark.parametrize("peaks", [[1.06, 1.0, 0.98, 0.96], [0.96, 0.98, 1.0, 1.06],
                                   [1.0, 1.06, 0.96, 0.98]])
def test_spread_takes_the_largest_deviation_anywhere(peaks):
    # mean 1.0: +6 % beats -4 % wherever it stands
    assert peak_spread(peaks) == pytest.approx(6.0)


def test_spread_counts_a_dip_as_a_bump():
    # both have a mean of 1.0 and one peak 0.06 from it
    assert peak_spread([1.02, 1.02, 1.02, 0.94]) == pytest.approx(6.0)
    assert peak_spread([0.98, 0.98, 0.98, 1.06]) == pytest.approx(6.0)


def test_spread_is_relative_to_the_mean():
    # the same deviation on half the amplitude is twice the spread
    assert peak_spread([0.49, 0.51]) == pytest.approx(2 * peak_spread([0.99, 1.01]))
    assert peak_spread([0.49, 0.51]) == pytest.approx(2.0)


@pytest.mark.parametrize("peaks", [[], [1.0], [1.0, np.nan], [-1.0, -0.9]])
def test_spread_refuses_bad_peaks(peaks):
    with pytest.raises(MeasureError):
        peak_spread(peaks)


def test_squegging_envelope_is_caught():
    # a 20 ns cycle of +-5 % on 0.7 V, two whole cycles in the window
    time = grid()
    envelope = 0.7 * (1 + 0.05 * np.sin(2 * np.pi * time / 20e-9))
    times, peaks = cycle_peaks(time, tank(time, envelope))
    spread = peak_spread(peaks_within(times, peaks, 50e-9, 90e-9))
    assert spread == pytest.approx(5.0, abs=0.1)


def test_window_keeps_its_own_peaks():
    times = np.array([1, 2, 3, 4, 5]) * 1e-9
    peaks = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
    assert peaks_within(times, peaks, 2e-9, 4e-9).tolist() == [0.2, 0.3, 0.4]
    with pytest.raises(MeasureError, match="fewer than two"):
        peaks_within(times, peaks, 4.5e-9, 6e-9)
    with pytest.raises(MeasureError, match="ends before"):
        peaks_within(times, peaks, 4e-9, 2e-9)


# ----------------------------------------------------------------------------
# Means and the worst figure
# ----------------------------------------------------------------------------
def test_time_mean_weights_uneven_steps():
    # 1 for the first 3 ns, 3 for the last 1 ns: a plain sample mean gives 2
    time = np.array([0.0, 3e-9, 3e-9 + 1e-15, 3.5e-9, 4e-9])
    values = np.array([1.0, 1.0, 3.0, 3.0, 3.0])
    assert time_mean(time, values, 0.0, 4e-9) == pytest.approx(1.5, rel=1e-5)


def test_time_mean_interpolates_at_the_edges():
    time = np.array([0.0, 10e-9])
    values = np.array([0.0, 10.0])
    assert time_mean(time, values, 2e-9, 4e-9) == pytest.approx(3.0)


def test_time_mean_outside_the_run_fails():
    with pytest.raises(MeasureError, match="outside"):
        time_mean(np.array([0.0, 1e-9]), np.array([1.0, 1.0]), 0.0, 2e-9)


def test_worst_in_both_orders():
    assert worst({"040": 3.5, "130": 0.2}) == ("040", 3.5)
    assert worst({"130": 0.2, "040": 3.5}) == ("040", 3.5)
    assert worst({"055": 0.4, "100": 0.1, "130": 0.9}) == ("130", 0.9)


@pytest.mark.parametrize("figures", [{}, {"040": np.nan}])
def test_worst_refuses_bad_input(figures):
    with pytest.raises(MeasureError):
        worst(figures)


# ----------------------------------------------------------------------------
# Settled figures of a run
# ----------------------------------------------------------------------------
def test_settled_figures_of_a_steady_run():
    time = grid()
    current = np.where(time < 50e-9, 2e-3, 1e-3)
    core, amplitude, spread = settled(time, tank(time, 0.6), current, 50e-9, 100e-9 - STEP)
    assert core == pytest.approx(1e-3, rel=1e-6)
    assert amplitude == pytest.approx(0.6, rel=1e-3)
    assert spread < 0.1


def test_a_stopped_tank_is_a_whole_miss():
    time = grid()
    core, amplitude, spread = settled(time, tank(time, 1e-3), np.full(time.size, 1e-3),
                                      50e-9, 99e-9)
    assert amplitude == 0.0
    assert spread == 100.0


# ----------------------------------------------------------------------------
# Probe in the core's tail lead
# ----------------------------------------------------------------------------
TOP = """.subckt sullcvco vdd vss iref en
xcoil   tankp tankn vss                                      sullcvco_coil
xcore   tankp tankn tail vss                                 sullcvco_core
xtail   vdd vss iref en tail vbh vbn                         sullcvco_tail
.ends sullcvco
"""


def test_probe_goes_between_the_tail_node_and_the_core():
    text = probed_tail(TOP)
    assert "xcore   tankp tankn coretail vss" in text
    assert "vcoretail tail coretail 0" in text
    assert "xtail   vdd vss iref en tail vbh vbn" in text


@pytest.mark.parametrize("text", [TOP.replace("xcore", "* xcore"),
                                  TOP + TOP.split("\n")[2] + "\n"])
def test_probe_needs_one_core(text):
    with pytest.raises(MeasureError, match="single xcore"):
        probed_tail(text)
