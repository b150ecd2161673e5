# ----------------------------------------------------------------------------
# tool.py  -  write the coil cell and check it in ngspice
# ----------------------------------------------------------------------------
import argparse
import sys
from dataclasses import astuple
from pathlib import Path

import numpy as np

from .admittance import admittance, check_ports, network
from .figures import differential, figures
from .netlist import format_subcircuit, read_subcircuit, same_network, spiral
from .ngspice import SimulationError, simulate

# ----------------------------------------------------------------------------
# Sweep and limits
# ----------------------------------------------------------------------------
FREQUENCY = np.linspace(10e6, 10e9, 1000)
LOW_FREQUENCY = 100e6
OPERATING_FREQUENCY = 2.4e9
TEMPERATURES = (-20.0, 27.0, 105.0)
CHECKED_TEMPERATURE = 27.0

# ngspice prints 15 digits and solves in double precision, so anything
# above a part in a million is a different network, not rounding.
TOLERANCE = 1e-6

SELF_RESONANCE_RANGE = (4.5e9, 5.5e9)
Q_PEAK_RANGE = (5.5, 6.5)
Q_PEAK_FREQUENCY_RANGE = (2.1e9, 2.7e9)


def relative_error(reference, other):
    """Largest |other - reference| / |reference|, element by element."""
    return float(np.max(np.abs(other - reference) / np.abs(reference)))


def matrix_error(reference, other):
    """Largest |other - reference| at a frequency over the largest |Y| there."""
    scale = np.max(np.abs(reference), axis=(1, 2))
    return float(np.max(np.max(np.abs(other - reference), axis=(1, 2)) / scale))


def compare(subcircuit, written):
    """Y matrices of the table and of the written file in ngspice, and the
    worst disagreement of Yd and of the full matrix."""
    own = {t: admittance(subcircuit, FREQUENCY, t) for t in TEMPERATURES}
    spice = simulate(written, subcircuit, FREQUENCY, TEMPERATURES)
    for t in TEMPERATURES:
        check_ports(network(FREQUENCY, own[t], f"{subcircuit.name} at {t:g} C"))
        check_ports(network(FREQUENCY, spice[t], f"ngspice {subcircuit.name} at {t:g} C"))
    yd_error = max(relative_error(differential(own[t]), differential(spice[t]))
                   for t in TEMPERATURES)
    y_error = max(matrix_error(own[t], spice[t]) for t in TEMPERATURES)
    return own, spice, yd_error, y_error


def figure_error(first, second):
    """Largest relative difference between two sets of figures."""
    return max(abs(b - a) / abs(a) for a, b in zip(astuple(first), astuple(second)))


def print_figures(results):
    rows = (
        ("L at 100 MHz", "nH", lambda r: r.inductance * 1e9, "{:.3f}"),
        ("Q peak", "", lambda r: r.q_peak, "{:.2f}"),
        ("frequency of Q peak", "GHz", lambda r: r.q_peak_frequency / 1e9, "{:.3f}"),
        ("Q at 2.4 GHz", "", lambda r: r.q_operating, "{:.2f}"),
        ("self-resonant frequency", "GHz", lambda r: r.self_resonance / 1e9, "{:.3f}"),
        ("own capacitance at 2.4 GHz", "fF", lambda r: r.own_capacitance * 1e15, "{:.1f}"),
    )
    header = "".join(f"{t:>10g} C" for t in results)
    print(f"{'figure':<28}{'unit':<6}{header}")
    for label, unit, get, style in rows:
        cells = "".join(f"{style.format(get(r)):>12}" for r in results.values())
        print(f"{label:<28}{unit:<6}{cells}")


def limit_failures(result):
    failures = []
    low, high = SELF_RESONANCE_RANGE
    if not low <= result.self_resonance <= high:
        failures.append(f"self-resonance {result.self_resonance / 1e9:.3f} GHz "
                        f"outside {low / 1e9:g} to {high / 1e9:g} GHz")
    low, high = Q_PEAK_RANGE
    if not low <= result.q_peak <= high:
        failures.append(f"Q peak {result.q_peak:.2f} outside {low:g} to {high:g}")
    low, high = Q_PEAK_FREQUENCY_RANGE
    if not low <= result.q_peak_frequency <= high:
        failures.append(f"Q peak at {result.q_peak_frequency / 1e9:.3f} GHz "
                        f"outside {low / 1e9:g} to {high / 1e9:g} GHz")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m coil",
        description="Write the spiral coil subcircuit and check it against ngspice .ac.")
    parser.add_argument("--output", default="cells/sullcvco_coil.spice",
                        help="subcircuit file to write (default: %(default)s)")
    args = parser.parse_args(argv)

    # write and read back
    subcircuit = spiral()
    command = f"python3 -m coil --output {args.output}"
    output = Path(args.output)
    output.write_text(format_subcircuit(subcircuit, "5 nH spiral network", command))
    if not same_network(read_subcircuit(output, subcircuit.name), subcircuit):
        print(f"error: {output} does not read back as the element table", file=sys.stderr)
        return 1
    print(f"wrote {output}")

    # own admittance against ngspice
    try:
        own, spice, yd_error, y_error = compare(subcircuit, output)
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    temperatures = ", ".join(f"{t:g}" for t in TEMPERATURES)
    print(f"ngspice .ac against numpy, {len(FREQUENCY)} points from "
          f"{FREQUENCY[0] / 1e6:g} MHz to {FREQUENCY[-1] / 1e9:g} GHz at {temperatures} C")
    print(f"  largest relative error of Yd  {yd_error:.2e}  (tolerance {TOLERANCE:g})")
    print(f"  largest relative error of Y   {y_error:.2e}  (tolerance {TOLERANCE:g})")

    # figures
    try:
        results = {t: figures(FREQUENCY, own[t], LOW_FREQUENCY, OPERATING_FREQUENCY)
                   for t in TEMPERATURES}
        spice_error = max(
            figure_error(results[t],
                         figures(FREQUENCY, spice[t], LOW_FREQUENCY, OPERATING_FREQUENCY))
            for t in TEMPERATURES)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"  largest relative difference of the figures below  {spice_error:.2e}")
    print()
    print_figures(results)

    failures = limit_failures(results[CHECKED_TEMPERATURE])
    if max(yd_error, y_error, spice_error) > TOLERANCE:
        failures.append("ngspice and numpy disagree beyond the tolerance")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0
