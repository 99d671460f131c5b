"""Edge timing, frequency and duty cycle from sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    """A waveform that gives no answer: empty, garbled, or without the edges asked for."""


def _arrays(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if t.size < 2:
        raise MeasureError("a waveform needs two samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, linearly interpolated, rising or falling only."""
    t, v = _arrays(t, v)
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1, t0, t1 = v[index], v[index + 1], t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(t, v, level):
    edges = crossings(t, v, level, rising=True)
    if edges.size < 2:
        raise MeasureError("fewer than two rising edges")
    return np.diff(edges)


def frequency(t, v, level, skip=2):
    """Mean frequency over whole cycles, after the first skip rising edges."""
    edges = crossings(t, v, level, rising=True)[skip:]
    if edges.size < 2:
        raise MeasureError(f"fewer than two rising edges after skipping {skip}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(t, v, level, skip=2):
    """Mean share of each whole cycle spent above level, after the first skip rising edges."""
    rises = crossings(t, v, level, rising=True)[skip:]
    falls = crossings(t, v, level, rising=False)
    if rises.size < 2:
        raise MeasureError(f"fewer than two rising edges after skipping {skip}")
    high = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise MeasureError("a cycle without exactly one falling edge")
        high.append((inside[0] - start) / (end - start))
    return float(np.mean(high))


def next_edges(reference, edges):
    """For each reference time, the first edge at or after it; nan where there is none."""
    reference, edges = np.asarray(reference, dtype=float), np.sort(np.asarray(edges, dtype=float))
    index = np.searchsorted(edges, reference)
    found = np.full(reference.shape, np.nan)
    inside = index < edges.size
    found[inside] = edges[index[inside]]
    return found
