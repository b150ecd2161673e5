# ----------------------------------------------------------------------------
# steady.py  -  per-cycle peaks and the core's own current
# ----------------------------------------------------------------------------
import re

import numpy as np

from .waveform import MeasureError, rising_crossings

# ----------------------------------------------------------------------------
# Core current probe
# ----------------------------------------------------------------------------
# A zero-volt source in the core's tail lead tells the core's own current
# from the bench's current at the tail node.
PROBE = "vcoretail"
CORE_CURRENT = f"i(v.xdut.xmacro.{PROBE})"


def probed_tail(text):
    """The upper levels with a zero-volt source between the tail node and
    the core's tail terminal."""
    pattern = re.compile(r"^(xcore\s+tankp\s+tankn\s+)tail(\s+.*sullcvco_core\s*)$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise MeasureError("the top level has no single xcore line on tankp, tankn and tail")
    return pattern.sub(rf"\1coretail\2\n{PROBE} tail coretail 0", text)


# ----------------------------------------------------------------------------
# Peaks and means
# ----------------------------------------------------------------------------
def cycle_peaks(time, signal):
    """Time and value of the peak of each whole cycle, a cycle running from
    one rising zero crossing to the next: the vertex of the parabola through
    the cycle's highest sample and its two neighbours. At 20 ps, 21 samples
    of a 2.4 GHz cycle, the highest sample alone lies up to 1.1 % below a
    sine's peak, and the vertex within 0.02 %."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 3:
        raise MeasureError("time and signal need the same length, at least three samples")
    if not np.all(np.isfinite(signal)) or not np.all(np.isfinite(time)):
        raise MeasureError("a sample is not a number")
    crossings = rising_crossings(time, signal)
    if len(crossings) < 2:
        raise MeasureError("the signal has no whole cycle")
    edges = np.searchsorted(time, crossings)
    index = np.array([first + np.argmax(signal[first:last])
                      for first, last in zip(edges[:-1], edges[1:])])
    # The highest sample of a cycle lies after its rising crossing and
    # before the next, so both neighbours exist.
    t0, t1, t2 = time[index - 1], time[index], time[index + 1]
    y0, y1, y2 = signal[index - 1], signal[index], signal[index + 1]
    # slopes of the two chords and the parabola's second divided difference
    s01 = (y1 - y0) / (t1 - t0)
    s12 = (y2 - y1) / (t2 - t1)
    curve = (s12 - s01) / (t2 - t0)
    # vertex of y = y1 + b (t - t1) + curve (t - t1)^2, b the slope at t1;
    # a flat top (curve not below zero) keeps the sample itself
    b = s01 + curve * (t1 - t0)
    bent = curve < 0
    shift = np.where(bent, -b / (2 * np.where(bent, curve, -1.0)), 0.0)
    shift = np.clip(shift, t0 - t1, t2 - t1)
    peaks = y1 + b * shift + curve * shift ** 2
    return t1 + shift, np.maximum(peaks, y1)


def peaks_within(times, peaks, start, stop):
    """The peaks that fall between two times, at least two of them."""
    times = np.asarray(times, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if stop <= start:
        raise MeasureError("a window ends before it starts")
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two peaks between {start * 1e9:g} and {stop * 1e9:g} ns")
    return peaks[inside]


def peak_spread(peaks):
    """Largest deviation of a peak from the peaks' mean, % of that mean."""
    peaks = np.asarray(peaks, dtype=float)
    if peaks.size < 2:
        raise MeasureError("fewer than two peaks")
    if not np.all(np.isfinite(peaks)):
        raise MeasureError("a peak is not a number")
    mean = peaks.mean()
    if mean <= 0:
        raise MeasureError(f"the peaks' mean of {mean:g} is not positive")
    return float(np.max(np.abs(peaks - mean)) / mean * 100)


def time_mean(time, values, start, stop):
    """Mean of a waveform between two times, weighted by time, so that
    ngspice's uneven steps count for what they span."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if stop <= start:
        raise MeasureError("a window ends before it starts")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start * 1e9:g} to {stop * 1e9:g} ns lies outside "
                           f"the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (stop - start))


def worst(figures):
    """Name and value of the largest figure."""
    if not figures:
        raise MeasureError("no figures to pick the worst from")
    values = np.array(list(figures.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a figure is not a number")
    name = list(figures)[int(np.argmax(values))]
    return name, float(figures[name])
