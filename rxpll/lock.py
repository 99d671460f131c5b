"""Phase error, lock and divider counts from the loop bench's edge times."""

import numpy as np


class LockError(ValueError):
    """Edges that cannot be paired or counted: missing, short or garbled."""


def _edges(values, name, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise LockError(f"{name} must be one-dimensional")
    if values.size < least:
        raise LockError(f"{name} has {values.size} edges, fewer than {least}")
    if not np.all(np.isfinite(values)):
        raise LockError(f"{name} holds a non-finite time")
    if np.any(np.diff(values) <= 0):
        raise LockError(f"{name} is not in increasing order")
    return values


def cycle_starts(reference, start):
    """The first START edge of every reference cycle, and how many more edges the cycles held.

    The timed edge is the first one after REF rises. The DTC can give a second, late rise when
    its code changes while the falling REF edge is inside it. The TDC's capture flop is set or
    held clear by then, so that edge is counted and reported, not timed.
    """
    reference = _edges(reference, "reference", least=2)
    start = _edges(start, "start")
    period = float(np.median(np.diff(reference)))
    bounds = np.append(reference, reference[-1] + period)
    found, extra = [], 0
    for begin, end in zip(bounds[:-1], bounds[1:]):
        inside = start[(start >= begin) & (start < end)]
        if inside.size == 0:
            raise LockError(f"no START edge in the cycle from {begin:.4e} s")
        found.append(inside[0])
        extra += inside.size - 1
    return np.array(found), period, extra


def phase_errors(reference, start, stop, centre):
    """Per reference cycle, STOP less START less the TDC's centre, in seconds.

    Each START is paired with the nearest STOP within half a reference period. A cycle whose
    STOP is missing gives nan, so it can never count as locked.
    """
    start, period, _ = cycle_starts(reference, start)
    stop = _edges(stop, "stop")
    if not np.isfinite(centre):
        raise LockError("the TDC centre is not finite")
    right = np.searchsorted(stop, start)
    left = np.clip(right - 1, 0, stop.size - 1)
    right = np.clip(right, 0, stop.size - 1)
    nearest = np.where(np.abs(stop[left] - start) <= np.abs(stop[right] - start), stop[left], stop[right])
    errors = np.where(np.abs(nearest - start) < period / 2, nearest - start - centre, np.nan)
    return errors


def _errors(errors, last):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise LockError("phase errors must be one-dimensional")
    if errors.size < last:
        raise LockError(f"{errors.size} cycles, fewer than the {last} that lock is judged on")
    return errors


def residual(errors, last=40):
    """Worst |phase error| over the last cycles; inf when one of them has no STOP."""
    tail = _errors(errors, last)[-last:]
    if not np.all(np.isfinite(tail)):
        return float("inf")
    return float(np.max(np.abs(tail)))


def locked(errors, window=5e-12, last=40):
    return residual(errors, last) <= window


def settle_index(errors, window=5e-12):
    """First cycle from which every later phase error stays within the window; None if never."""
    errors = _errors(errors, 1)
    inside = np.isfinite(errors) & (np.abs(errors) <= window)
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def bus_values(t, lines, times, level):
    """Integer value of a bus (lines MSB first) sampled at each of times."""
    t = _edges(t, "time", least=2)
    times = np.asarray(times, dtype=float)
    if not lines:
        raise LockError("a bus needs at least one line")
    if times.size and (np.min(times) < t[0] or np.max(times) > t[-1]):
        raise LockError("a sample time lies outside the waveform")
    value = np.zeros(times.size, dtype=int)
    for line in lines:
        line = np.asarray(line, dtype=float)
        if line.shape != t.shape or not np.all(np.isfinite(line)):
            raise LockError("a bus line does not match the time axis")
        value = 2 * value + (np.interp(times, t, line) > level)
    return value


def division_counts(clock, stop, p_values, base=16):
    """Clock edges counted between successive STOP edges, and the 16 + P commanded for each.

    p_values[k] is P as the MMD loaded it at the output edge that led to STOP edge k.
    """
    clock = _edges(clock, "clock", least=2)
    stop = _edges(stop, "stop", least=2)
    p_values = np.asarray(p_values)
    if p_values.shape != stop.shape:
        raise LockError("one P value is needed for every STOP edge")
    if stop[0] < clock[0] or stop[-1] > clock[-1]:
        raise LockError("the STOP edges reach past the clock record")
    counted = np.diff(np.searchsorted(clock, stop, side="right"))
    expected = base + p_values[:-1].astype(int)
    return counted, expected


def count_errors(clock, stop, p_values, base=16):
    counted, expected = division_counts(clock, stop, p_values, base)
    return int(np.count_nonzero(counted != expected))


def agreement(transistor, model, stepped, after=10):
    """Model against transistors on a phase step, in percent.

    transistor and model are phase errors per REF edge, and stepped indexes in each the first
    edge that carries the step. Each run is taken from its own error on the edge before the step,
    since the transistor run starts from initial conditions and is still pulling in by a few
    picoseconds there. The figure is the difference between the two moves at the tenth edge
    after the step, over the correction that the model has made by then.
    """
    moves, corrections = [], []
    for name, errors, first in (("transistor", transistor, stepped[0]), ("model", model, stepped[1])):
        errors = np.asarray(errors, dtype=float)
        if errors.ndim != 1 or not 1 <= first or first + after >= errors.size:
            raise LockError(f"the {name} run does not reach from the edge before its step to {after} after it")
        before, at, later = errors[[first - 1, first, first + after]]
        if not np.all(np.isfinite([before, at, later])):
            raise LockError(f"the {name} run has no phase error before the step, at it or {after} edges after it")
        moves.append(later - before)
        corrections.append(at - later)
    if corrections[1] == 0:
        raise LockError("the model made no correction after the step")
    return float(100 * abs(moves[0] - moves[1]) / abs(corrections[1]))
