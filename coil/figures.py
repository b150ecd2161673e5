# ----------------------------------------------------------------------------
# figures.py  -  L, Q, SRF and own capacitance of a coil
# ----------------------------------------------------------------------------
"""Figures from the differential admittance, as in Pan, Li and Yin,
"Performance Trends of On-Chip Spiral Inductors for RFICs", Sections 2.2
(L and Q) and 2.3 (self-resonance).

Q is -Im(Yd)/Re(Yd) of the coil as the tank sees it, so it already holds the
coil's own capacitance. It is never wL/Rs.
"""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Figures:
    inductance: float         # H, at the low frequency
    q_peak: float
    q_peak_frequency: float   # Hz
    q_operating: float        # at the operating frequency
    self_resonance: float     # Hz
    own_capacitance: float    # F, at the operating frequency


def differential(y):
    """Yd = (Y11 - Y12 - Y21 + Y22) / 4 over frequency."""
    y = np.asarray(y)
    if y.ndim != 3 or y.shape[1:] != (2, 2):
        raise ValueError(f"expected a 2-port Y matrix (points, 2, 2), got shape {y.shape}")
    return (y[:, 0, 0] - y[:, 0, 1] - y[:, 1, 0] + y[:, 1, 1]) / 4


def _check_grid(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 3 or len(frequency) != len(values):
        raise ValueError("need at least 3 frequencies, one for each admittance")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    if not np.all(np.isfinite(values)):
        raise ValueError("admittance holds a value that is not finite")
    return frequency


def _at(frequency, values, target, what):
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"{what} at {target / 1e9:g} GHz lies outside "
                         f"{frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")
    return np.interp(target, frequency, values)


def quality(yd):
    """Q = -Im(Yd) / Re(Yd), positive where the coil is inductive."""
    yd = np.asarray(yd)
    return -yd.imag / yd.real


def inductance(frequency, yd, at):
    """L = Im(1/Yd) / omega at a frequency well below self-resonance."""
    frequency = _check_grid(frequency, yd)
    reactance = (1 / np.asarray(yd)).imag
    return _at(frequency, reactance, at, "inductance") / (2 * np.pi * at)


def peak(frequency, values):
    """Largest value and its frequency, refined by a parabola through the
    highest sample and its neighbours. A maximum at either end of the
    sweep is no peak and is refused."""
    frequency = _check_grid(frequency, values)
    values = np.asarray(values, dtype=float)
    top = int(np.argmax(values))
    if top == 0 or top == len(values) - 1:
        raise ValueError("the maximum lies at an end of the sweep, so no peak was found")

    f0, f1, f2 = frequency[top - 1:top + 2]
    v0, v1, v2 = values[top - 1:top + 2]
    # vertex of the parabola through the three points
    a = ((v2 - v1) / (f2 - f1) - (v1 - v0) / (f1 - f0)) / (f2 - f0)
    b = (v1 - v0) / (f1 - f0) - a * (f1 + f0)
    if a >= 0:
        return v1, f1
    f_top = -b / (2 * a)
    return v1 + a * (f_top - f1) ** 2 + (2 * a * f1 + b) * (f_top - f1), f_top


def self_resonance(frequency, yd):
    """First frequency where Im(Yd) crosses zero from below (inductive to
    capacitive), interpolated linearly between the samples."""
    frequency = _check_grid(frequency, yd)
    susceptance = np.asarray(yd).imag
    crossings = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(crossings) == 0:
        raise ValueError("Im(Yd) does not cross zero, so no self-resonance lies in the sweep")
    i = crossings[0]
    b0, b1 = susceptance[i], susceptance[i + 1]
    return frequency[i] + (frequency[i + 1] - frequency[i]) * (-b0) / (b1 - b0)


def own_capacitance(frequency, yd, at, inductance_low):
    """C_own = 1/(omega^2 L) - C_ext at a frequency, where the external
    capacitance that resonates the coil there is C_ext = -Im(Yd)/omega."""
    frequency = _check_grid(frequency, yd)
    omega = 2 * np.pi * at
    external = -_at(frequency, np.asarray(yd).imag, at, "own capacitance") / omega
    return 1 / (omega ** 2 * inductance_low) - external


def figures(frequency, y, low_frequency, operating_frequency):
    """Every figure of a coil from its 2-port Y matrix."""
    yd = differential(y)
    frequency = _check_grid(frequency, yd)
    q = quality(yd)
    low = inductance(frequency, yd, low_frequency)
    q_top, f_top = peak(frequency, q)
    return Figures(
        inductance=low,
        q_peak=q_top,
        q_peak_frequency=f_top,
        q_operating=_at(frequency, q, operating_frequency, "Q"),
        self_resonance=self_resonance(frequency, yd),
        own_capacitance=own_capacitance(frequency, yd, operating_frequency, low),
    )
