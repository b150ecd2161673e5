# ----------------------------------------------------------------------------
# waveform.py  -  wrdata reader, zero crossings and windowed frequency
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A waveform is missing, unreadable or too short to measure."""


def read_columns(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, as {name: array}, the scale under its own name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path.name}: fewer than two data rows")
    header = lines[0].split()
    missing = [name for name in [scale, *names] if name not in header]
    if missing:
        raise MeasureError(f"{path.name}: no column {', '.join(missing)}")
    rows = [line.split() for line in lines[1:]]
    short = [number for number, row in enumerate(rows, 2) if len(row) != len(header)]
    if short:
        raise MeasureError(f"{path.name}: line {short[0]} does not have {len(header)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path.name}: unreadable number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: holds a value that is not finite")
    columns = {name: data[:, header.index(name)] for name in [scale, *names]}
    if np.any(np.diff(columns[scale]) <= 0):
        raise MeasureError(f"{path.name}: {scale} does not rise")
    return columns


def rising_crossings(time, signal):
    """Times at which signal rises through zero, interpolated linearly."""
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    index = np.nonzero(below & above)[0]
    share = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def cycles(crossings, times):
    """Cycle count at each time, linear in phase between crossings."""
    times = np.asarray(times, dtype=float)
    if len(crossings) < 2 or times.min() < crossings[0] or times.max() > crossings[-1]:
        raise MeasureError("a window lies outside the counted cycles")
    return np.interp(times, crossings, np.arange(len(crossings), dtype=float))


def mean_frequency(crossings, start, stop):
    """Mean frequency between two times, from the cycles counted between them."""
    if stop <= start:
        raise MeasureError("a window ends before it starts")
    counted = cycles(crossings, [start, stop])
    return (counted[1] - counted[0]) / (stop - start)


def window_frequency(crossings, centres, width):
    """Frequency averaged over a window of the given width about each centre."""
    centres = np.asarray(centres, dtype=float)
    counted_after = cycles(crossings, centres + width / 2)
    counted_before = cycles(crossings, centres - width / 2)
    return (counted_after - counted_before) / width
