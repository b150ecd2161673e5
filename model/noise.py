# ----------------------------------------------------------------------------
# noise.py  -  Leeson and tail-current phase-noise estimate
# ----------------------------------------------------------------------------
# ngspice has no periodic noise analysis and its devices are silent in
# transient, so these figures are an estimate built from .noise at the bias
# point and from the tank's Q, never a simulated phase-noise spectrum.
import numpy as np

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    """An input that the estimate cannot use."""


def _positive(**values):
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise NoiseError(f"{name} = {value} is not a positive number")


def kelvin(celsius):
    return celsius + 273.15


# ----------------------------------------------------------------------------
# Tank
# ----------------------------------------------------------------------------
def tank_q(coil, *others):
    """Loaded Q of the tank at resonance: the coil's susceptance, which the
    capacitances cancel there, over every part's conductance."""
    susceptance = -np.imag(coil)
    conductance = np.real(coil) + sum(np.real(other) for other in others)
    _positive(susceptance=susceptance, conductance=conductance)
    return float(susceptance / conductance)


def parallel_resistance(coil, *others):
    conductance = np.real(coil) + sum(np.real(other) for other in others)
    _positive(conductance=conductance)
    return float(1 / conductance)


def signal_power(amplitude, resistance):
    """Power in the tank's loss for a differential peak amplitude, W."""
    _positive(amplitude=amplitude, resistance=resistance)
    return amplitude ** 2 / (2 * resistance)


def noise_factor(density, resistance, temperature):
    """Total noise current density across the tank (A^2/Hz, one-sided)
    over the thermal noise of the tank's own loss."""
    _positive(density=density, resistance=resistance, temperature=temperature)
    return density / (4 * BOLTZMANN * kelvin(temperature) / resistance)


# ----------------------------------------------------------------------------
# Flicker corner
# ----------------------------------------------------------------------------
def flicker_corner(frequency, density, floor_band):
    """Offset at which a noise density first falls to twice its white floor,
    the floor being the median over floor_band (Hz, low and high). The
    density must fall through the corner inside the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 3 or len(frequency) != len(density):
        raise NoiseError("need at least 3 frequencies, one for each density")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NoiseError("frequencies must rise and densities be positive numbers")
    band = (frequency >= floor_band[0]) & (frequency <= floor_band[1])
    if np.count_nonzero(band) < 2:
        raise NoiseError("fewer than two points in the white band")
    floor = float(np.median(density[band]))
    within = np.nonzero(density <= 2 * floor)[0]
    if len(within) == 0 or within[0] == 0:
        raise NoiseError("the sweep does not hold the fall through twice the white floor")
    last = int(within[0]) - 1
    if frequency[last + 1] > floor_band[0]:
        raise NoiseError("the density falls to twice the floor only inside the white band")
    # log-log interpolation between the two points about 2x floor
    f0, f1 = np.log(frequency[last:last + 2])
    d0, d1 = np.log(density[last:last + 2])
    target = np.log(2 * floor)
    return float(np.exp(f0 + (target - d0) * (f1 - f0) / (d1 - d0)))


# ----------------------------------------------------------------------------
# Phase noise at an offset
# ----------------------------------------------------------------------------
def leeson(noise_factor_value, temperature, power, carrier, q, offset, corner):
    """L = 10 log[(2FkT/Ps)(1 + (f0/(2 Q df))^2)(1 + fc/df)], dBc/Hz."""
    _positive(noise_factor=noise_factor_value, temperature=kelvin(temperature), power=power,
              carrier=carrier, q=q, offset=offset)
    if not np.isfinite(corner) or corner < 0:
        raise NoiseError(f"corner = {corner} is not a non-negative number")
    thermal = 2 * noise_factor_value * BOLTZMANN * kelvin(temperature) / power
    resonator = 1 + (carrier / (2 * q * offset)) ** 2
    flicker = 1 + corner / offset
    return float(10 * np.log10(thermal * resonator * flicker))


def tail_term(gain, density, offset):
    """Phase noise from tail current noise through the current-to-frequency
    gain: a frequency noise of gain^2 S_i (Hz^2/Hz), so L = gain^2 S_i /
    (2 df^2). gain in Hz/A, density in A^2/Hz, one-sided."""
    _positive(density=density, offset=offset)
    if not np.isfinite(gain) or gain == 0:
        raise NoiseError(f"gain = {gain} is not a non-zero number")
    return float(10 * np.log10(gain ** 2 * density / (2 * offset ** 2)))


def total(*terms):
    """Sum of uncorrelated phase-noise terms given in dBc/Hz."""
    if not terms or not np.all(np.isfinite(terms)):
        raise NoiseError("every term must be a number")
    return float(10 * np.log10(np.sum(10 ** (np.asarray(terms) / 10))))
