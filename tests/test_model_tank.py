# ----------------------------------------------------------------------------
# test_model_tank.py  -  frequency solve, swing averages and table readers
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.waveform import MeasureError
from model.check_frequency import count
from model.records import corner_setting, overlap_mhz, read_run
from model.tank import (CoreSwing, ModelError, coil_admittance, cycle_capacitance,
                        gate_average, harmonic_susceptance, phases, read_points, read_table,
                        solve_frequency, swing_average, tank_coil_admittance,
                        track_resistance, worst_error)

L = 5e-9
C = 1e-12


# ----------------------------------------------------------------------------
# Frequency solve
# ----------------------------------------------------------------------------
def test_ideal_lc_resonates_at_one_over_root_lc():
    def susceptance(f):
        omega = 2 * np.pi * f
        return -1 / (omega * L) + omega * C
    # 1 / (2 pi sqrt(5 nH x 1 pF)) = 2.25079 GHz
    assert solve_frequency(susceptance, 1e9, 4e9) == pytest.approx(2.25079e9, rel=1e-5)


def test_lossy_coil_resonates_below_the_ideal_lc():
    # Y = 1/(R + jwL) + jwC is real where R^2 + w^2 L^2 = L/C, so
    # w^2 = 1/(LC) - R^2/L^2 = 2e20 - 1.6e19 = 1.84e20 for R = 20 Ohm,
    # and f = sqrt(1.84e20) / (2 pi) = 2.15888 GHz.
    def susceptance(f):
        omega = 2 * np.pi * f
        return (1 / (20 + 1j * omega * L) + 1j * omega * C).imag
    assert solve_frequency(susceptance, 1e9, 4e9) == pytest.approx(2.15888e9, rel=1e-5)


def test_a_tank_with_its_sign_swapped_has_no_resonance():
    def susceptance(f):
        omega = 2 * np.pi * f
        return 1 / (omega * L) - omega * C
    with pytest.raises(ModelError):
        solve_frequency(susceptance, 1e9, 4e9)


def test_resonance_outside_the_range_fails():
    def susceptance(f):
        omega = 2 * np.pi * f
        return -1 / (omega * L) + omega * C
    with pytest.raises(ModelError):
        solve_frequency(susceptance, 3e9, 4e9)


def test_coil_admittance_is_inductive_below_its_self_resonance():
    low, high = coil_admittance([1e9, 8e9], 27.0)
    assert low.imag < 0 < high.imag
    assert low.real > 0


TRACKS = """.subckt sullcvco_tracks tankp tankn coilp coiln
rtrackp tankp coilp sky130_fd_pr__res_generic_m5 w=8 l=80
rtrackn tankn coiln sky130_fd_pr__res_generic_m5 w=4 l=20
.ends sullcvco_tracks
"""


def test_track_resistance_counts_squares_at_the_sheet(tmp_path):
    # 10 + 5 squares of 27.5 mOhm at 30 C, and tc1 of 3.5e-3 at 105 C
    path = tmp_path / "tracks.spice"
    path.write_text(TRACKS)
    assert track_resistance(30.0, path) == pytest.approx(0.4125, rel=1e-9)
    assert track_resistance(105.0, path) == pytest.approx(0.4125 * 1.2625, rel=1e-9)


def test_track_resistance_refuses_a_garbled_cell(tmp_path):
    path = tmp_path / "tracks.spice"
    path.write_text(TRACKS.replace("l=20", "l=twenty"))
    with pytest.raises(ModelError):
        track_resistance(27.0, path)
    path.write_text(TRACKS.replace("rtrackn", "* rtrackn"))
    with pytest.raises(ModelError):
        track_resistance(27.0, path)
    with pytest.raises(ModelError):
        track_resistance(27.0, tmp_path / "missing.spice")


def test_tracks_sit_in_series_with_the_coil():
    coil = coil_admittance([2.4e9], 27.0)[0]
    tank = tank_coil_admittance([2.4e9], 27.0)[0]
    assert 1 / tank - 1 / coil == pytest.approx(track_resistance(27.0), rel=1e-9)
    assert tank.real > coil.real


def test_harmonic_susceptance_of_one_harmonic():
    # 3 x (1 mA / 30 mS)^2 x 30 mS / (1 V)^2 = 0.1 mS
    assert harmonic_susceptance([1e-3], [0.03j], [3], 1.0) == pytest.approx(1e-4, rel=1e-9)
    assert harmonic_susceptance([1e-3], [-0.03j], [3], 1.0) == pytest.approx(-1e-4, rel=1e-9)
    assert harmonic_susceptance([1e-3], [0.03j], [3], 2.0) == pytest.approx(0.25e-4, rel=1e-9)


def test_square_wave_pulls_an_lc_tank_down_by_groszkowski():
    # Square-wave current I_n = I_1/n into an ideal LC with Q = 5: to first
    # order df/f = -(1/(2 Q^2)) sum n^2/(n^2 - 1) (1/n)^2, and for n = 3 to 9
    # the sum is 1/8 + 1/24 + 1/48 + 1/80 = 0.2, so -0.4 %: 2.25079 GHz
    # falls to 2.24179 GHz.
    orders = (3, 5, 7, 9)
    fundamental = 1e-3
    rp = 5 / (2 * np.pi * 2.25079e9 * C)

    def tank(f):
        omega = 2 * np.pi * f
        return 1j * (omega * C - 1 / (omega * L))

    def susceptance(f):
        shunts = [tank(order * f) for order in orders]
        currents = [fundamental / order for order in orders]
        extra = harmonic_susceptance(currents, shunts, orders, fundamental * rp)
        return tank(f).imag + extra
    assert solve_frequency(susceptance, 1e9, 4e9) == pytest.approx(2.24179e9, rel=5e-5)


# ----------------------------------------------------------------------------
# Swing averages
# ----------------------------------------------------------------------------
VOLTAGE = np.linspace(-2, 2, 4001)


def test_constant_capacitance_averages_to_itself():
    assert swing_average(VOLTAGE, np.full(VOLTAGE.size, 50e-15), 1.2) == pytest.approx(50e-15)


def test_quadratic_cv_averages_to_a_quarter_of_its_curvature():
    # (1/pi) integral of (C0 + C2 A^2 cos^2) sin^2 over a cycle = C0 + C2 A^2 / 4:
    # 100 fF + 50 fF/V^2 x 0.64 V^2 / 4 = 108 fF at A = 0.8 V
    capacitance = 100e-15 + 50e-15 * VOLTAGE ** 2
    assert swing_average(VOLTAGE, capacitance, 0.8) == pytest.approx(108e-15, rel=1e-4)


def test_odd_part_of_the_cv_cancels():
    capacitance = 100e-15 + 40e-15 * VOLTAGE
    assert swing_average(VOLTAGE, capacitance, 1.0) == pytest.approx(100e-15, rel=1e-6)


def test_step_cv_averages_to_the_midpoint():
    capacitance = np.where(VOLTAGE < 0, 40e-15, 80e-15)
    assert swing_average(VOLTAGE, capacitance, 1.0) == pytest.approx(60e-15, rel=1e-3)


def test_swing_beyond_the_table_fails():
    with pytest.raises(ModelError):
        swing_average(VOLTAGE, np.full(VOLTAGE.size, 1e-15), 2.5)


def test_cycle_capacitance_weights_the_zero_crossings():
    theta = phases(16)
    # capacitance present only where |cos| is small counts nearly in full
    near_zero = np.where(np.abs(np.cos(theta)) < 0.2, 1.0, 0.0)
    near_peak = np.where(np.abs(np.cos(theta)) > 0.98, 1.0, 0.0)
    assert cycle_capacitance(near_zero, theta) > 10 * cycle_capacitance(near_peak, theta)


def test_gate_average_with_full_coupling_is_the_swing_average():
    capacitance = 100e-15 + 50e-15 * VOLTAGE ** 2
    coupling = np.ones(VOLTAGE.size)
    assert gate_average(VOLTAGE, capacitance, coupling, 0.8) == pytest.approx(
        swing_average(VOLTAGE, capacitance, 0.8), rel=1e-4)


def test_gate_at_half_coupling_swings_half_as_far():
    # gate swing 0.4 V: 100 fF + 50 fF/V^2 x 0.16 V^2 / 4 = 102 fF
    capacitance = 100e-15 + 50e-15 * VOLTAGE ** 2
    coupling = np.full(VOLTAGE.size, 0.5)
    assert gate_average(VOLTAGE, capacitance, coupling, 0.8) == pytest.approx(102e-15, rel=1e-4)


def test_gate_table_with_a_dead_coupling_fails():
    with pytest.raises(ModelError):
        gate_average(VOLTAGE, np.full(VOLTAGE.size, 1e-15), np.zeros(VOLTAGE.size), 0.5)


# ----------------------------------------------------------------------------
# Amplitude cap
# ----------------------------------------------------------------------------
def swing_table(peak):
    amplitude = np.round(np.arange(0.2, 1.9001, 0.1), 6)
    # fundamental falls linearly from 2 mA at 0.2 V to zero at peak
    fundamental = -2e-3 * np.clip((peak - amplitude) / (peak - 0.2), 0, None)
    ones = np.ones(amplitude.size)
    return CoreSwing(amplitude, ones, ones, ones, ones, fundamental,
                     np.zeros((amplitude.size, 4)))


def test_headroom_is_where_the_core_current_meets_the_loss():
    # -I1(A) Rp = A with I1 = -2 mA (1.6 - A)/1.4 and Rp = 700 Ohm:
    # 1.4 (1.6 - A)/1.4 = A, so A = 0.8 V
    assert swing_table(1.6).headroom(700) == pytest.approx(0.8, abs=1e-3)


def test_headroom_above_the_table_is_no_cap():
    assert swing_table(3.0).headroom(5000) == np.inf


def test_a_core_too_weak_for_the_tank_fails():
    with pytest.raises(ModelError):
        swing_table(1.6).headroom(50)


# ----------------------------------------------------------------------------
# Worst error
# ----------------------------------------------------------------------------
def test_worst_error_picks_the_largest_in_either_order():
    model = [2.40e9, 2.70e9, 2.22e9]
    transistor = [2.41e9, 2.70e9, 2.20e9]
    # 0.415 %, 0 % and 0.909 %
    assert worst_error(model, transistor) == pytest.approx(0.9091, abs=1e-3)
    assert worst_error(model[::-1], transistor[::-1]) == pytest.approx(0.9091, abs=1e-3)


def test_worst_error_counts_a_model_below_the_transistors():
    assert worst_error([2.30e9, 2.50e9], [2.40e9, 2.50e9]) == pytest.approx(4.1667, abs=1e-3)
    assert worst_error([2.50e9, 2.30e9], [2.50e9, 2.40e9]) == pytest.approx(4.1667, abs=1e-3)


def test_worst_error_refuses_what_is_not_a_frequency():
    with pytest.raises(ModelError):
        worst_error([2.4e9, np.nan], [2.4e9, 2.4e9])
    with pytest.raises(ModelError):
        worst_error([2.4e9], [0.0])
    with pytest.raises(ModelError):
        worst_error([], [])
    with pytest.raises(ModelError):
        worst_error([2.4e9, 2.5e9], [2.4e9])


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def test_table_reads_its_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" v-sweep itail\n 1.0 1.6e-3\n 1.1 1.5e-3\n")
    table = read_table(path, ["itail"])
    assert table["scale"] == pytest.approx([1.0, 1.1])
    assert table["itail"] == pytest.approx([1.6e-3, 1.5e-3])


def test_missing_table_fails(tmp_path):
    with pytest.raises(ModelError):
        read_table(tmp_path / "absent.txt", ["itail"])


def test_table_without_its_column_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" v-sweep vbh\n 1.0 1.2\n")
    with pytest.raises(ModelError):
        read_table(path, ["itail"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" v-sweep itail\n 1.0 abc\n")
    with pytest.raises(ModelError):
        read_table(path, ["itail"])
    path.write_text(" v-sweep itail\n 1.0\n")
    with pytest.raises(ModelError):
        read_table(path, ["itail"])


def test_points_read_in_order():
    log = "gate 1 2.0 0.9\nnoise\ngate 0 1.0 0.8\n"
    assert read_points(log, "gate", 2).tolist() == [[1.0, 0.8], [2.0, 0.9]]


def test_points_that_were_not_printed_fail():
    with pytest.raises(ModelError):
        read_points("Error: no such vector cdiff\n", "gate", 2)
    with pytest.raises(ModelError):
        read_points("gate 0 1.0 0.8\ngate 2 1.0 0.8\n", "gate", 2)


def test_points_that_are_not_numbers_fail():
    with pytest.raises(ModelError):
        read_points("gate 0 1.0 cdiff\n", "gate", 2)
    with pytest.raises(ModelError):
        read_points("gate 0 1.0 nan\n", "gate", 2)
    with pytest.raises(ModelError):
        read_points("gate 0 1.0\n", "gate", 2)


# ----------------------------------------------------------------------------
# Transistor count
# ----------------------------------------------------------------------------
def sine(frequency, amplitude=0.6, stop=95e-9, step=5e-12):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + 0.3)


def test_count_gives_frequency_and_half_the_peak_to_peak():
    frequency, drift, amplitude = count(*sine(2.4e9))
    assert frequency == pytest.approx(2.4e9, rel=1e-5)
    assert drift < 0.05e6
    assert amplitude == pytest.approx(0.6, rel=1e-3)


def test_count_sees_a_drifting_frequency():
    time = np.arange(0, 95e-9, 5e-12)
    instant = 2.4e9 + 1e15 * (time - 70e-9)
    phase = 2 * np.pi * np.cumsum(instant) * 5e-12
    _, drift, _ = count(time, 0.6 * np.sin(phase))
    # 1 MHz/ns over the 12.5 ns between the two ten-cycle windows
    assert drift == pytest.approx(12.5e6, rel=0.05)


def test_count_fails_without_enough_cycles():
    with pytest.raises(MeasureError):
        count(*sine(2.4e9, stop=85e-9))


def test_count_fails_on_a_dead_tank():
    with pytest.raises(MeasureError):
        count(*sine(2.4e9, amplitude=0.01))


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def band_rows(bottom_of_code_3):
    rows = []
    for code in range(16):
        for vtune, offset in ((0.2, 0.0), (0.7, -0.02), (1.2, -0.05)):
            top = 2.8 - 0.04 * code
            value = bottom_of_code_3 if (code, vtune) == (3, 1.2) else top + offset
            rows.append({"code": str(code), "vtune_v": f"{vtune:.2f}", "f_ghz": f"{value:.5f}"})
    return rows


def test_overlap_is_the_least_over_neighbouring_bands():
    # Every band spans 50 MHz and the tops step by 40 MHz, so neighbours
    # overlap by 10 MHz. Code 3 reaching down to 2.60 GHz overlaps code 4
    # (top 2.64 GHz) by 40 MHz and changes nothing.
    assert overlap_mhz(band_rows(2.60)) == pytest.approx(10.0, abs=1e-6)
    # code 3's bottom at 2.67 GHz, above code 4's top, leaves a 30 MHz gap
    assert overlap_mhz(band_rows(2.67)) == pytest.approx(-30.0, abs=1e-6)


def test_records_of_a_missing_run_fail(tmp_path):
    with pytest.raises(ModelError):
        read_run(tmp_path, "tt")


def test_records_of_a_garbled_run_fail(tmp_path):
    folder = tmp_path / "spec" / "model_bands" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_bands.csv").write_text("code,vtune_v,f_ghz\n0,0.2,abc\n")
    with pytest.raises(ModelError):
        read_run(tmp_path, "tt")
    (folder / "header.spice").write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(ModelError):
        corner_setting(tmp_path, "tt")
