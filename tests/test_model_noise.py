# ----------------------------------------------------------------------------
# test_model_noise.py  -  Leeson, tail term and tank figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from model import check_noise, noise
from model.noise import NoiseError

# ----------------------------------------------------------------------------
# Leeson
# ----------------------------------------------------------------------------
# F = 5, 27 C, Ps = 1 mW, f0 = 2.4 GHz, Q = 5, 1 MHz offset, fc = 100 kHz:
# 2FkT/Ps = 4.1440e-17, (f0/2Qdf)^2 = 57600, so 4.1440e-17 x 57601 x 1.1
# = 2.6257e-12, -115.81 dBc/Hz.
LEESON = dict(noise_factor_value=5, temperature=27, power=1e-3, carrier=2.4e9,
              q=5, offset=1e6, corner=100e3)


def test_leeson_by_hand():
    assert noise.leeson(**LEESON) == pytest.approx(-115.81, abs=0.01)


def test_leeson_power_and_q_move_the_right_way():
    # twice the power is 3 dB lower, twice the Q about 6 dB lower
    assert noise.leeson(**{**LEESON, "power": 2e-3}) == pytest.approx(-118.82, abs=0.01)
    assert noise.leeson(**{**LEESON, "q": 10}) == pytest.approx(-121.83, abs=0.01)


def test_leeson_without_flicker():
    assert noise.leeson(**{**LEESON, "corner": 0}) == pytest.approx(-116.22, abs=0.01)


@pytest.mark.parametrize("name, value", [("power", 0), ("q", -5), ("offset", np.nan),
                                         ("corner", -1), ("noise_factor_value", 0)])
def test_leeson_refuses_bad_input(name, value):
    with pytest.raises(NoiseError):
        noise.leeson(**{**LEESON, name: value})


# ----------------------------------------------------------------------------
# Tail term and sum
# ----------------------------------------------------------------------------
def test_tail_term_by_hand():
    # 20 MHz/mA and 33 pA/rtHz: (2e10 x 33e-12)^2 / (2 x 1e12) = 2.178e-13
    assert noise.tail_term(2e10, (33e-12) ** 2, 1e6) == pytest.approx(-126.62, abs=0.01)


def test_tail_term_sign_of_gain_does_not_matter():
    assert noise.tail_term(-2e10, (33e-12) ** 2, 1e6) == noise.tail_term(2e10, (33e-12) ** 2, 1e6)


def test_tail_term_refuses_bad_input():
    with pytest.raises(NoiseError):
        noise.tail_term(0, 1e-21, 1e6)
    with pytest.raises(NoiseError):
        noise.tail_term(2e10, -1e-21, 1e6)


def test_total_by_hand():
    assert noise.total(-115.8, -126.6) == pytest.approx(-115.45, abs=0.01)
    assert noise.total(-120.0, -120.0) == pytest.approx(-116.99, abs=0.01)
    with pytest.raises(NoiseError):
        noise.total(-115.8, np.nan)
    with pytest.raises(NoiseError):
        noise.total()


# ----------------------------------------------------------------------------
# Tank and noise factor
# ----------------------------------------------------------------------------
def test_tank_q_and_resistance():
    # coil Q of 6 at -Im = 3 mS, plus a bank of 0.1 mS loss
    coil = 0.5e-3 - 3e-3j
    bank = 0.1e-3 + 2.9e-3j
    assert noise.tank_q(coil) == pytest.approx(6.0)
    assert noise.tank_q(coil, bank) == pytest.approx(5.0)
    assert noise.parallel_resistance(coil, bank) == pytest.approx(1 / 0.6e-3)


def test_tank_q_refuses_capacitive_coil():
    with pytest.raises(NoiseError):
        noise.tank_q(0.5e-3 + 3e-3j)


def test_signal_power_by_hand():
    # 1.0 V differential peak on 490 Ohm
    assert noise.signal_power(1.0, 490) == pytest.approx(1.0204e-3, rel=1e-4)


def test_noise_factor_by_hand():
    # 4kT/R at 27 C on 500 Ohm is 3.3152e-23 A^2/Hz
    assert noise.noise_factor(2 * 3.3152e-23, 500, 27) == pytest.approx(2.0, rel=1e-4)
    with pytest.raises(NoiseError):
        noise.noise_factor(np.nan, 500, 27)


# ----------------------------------------------------------------------------
# Flicker corner
# ----------------------------------------------------------------------------
FREQUENCY = np.logspace(3, 10, 141)


def test_flicker_corner_of_known_spectrum():
    density = 1e-22 * (1 + 100e3 / FREQUENCY)
    corner = noise.flicker_corner(FREQUENCY, density, (100e6, 1e9))
    assert corner == pytest.approx(100e3, rel=0.01)


def test_flicker_corner_needs_the_fall_inside_the_sweep():
    white = np.full_like(FREQUENCY, 1e-22)
    with pytest.raises(NoiseError):
        noise.flicker_corner(FREQUENCY, white, (100e6, 1e9))
    high = 1e-22 * (1 + 1e9 / FREQUENCY)
    with pytest.raises(NoiseError):
        noise.flicker_corner(FREQUENCY, high, (100e6, 1e9))


def test_flicker_corner_refuses_garbled_input():
    with pytest.raises(NoiseError):
        noise.flicker_corner(FREQUENCY[:-1], np.ones_like(FREQUENCY), (100e6, 1e9))
    bad = 1e-22 * (1 + 100e3 / FREQUENCY)
    bad[10] = np.nan
    with pytest.raises(NoiseError):
        noise.flicker_corner(FREQUENCY, bad, (100e6, 1e9))


# ----------------------------------------------------------------------------
# Oscillation from a transient
# ----------------------------------------------------------------------------
def write_wave(path, frequency, amplitude, stop=80e-9, step=2e-12):
    time = np.arange(0, stop, step)
    vd = amplitude * np.sin(2 * np.pi * frequency * time)
    rows = "\n".join(f" {t:.8e} {v:.8e}" for t, v in zip(time, vd))
    path.write_text(" time            vd\n" + rows + "\n")


def test_oscillation_of_known_wave(tmp_path):
    write_wave(tmp_path / "run.dat", 2.4e9, 0.6)
    frequency, amplitude = check_noise.oscillation(tmp_path, "run")
    assert frequency == pytest.approx(2.4e9, rel=1e-5)
    assert amplitude == pytest.approx(0.6, rel=1e-3)


def test_oscillation_needs_cycles_and_a_file(tmp_path):
    write_wave(tmp_path / "slow.dat", 0.5e9, 0.6)
    with pytest.raises(check_noise.CheckError):
        check_noise.oscillation(tmp_path, "slow")
    with pytest.raises(check_noise.MeasureError):
        check_noise.oscillation(tmp_path, "absent")
