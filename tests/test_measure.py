# ----------------------------------------------------------------------------
# test_measure.py  -  frequency measurements on synthetic waveforms
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import (MeasureError, mean_frequency, read_columns,
                     rising_crossings, window_frequency)
from measure.supply_step import main, step_figures

STEP = 5e-12
F0 = 2.4e9


def supply_wave(time, base=1.8, step=-0.1, first=70e-9, level=10e-9, edge=200e-12):
    """Supply alternating between base and base + step every level from
    first, with linear edges."""
    since = time - first
    phase = np.mod(since, 2 * level)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - level) / edge, 0, 1)
    share = np.where(since < 0, 0.0, rising - falling)
    return base + step * share


def tank_wave(time, frequency):
    """Sine whose instantaneous frequency follows the given samples."""
    phase = np.concatenate(([0.0], np.cumsum(frequency[:-1]) * STEP))
    return 0.6 * np.sin(2 * np.pi * phase + 0.3)


def grid(stop=150e-9):
    return np.arange(0, stop, STEP)


# ----------------------------------------------------------------------------
# Crossings and windowed frequency
# ----------------------------------------------------------------------------
def test_crossings_of_a_sine_give_its_period():
    time = grid(20e-9)
    crossings = rising_crossings(time, tank_wave(time, np.full(time.size, F0)))
    assert np.allclose(np.diff(crossings), 1 / F0, rtol=1e-4)


def test_mean_frequency_counts_fractional_cycles():
    time = grid(20e-9)
    crossings = rising_crossings(time, tank_wave(time, np.full(time.size, F0)))
    assert mean_frequency(crossings, 3.1e-9, 4.35e-9) == pytest.approx(F0, rel=1e-4)


def test_window_frequency_follows_a_step():
    time = grid(40e-9)
    frequency = np.where(time < 20e-9, F0, F0 + 10e6)
    crossings = rising_crossings(time, tank_wave(time, frequency))
    before, after = window_frequency(crossings, [10e-9, 30e-9], 1e-9)
    assert before == pytest.approx(F0, abs=0.05e6)
    assert after == pytest.approx(F0 + 10e6, abs=0.05e6)


def test_window_outside_the_counted_cycles_fails():
    time = grid(10e-9)
    crossings = rising_crossings(time, tank_wave(time, np.full(time.size, F0)))
    with pytest.raises(MeasureError):
        window_frequency(crossings, [9.9e-9], 1e-9)
    with pytest.raises(MeasureError):
        mean_frequency(crossings, 5e-9, 4e-9)


# ----------------------------------------------------------------------------
# Supply-step figures
# ----------------------------------------------------------------------------
def test_frequency_rising_on_a_falling_supply():
    time = grid()
    supply = supply_wave(time)
    stepped = (supply - 1.8) / -0.1 > 0.5
    figures = step_figures(time, tank_wave(time, F0 + 5e6 * stepped), supply)
    assert figures["edges"] == 8
    assert figures["step_mv"] == pytest.approx(-100, abs=0.01)
    assert figures["f_settled_ghz"] == pytest.approx(2.4, abs=1e-5)
    assert figures["peak_mhz"] == pytest.approx(5.0, abs=0.05)
    assert figures["mhz_per_v"] == pytest.approx(50, abs=0.5)
    assert figures["levels_mhz_per_v"] == pytest.approx(-50, abs=0.5)


def test_frequency_falling_on_a_rising_supply():
    time = grid()
    supply = supply_wave(time, base=1.62, step=0.1)
    stepped = (supply - 1.62) / 0.1 > 0.5
    figures = step_figures(time, tank_wave(time, F0 - 3e6 * stepped), supply)
    assert figures["step_mv"] == pytest.approx(100, abs=0.01)
    assert figures["peak_mhz"] == pytest.approx(3.0, abs=0.05)
    assert figures["mhz_per_v"] == pytest.approx(30, abs=0.5)
    assert figures["levels_mhz_per_v"] == pytest.approx(-30, abs=0.5)


@pytest.mark.parametrize("largest_first", [True, False])
def test_largest_deviation_wins_in_either_order(largest_first):
    time = grid()
    supply = supply_wave(time)
    first, last = (6e6, 2e6) if largest_first else (2e6, 6e6)
    frequency = np.full(time.size, F0)
    frequency[(time > 70e-9) & (time < 75e-9)] += first
    frequency[(time > 140e-9) & (time < 145e-9)] += last
    figures = step_figures(time, tank_wave(time, frequency), supply)
    assert figures["peak_mhz"] == pytest.approx(6.0, abs=0.05)


def test_too_few_edges_fail():
    time = grid(95e-9)
    supply = supply_wave(time)
    with pytest.raises(MeasureError, match="edges"):
        step_figures(time, tank_wave(time, np.full(time.size, F0)), supply)


def test_a_steady_supply_fails():
    time = grid()
    with pytest.raises(MeasureError, match="never steps"):
        step_figures(time, tank_wave(time, np.full(time.size, F0)), np.full(time.size, 1.8))


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------
def write_wave(folder, time, rows, header="time vd v(vdd)"):
    lines = [header] + [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *rows)]
    (folder / "supply_step.txt").write_text("\n".join(lines) + "\n")


def test_main_prints_the_figures(tmp_path, capsys):
    time = grid()
    supply = supply_wave(time)
    stepped = (supply - 1.8) / -0.1 > 0.5
    write_wave(tmp_path, time, [tank_wave(time, F0 + 5e6 * stepped), supply])
    main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mhz_per_v"]) == pytest.approx(50, abs=0.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform"):
        main(tmp_path)


def test_missing_column_fails(tmp_path):
    time = grid(1e-9)
    write_wave(tmp_path, time, [np.zeros(time.size)], header="time vd")
    with pytest.raises(MeasureError, match="no column"):
        read_columns(tmp_path / "supply_step.txt", ["vd", "v(vdd)"])


def test_garbled_number_fails(tmp_path):
    (tmp_path / "supply_step.txt").write_text(
        "time vd v(vdd)\n0 0.1 1.8\n5e-12 0.2 1.8\n1e-11 0.x3 1.8\n")
    with pytest.raises(MeasureError, match="unreadable"):
        read_columns(tmp_path / "supply_step.txt", ["vd", "v(vdd)"])


def test_short_row_fails(tmp_path):
    (tmp_path / "supply_step.txt").write_text(
        "time vd v(vdd)\n0 0.1 1.8\n5e-12 0.2\n1e-11 0.3 1.8\n")
    with pytest.raises(MeasureError, match="columns"):
        read_columns(tmp_path / "supply_step.txt", ["vd", "v(vdd)"])
