# ----------------------------------------------------------------------------
# test_coil.py  -  coil tool against hand-worked networks
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from coil import (NetlistError, SimulationError, Subcircuit, admittance,
                  check_ports, differential, figures, network, quality,
                  read_subcircuit, simulate, spiral)
from coil.figures import inductance, own_capacitance, peak, self_resonance
from coil.netlist import format_subcircuit, parse_value
from coil.ngspice import read_wrdata
from coil.figures import Figures
from coil.tool import FREQUENCY, LOW_FREQUENCY, TOLERANCE, limit_failures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# ----------------------------------------------------------------------------
# Hand-worked series RL with C across (rlc_hand.spice)
# ----------------------------------------------------------------------------
# R = 10 Ohm, L = 5 nH, C = 0.5 pF, so
#   Yd = 1/(R + jwL) + jwC
#   Re = R/(R^2 + w^2 L^2)          Im = -wL/(R^2 + w^2 L^2) + wC
#
# L at 100 MHz, Im(1/Yd)/w with a = w^2 LC and b = wRC:
#   Im(1/Yd)/w = (L(1 - a) - R^2 C) / ((1 - a)^2 + b^2)
#   a = (6.2832e8)^2 * 2.5e-21 = 9.8696e-4,  b = 3.1416e-3
#   (5e-9 * 0.99901304 - 5e-11) / (0.99802705 + 0.00000987) = 4.9548 nH
#
# Self-resonance, Im = 0:
#   w^2 = 1/(LC) - R^2/L^2 = 4e20 - 4e18 = 3.96e20
#   f = 1.98997e10 / 2 pi = 3.16714 GHz
#
# Q = -Im/Re = (w/R)(L - C R^2 - C w^2 L^2), and dQ/dw = 0 gives
#   w^2 = (L - C R^2) / (3 C L^2) = 4.95e-9 / 3.75e-29 = 1.32e20
#   f = 1.14891e10 / 2 pi = 1.82855 GHz
#   Q = (w/R)(2/3)(L - C R^2) = 1.14891e9 * 3.3e-9 = 3.7914
#
# Q at 1 GHz, w^2 L^2 = 986.96:
#   (6.2832e8)(5e-9 - 5e-11 - 0.5e-12 * 3.9478e19 * 2.5e-17) = 2.8001
RLC_INDUCTANCE = 4.9548e-9
RLC_SELF_RESONANCE = 3.16714e9
RLC_Q_PEAK = 3.7914
RLC_Q_PEAK_FREQUENCY = 1.82855e9
RLC_Q_AT_1GHZ = 2.8001

# ----------------------------------------------------------------------------
# Hand-worked lossless L and C in parallel (lc_hand.spice)
# ----------------------------------------------------------------------------
# L = 5 nH, C = 0.5 pF, Yd = jwC - j/(wL).
#   L at 100 MHz = L / (1 - a) = 5e-9 / 0.99901304 = 5.00494 nH
#   f = 1 / (2 pi sqrt(LC)) = 1 / (2 pi * 5e-11) = 3.18310 GHz
# Own capacitance at 1 GHz with L_low from 100 MHz:
#   C_ext = 1/(w^2 L) - C
#   C_own = (1 - a)/(w^2 L) - 1/(w^2 L) + C = C (1 - (0.1 GHz / 1 GHz)^2)
#         = 0.5 pF * 0.99 = 0.495 pF
LC_INDUCTANCE = 5.00494e-9
LC_SELF_RESONANCE = 3.18310e9
LC_OWN_CAPACITANCE = 0.495e-12

# 2e-4 holds the interpolation on the 10 MHz grid and still catches the
# R^2 C term (1 % of L) as well as a factor of 2 or a sign.
RTOL = 2e-4


def hand_rlc():
    return read_subcircuit(CASES / "rlc_hand.spice")


# ----------------------------------------------------------------------------
# Figures from numpy
# ----------------------------------------------------------------------------
def test_rlc_figures_match_hand_working():
    y = admittance(hand_rlc(), FREQUENCY)
    result = figures(FREQUENCY, y, LOW_FREQUENCY, 1e9)
    assert result.inductance == pytest.approx(RLC_INDUCTANCE, rel=RTOL)
    assert result.self_resonance == pytest.approx(RLC_SELF_RESONANCE, rel=RTOL)
    assert result.q_peak == pytest.approx(RLC_Q_PEAK, rel=RTOL)
    assert result.q_peak_frequency == pytest.approx(RLC_Q_PEAK_FREQUENCY, rel=1e-3)
    assert result.q_operating == pytest.approx(RLC_Q_AT_1GHZ, rel=RTOL)


def test_lc_inductance_resonance_and_own_capacitance():
    lc = read_subcircuit(CASES / "lc_hand.spice")
    yd = differential(admittance(lc, FREQUENCY))
    low = inductance(FREQUENCY, yd, LOW_FREQUENCY)
    assert low == pytest.approx(LC_INDUCTANCE, rel=RTOL)
    assert self_resonance(FREQUENCY, yd) == pytest.approx(LC_SELF_RESONANCE, rel=RTOL)
    assert own_capacitance(FREQUENCY, yd, 1e9, low) == pytest.approx(LC_OWN_CAPACITANCE, rel=RTOL)


def test_differential_admittance_of_a_floating_element():
    # A 1 mS conductance between the ports: Y11 = Y22 = 1 mS, Y12 = Y21 = -1 mS,
    # so Yd = (1 + 1 + 1 + 1) mS / 4 = 1 mS. A sign slip in Y12 gives 0.
    y = np.array([[[1e-3, -1e-3], [-1e-3, 1e-3]]] * 3, dtype=complex)
    assert differential(y) == pytest.approx(np.full(3, 1e-3))


def test_quality_sign():
    # inductive admittance 1/(10 + j10): Re 0.05, Im -0.05, so Q = +1
    assert quality(np.array([1 / (10 + 10j)]))[0] == pytest.approx(1.0)
    # capacitive admittance 1/(10 - j10): Q = -1
    assert quality(np.array([1 / (10 - 10j)]))[0] == pytest.approx(-1.0)


@pytest.mark.parametrize("heights", [(3.0, 5.0), (5.0, 3.0)])
def test_peak_picks_the_larger_in_both_orders(heights):
    frequency = np.linspace(1e9, 5e9, 401)
    first, second = heights
    values = (first * np.exp(-((frequency - 2e9) / 2e8) ** 2)
              + second * np.exp(-((frequency - 4e9) / 2e8) ** 2))
    top, where = peak(frequency, values)
    expected = 2e9 if first > second else 4e9
    assert top == pytest.approx(max(heights), rel=1e-4)
    assert where == pytest.approx(expected, rel=1e-4)


def test_spiral_figures_at_27c():
    y = admittance(spiral(), FREQUENCY, 27.0)
    result = figures(FREQUENCY, y, LOW_FREQUENCY, 2.4e9)
    assert result.q_peak == pytest.approx(5.97, abs=0.01)
    assert result.q_peak_frequency == pytest.approx(2.334e9, rel=2e-3)
    assert result.self_resonance == pytest.approx(5.16e9, rel=2e-3)
    assert result.own_capacitance == pytest.approx(0.211e-12, rel=0.01)
    assert result.inductance == pytest.approx(4.987e-9, rel=1e-3)


def test_spiral_q_falls_with_temperature():
    # Rs rises by 3e-3/K, so Q at 105 C is well below Q at -20 C
    cold = figures(FREQUENCY, admittance(spiral(), FREQUENCY, -20.0), LOW_FREQUENCY, 2.4e9)
    hot = figures(FREQUENCY, admittance(spiral(), FREQUENCY, 105.0), LOW_FREQUENCY, 2.4e9)
    assert cold.q_peak == pytest.approx(6.83, abs=0.02)
    assert hot.q_peak == pytest.approx(4.94, abs=0.02)


def test_spiral_network_is_reciprocal_symmetric_and_passive():
    coil = network(FREQUENCY, admittance(spiral(), FREQUENCY), "spiral")
    check_ports(coil)
    assert coil.nports == 2


def test_limits_catch_a_coil_out_of_range():
    good = Figures(5e-9, 5.97, 2.33e9, 5.96, 5.16e9, 0.21e-12)
    assert limit_failures(good) == []
    resonance_high = Figures(5e-9, 5.97, 2.33e9, 5.96, 6.0e9, 0.21e-12)
    assert "self-resonance 6.000 GHz" in limit_failures(resonance_high)[0]
    q_low = Figures(5e-9, 3.0, 2.33e9, 2.9, 5.16e9, 0.21e-12)
    assert "Q peak 3.00" in limit_failures(q_low)[0]
    peak_low = Figures(5e-9, 5.97, 1.5e9, 5.0, 5.16e9, 0.21e-12)
    assert "Q peak at 1.500 GHz" in limit_failures(peak_low)[0]


def test_committed_cell_is_the_generated_one():
    command = "python3 -m coil --output cells/sullcvco_coil.spice"
    expected = format_subcircuit(spiral(), "5 nH spiral network", command)
    assert (ROOT / "cells" / "sullcvco_coil.spice").read_text() == expected


def test_value_suffixes():
    assert parse_value("5n") == pytest.approx(5e-9)
    assert parse_value("100f") == pytest.approx(1e-13)
    assert parse_value("1meg") == pytest.approx(1e6)
    assert parse_value("1m") == pytest.approx(1e-3)
    assert parse_value("3e-3") == pytest.approx(3e-3)


# ----------------------------------------------------------------------------
# Against ngspice
# ----------------------------------------------------------------------------
def test_rlc_in_ngspice_matches_hand_working(tmp_path):
    rlc = hand_rlc()
    spice = simulate(CASES / "rlc_hand.spice", rlc, FREQUENCY, [27.0], workdir=tmp_path)[27.0]
    own = admittance(rlc, FREQUENCY)
    error = np.max(np.abs(differential(spice) - differential(own)) / np.abs(differential(own)))
    assert error < TOLERANCE
    result = figures(FREQUENCY, spice, LOW_FREQUENCY, 1e9)
    assert result.inductance == pytest.approx(RLC_INDUCTANCE, rel=RTOL)
    assert result.self_resonance == pytest.approx(RLC_SELF_RESONANCE, rel=RTOL)
    assert result.q_peak == pytest.approx(RLC_Q_PEAK, rel=RTOL)


def test_spiral_in_ngspice_at_three_temperatures(tmp_path):
    path = tmp_path / "coil.spice"
    path.write_text(format_subcircuit(spiral(), "5 nH spiral network", "test"))
    temperatures = [-20.0, 27.0, 105.0]
    spice = simulate(path, spiral(), FREQUENCY, temperatures)
    for temperature in temperatures:
        own = differential(admittance(spiral(), FREQUENCY, temperature))
        error = np.max(np.abs(differential(spice[temperature]) - own) / np.abs(own))
        assert error < TOLERANCE, temperature


def test_tool_writes_and_checks_the_cell(tmp_path):
    output = tmp_path / "sullcvco_coil.spice"
    result = subprocess.run([sys.executable, "-m", "coil", "--output", str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "self-resonant frequency" in result.stdout
    assert output.read_text().startswith("* ---")
    assert "Generated by" in output.read_text()


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
def test_wrong_pin_count_is_refused():
    with pytest.raises(NetlistError, match="has 4 pins, expected 3"):
        read_subcircuit(CASES / "four_pins.spice")


def test_non_numeric_value_is_refused():
    with pytest.raises(NetlistError, match="non_numeric.spice:6: non-numeric value '5x'"):
        read_subcircuit(CASES / "non_numeric.spice")


def test_missing_netlist_is_refused():
    with pytest.raises(NetlistError, match="no such netlist"):
        read_subcircuit(CASES / "absent.spice")


def test_wrong_port_count_of_a_matrix_is_refused():
    with pytest.raises(ValueError, match="expected a 2-port"):
        differential(np.zeros((5, 3, 3), dtype=complex))
    with pytest.raises(ValueError, match="expected a 2-port"):
        network(FREQUENCY[:5], np.zeros((5, 1, 1), dtype=complex))


def test_no_self_resonance_is_refused():
    rl = read_subcircuit(CASES / "rl_only.spice")
    yd = differential(admittance(rl, FREQUENCY))
    with pytest.raises(ValueError, match="no self-resonance"):
        self_resonance(FREQUENCY, yd)


def test_peak_at_an_end_is_refused():
    frequency = np.linspace(1e9, 2e9, 11)
    with pytest.raises(ValueError, match="no peak"):
        peak(frequency, frequency / 1e9)


def test_missing_ngspice_output_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="ngspice wrote no output file"):
        read_wrdata(tmp_path / "absent.txt", 2)


def test_ngspice_run_that_writes_nothing_is_refused(tmp_path):
    # the subcircuit asked for is not in the file, so ngspice stops early
    wrong = Subcircuit("not_in_file", ("a", "b", "gnd"), hand_rlc().elements)
    with pytest.raises(SimulationError, match="ngspice"):
        simulate(CASES / "rlc_hand.spice", wrong, FREQUENCY, [27.0], workdir=tmp_path)


def test_garbled_ngspice_output_is_refused():
    with pytest.raises(SimulationError, match="unreadable number"):
        read_wrdata(CASES / "garbled_wrdata.txt", 2)
    with pytest.raises(SimulationError, match="expected 5 columns"):
        read_wrdata(CASES / "short_wrdata.txt", 2)
