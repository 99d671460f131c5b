"""Spacing and duty cycle of the eight lane phases, and the code search that puts a ring at 4.8 GHz."""

import dataclasses

import numpy as np

from rxpll import measure

PHASES = 8
FINE_MID = 128
FINE_TOP = 255
BANDS = 32


@dataclasses.dataclass
class Phases:
    """Figures of one run. spacing[k] is the mean lag from OUTk to OUTk+1 (OUT7 to OUT0 last)
    less T/8, in seconds, and duty[k] the share of each period that OUTk spends high."""
    period: float
    spacing: np.ndarray
    duty: np.ndarray
    cycles: int


def edges(time, wave, level, start):
    """Rising and falling crossings of level after start."""
    time, wave = measure._arrays(time, wave)
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"the waveform ends before {start:.4g} s")
    time, wave = time[inside], wave[inside]
    return measure.crossings(time, wave, level, rising=True), measure.crossings(time, wave, level, rising=False)


def lags(first, second):
    """For each edge of first, the time to the next edge of second strictly after it, where one exists."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    index = np.searchsorted(second, first, side="right")
    found = index < second.size
    return second[index[found]] - first[found]


def duty_cycle(rises, falls):
    """Mean high share over every whole period between rising edges."""
    if rises.size < 2:
        raise measure.MeasureError("fewer than two rising edges")
    shares = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} falling edges between rising edges at {start:.4g} s and {end:.4g} s")
        shares.append((inside[0] - start) / (end - start))
    return float(np.mean(shares))


def measure_phases(time, waves, level, start, cycles=3, drift=0.002):
    """Phases figures from OUT0 to OUT7 sampled on one time axis, after start.

    Every phase must show at least cycles whole periods. The run counts as unsettled, and
    raises, when the mean period of the second half of the window differs from the first half
    by more than drift (a share), or when one phase's period is off the others by as much.
    """
    if len(waves) != PHASES:
        raise measure.MeasureError(f"{len(waves)} phases, {PHASES} needed")
    rises, falls, periods = [], [], []
    for k, wave in enumerate(waves):
        up, down = edges(time, wave, level, start)
        if up.size < cycles + 1:
            raise measure.MeasureError(f"OUT{k} has {max(up.size - 1, 0)} whole periods after {start:.4g} s, {cycles} needed")
        rises.append(up)
        falls.append(down)
        periods.append((up[-1] - up[0]) / (up.size - 1))
    period = float(np.mean(periods))
    if max(abs(value - period) for value in periods) > drift * period:
        raise measure.MeasureError(f"the phases run at periods of {min(periods):.5g} to {max(periods):.5g} s")

    intervals = np.concatenate([np.diff(up) for up in rises])
    centres = np.concatenate([(up[:-1] + up[1:]) / 2 for up in rises])
    middle = np.median(centres)
    early, late = intervals[centres < middle], intervals[centres >= middle]
    if early.size and late.size and abs(late.mean() - early.mean()) > drift * period:
        raise measure.MeasureError(f"the period drifts from {early.mean():.5g} to {late.mean():.5g} s")

    spacing = np.empty(PHASES)
    for k in range(PHASES):
        lag = lags(rises[k], rises[(k + 1) % PHASES])
        if lag.size < cycles:
            raise measure.MeasureError(f"OUT{k} to OUT{(k + 1) % PHASES}: {lag.size} edge pairs, {cycles} needed")
        spacing[k] = lag.mean() - period / PHASES
    duty = np.array([duty_cycle(up, down) for up, down in zip(rises, falls)])
    return Phases(period, spacing, duty, min(up.size for up in rises) - 1)


def worst(results):
    """Worst figures over {seed: Phases}.

    Returns {"spacing": (|error| s, seed, k), "duty_min": (share, seed, k), "duty_max": (share, seed, k)},
    k being the phase, or for spacing the first phase of the pair.
    """
    if not results:
        raise ValueError("no results")
    spacing = max((abs(value), seed, k) for seed, found in results.items() for k, value in enumerate(found.spacing))
    lowest = min((value, seed, k) for seed, found in results.items() for k, value in enumerate(found.duty))
    highest = max((value, seed, k) for seed, found in results.items() for k, value in enumerate(found.duty))
    return {"spacing": spacing, "duty_min": lowest, "duty_max": highest}


def range_ends(ranges):
    """Worst ends of the tuning range over {seed: (frequency at the lowest code, at the highest)}.

    Returns {"low": (highest low end, seed), "high": (lowest high end, seed)}, in Hz.
    """
    if not ranges:
        raise ValueError("no seed's range")
    for seed, ends in ranges.items():
        if ends is None or len(ends) != 2 or not all(np.isfinite(hz) and hz > 0 for hz in ends):
            raise ValueError(f"seed {seed} has range ends {ends}")
        if ends[1] <= ends[0]:
            raise ValueError(f"seed {seed} runs at {ends[0]:.6g} Hz at the lowest code and {ends[1]:.6g} Hz at the highest")
    low = max((ends[0], seed) for seed, ends in ranges.items())
    high = min((ends[1], seed) for seed, ends in ranges.items())
    return {"low": low, "high": high}


# Code search

class Tuning:
    """Ring frequency against code, from a few points measured without mismatch.

    The period at FINE 128 is taken as linear in BAND between the measured bands, and beyond
    them, because each band bit switches a capacitor. FINE scales the frequency linearly, with
    the relative slope measured across one band. The fit only steers the search, since each
    run's own frequency decides.
    """

    def __init__(self, table, slope_band):
        middles = {band: hz for (band, fine), hz in table.items() if fine == FINE_MID}
        if len(middles) < 2:
            raise ValueError("the tuning needs two bands or more at FINE 128")
        for (band, fine), hz in table.items():
            if not (np.isfinite(hz) and hz > 0):
                raise ValueError(f"band {band} fine {fine} has frequency {hz}")
        self.bands = np.array(sorted(middles), dtype=float)
        self.periods = np.array([1 / middles[band] for band in sorted(middles)])
        if np.any(np.diff(self.periods) >= 0):
            raise ValueError("the period does not fall as BAND rises")
        ends = [(band, fine) for band, fine in ((slope_band, 0), (slope_band, FINE_TOP), (slope_band, FINE_MID))]
        if any(point not in table for point in ends):
            raise ValueError(f"band {slope_band} needs FINE 0, 128 and 255")
        low, high, middle = (table[point] for point in ends)
        if high <= low:
            raise ValueError(f"band {slope_band} does not rise with FINE")
        self.slope = (high - low) / (FINE_TOP * middle)

    def middle(self, band):
        bands, periods = self.bands, self.periods
        if band <= bands[0]:
            period = periods[0] + (band - bands[0]) * (periods[1] - periods[0]) / (bands[1] - bands[0])
        elif band >= bands[-1]:
            period = periods[-1] + (band - bands[-1]) * (periods[-1] - periods[-2]) / (bands[-1] - bands[-2])
        else:
            period = np.interp(band, bands, periods)
        if period <= 0:
            raise ValueError(f"the tuning fit reaches zero period at band {band}")
        return 1 / period

    def frequency(self, band, fine):
        return self.middle(band) * (1 + self.slope * (fine - FINE_MID))

    def code(self, target):
        """(band, fine, reached): the code whose fitted frequency is target, FINE nearest mid-code.
        When no code reaches target, the nearest end of the range, with reached False."""
        best = None
        for band in range(BANDS):
            fine = FINE_MID + (target / self.middle(band) - 1) / self.slope
            if 0 <= fine <= FINE_TOP:
                fine = int(round(fine))
                if best is None or abs(fine - FINE_MID) < abs(best[1] - FINE_MID):
                    best = (band, fine)
        if best is not None:
            return best[0], best[1], True
        if target < self.frequency(0, 0):
            return 0, 0, False
        return BANDS - 1, FINE_TOP, False

    def within_band(self, band, fine, frequency, target):
        """(band, fine, reached): the FINE code that brings a run at (band, fine), which measured
        frequency, to target in the same band, along the fit's slope. Out of range, the nearer
        end of FINE, with reached False."""
        if not (np.isfinite(frequency) and frequency > 0 and np.isfinite(target) and target > 0):
            raise ValueError(f"frequencies {frequency} and {target} must be positive")
        scale = target / frequency * (1 + self.slope * (fine - FINE_MID))
        code = int(round(FINE_MID + (scale - 1) / self.slope))
        if 0 <= code <= FINE_TOP:
            return band, code, True
        return band, min(max(code, 0), FINE_TOP), False


def nearest_run(runs, target):
    """The (band, fine, frequency) of runs whose frequency is nearest target, as a share."""
    if not runs:
        raise ValueError("no run to start from")
    return min(runs, key=lambda run: abs(run[2] / target - 1))
