"""Waveform measurements: edges, periods, phase errors and amplitudes."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path, expect=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by vector name, the scale under its own name
    (time or frequency). A missing, empty, ragged or non-numeric file raises
    WaveformError, as does a scale that does not increase.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: the scale {names[0]} does not increase")
    table = {name: data[:, column] for column, name in enumerate(names)}
    for name in expect or ():
        if name not in table:
            raise WaveformError(f"{path}: no vector {name} (has {', '.join(names)})")
    return table


def require_span(table, stop, name="time"):
    """A waveform that ends before the run's stop time was cut short."""
    end = table[name][-1]
    if end < stop * (1 - 1e-6):
        raise WaveformError(f"the waveform ends at {end:g} s, before the stop time {stop:g} s")


def crossings(t, v, level=0.0, rising=True):
    """Times at which v crosses level in one direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.size < 2:
        raise WaveformError("time and value must be arrays of the same length, two samples or more")
    below, above = v[:-1], v[1:]
    if rising:
        hits = np.nonzero((below < 0) & (above >= 0))[0]
    else:
        hits = np.nonzero((below > 0) & (above <= 0))[0]
    fraction = below[hits] / (below[hits] - above[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def frequency(t, v, level=0.0, start=0.0):
    """Mean frequency from the rising crossings after start, in Hz."""
    edges = crossings(t, v, level, rising=True)
    edges = edges[edges >= start]
    if edges.size < 4:
        raise WaveformError(f"only {edges.size} rising crossings of {level} after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def amplitude(t, v, start=0.0):
    """Half the peak-to-peak value after start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    window = v[t >= start]
    if window.size < 2:
        raise WaveformError(f"no samples after {start:g} s")
    return 0.5 * (window.max() - window.min())


def average(t, v, start, stop):
    """Time average of v over [start, stop], by the trapezoid rule."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the run {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return np.trapezoid(values, times) / (stop - start)


def phase_errors(ref_edges, fb_edges, period):
    """Pair each reference edge with the feedback edge within half a period and return fb - ref.

    A positive error means that the feedback edge is late. A reference edge
    with no feedback edge, or with two, within half a period is an error,
    because the loop has slipped a cycle or the divider has stopped.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise WaveformError("no edges to pair")
    errors = []
    for edge in ref_edges:
        near = fb_edges[np.abs(fb_edges - edge) < 0.5 * period]
        if near.size != 1:
            raise WaveformError(f"{near.size} feedback edges within half a period of the reference edge at {edge:g} s")
        errors.append(near[0] - edge)
    return np.array(errors)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WaveformError("nothing to take the worst of")
    return values[np.argmax(np.abs(values))]
