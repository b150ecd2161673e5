# ----------------------------------------------------------------------------
# supply_step.py  -  frequency deviation after supply steps
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from .waveform import (MeasureError, mean_frequency, read_columns,
                       rising_crossings, window_frequency)

WINDOW = 1e-9
SETTLED = 8e-9
GUARD = 0.5e-9
GRID = 10e-12
LEAST_EDGES = 8


def edges(time, supply):
    """Times at which the supply crosses halfway between its two levels,
    and the step between the levels."""
    base = supply[0]
    step = supply[np.argmax(np.abs(supply - base))] - base
    if abs(step) < 1e-3:
        raise MeasureError("the supply never steps")
    level = (supply - base) / step > 0.5
    index = np.nonzero(level[1:] != level[:-1])[0]
    share = (base + step / 2 - supply[index]) / (supply[index + 1] - supply[index])
    return time[index] + share * (time[index + 1] - time[index]), step


def settled_frequency(crossings, first):
    """Mean frequency over the SETTLED before the first edge. It and the
    level means keep clear of the edges, because a cycle that spans an edge
    is counted at its mean frequency."""
    return mean_frequency(crossings, first - GUARD - SETTLED, first - GUARD)


def step_figures(time, difference, supply):
    """Figures of one run: the settled frequency before the first step, the
    largest deviation of the 1 ns mean from it, and the mean frequency on
    each level after the first step."""
    crossings = rising_crossings(time, difference)
    times, step = edges(time, supply)
    if len(times) < LEAST_EDGES:
        raise MeasureError(f"{len(times)} supply edges, fewer than {LEAST_EDGES}")

    first = times[0]
    settled = settled_frequency(crossings, first)

    stop = crossings[-1] - WINDOW / 2
    centres = np.arange(first + WINDOW / 2, stop, GRID)
    deviation = window_frequency(crossings, centres, WINDOW) - settled
    worst = np.max(np.abs(deviation))

    boundaries = np.append(times, crossings[-1])
    levels = [mean_frequency(crossings, start + 2 * GUARD, end - GUARD)
              for start, end in zip(boundaries[:-1], boundaries[1:])]
    stepped = np.mean(levels[0::2])
    unstepped = np.mean(levels[1::2])

    return {
        "edges": len(times),
        "step_mv": step * 1e3,
        "f_settled_ghz": settled / 1e9,
        "peak_mhz": worst / 1e6,
        "mhz_per_v": worst / 1e6 / abs(step),
        "levels_mhz_per_v": (stepped - unstepped) / 1e6 / step,
    }


def main(folder):
    columns = read_columns(Path(folder) / "supply_step.txt", ["vd", "v(vdd)"])
    figures = step_figures(columns["time"], columns["vd"], columns["v(vdd)"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"supply_step: {error}", file=sys.stderr)
        sys.exit(1)
