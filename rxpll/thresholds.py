"""Threshold arithmetic of the 2-D Vernier TDC: code order, reconstruction, search and figures."""

import numpy as np

X_TAPS = 11
Y_TAPS = 4
LATCHES = 32


class ThresholdError(ValueError):
    """Input that gives no threshold: wrong length, not finite, or a search that never closed."""


def latch_of_code(code):
    """(Q index, X tap, Y tap) of the latch whose threshold is code * Delta."""
    if not 0 <= code < LATCHES:
        raise ThresholdError(f"code {code} is outside 0..{LATCHES - 1}")
    row, column = divmod(code, 4)
    return 8 * column + row, column + row, column


def _vector(values, length, name):
    array = np.asarray(values, dtype=float)
    if array.shape != (length,):
        raise ThresholdError(f"{name} must hold {length} values, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ThresholdError(f"{name} holds a value that is not finite")
    return array


def reconstruct(conversions, leads, rounds=4):
    """Thresholds in code order from timed conversions and latch leads.

    conversions is a list of (dt, x_taps, y_taps), where dt is t_STOP - t_START of that
    conversion, x_taps the 11 X tap delays after START and y_taps the 4 Y tap delays after
    STOP. leads holds, in Q index order, how far each latch's X input must lead its Y input
    for Q to go high. A tap delay moves slightly with the data, so each threshold takes the tap
    delays interpolated at its own dt, found by a fixed number of rounds.
    """
    if not conversions:
        raise ThresholdError("no timed conversion")
    leads = _vector(leads, LATCHES, "leads")
    table = sorted((float(dt), _vector(x, X_TAPS, "x_taps"), _vector(y, Y_TAPS, "y_taps"))
                   for dt, x, y in conversions)
    times = np.array([row[0] for row in table])
    if not np.all(np.isfinite(times)):
        raise ThresholdError("a conversion's dt is not finite")
    if np.any(np.diff(times) <= 0):
        raise ThresholdError("two conversions have the same dt")
    x_table = np.array([row[1] for row in table])
    y_table = np.array([row[2] for row in table])

    latches = [latch_of_code(code) for code in range(LATCHES)]
    middle = len(table) // 2
    thresholds = np.array([x_table[middle, x] - y_table[middle, y] + leads[q] for q, x, y in latches])
    for _ in range(rounds):
        thresholds = np.array([np.interp(thresholds[code], times, x_table[:, x])
                               - np.interp(thresholds[code], times, y_table[:, y]) + leads[q]
                               for code, (q, x, y) in enumerate(latches)])
    return thresholds


def lsb(thresholds):
    """Span of the thresholds from first to last over 31 steps."""
    thresholds = _vector(thresholds, LATCHES, "thresholds")
    return (thresholds[-1] - thresholds[0]) / (LATCHES - 1)


def reversals(thresholds):
    """Steps between neighbouring thresholds, in code order, that are zero or negative."""
    thresholds = _vector(thresholds, LATCHES, "thresholds")
    return int(np.count_nonzero(np.diff(thresholds) <= 0))


def disagreements(thresholds, dt, q_bits, guard):
    """Codes whose latch read against its threshold by more than guard in a conversion at dt."""
    thresholds = _vector(thresholds, LATCHES, "thresholds")
    q_bits = np.asarray(q_bits, dtype=bool)
    if q_bits.shape != (LATCHES,):
        raise ThresholdError(f"q_bits must hold {LATCHES} values")
    wrong = []
    for code in range(LATCHES):
        q = latch_of_code(code)[0]
        if (dt > thresholds[code] + guard and not q_bits[q]) or (dt < thresholds[code] - guard and q_bits[q]):
            wrong.append(code)
    return wrong


def decision_times(thresholds, x_taps, y_taps, resolve):
    """Time from the later of START and STOP until each latch decides, with STOP at its threshold.

    resolve holds, in Q index order, the time each latch takes from its later input to a decision.
    """
    thresholds = _vector(thresholds, LATCHES, "thresholds")
    x_taps = _vector(x_taps, X_TAPS, "x_taps")
    y_taps = _vector(y_taps, Y_TAPS, "y_taps")
    resolve = _vector(resolve, LATCHES, "resolve")
    times = np.empty(LATCHES)
    for code in range(LATCHES):
        q, x, y = latch_of_code(code)
        threshold = thresholds[code]
        times[code] = max(x_taps[x], threshold + y_taps[y]) - max(0.0, threshold) + resolve[q]
    return times


class Bisection:
    """Parallel bisection of the delay at which each of several latches changes its decision.

    The probe is the delay of the Y edge after the X edge at the sources, so Q = 1 above the
    switching point. Each probe also records the lead measured at the latch inputs, and the
    result is the mean of the leads at the two ends of the final bracket.
    """

    def __init__(self, lower, upper, count=LATCHES):
        if not (np.isfinite(lower) and np.isfinite(upper) and lower < upper):
            raise ThresholdError(f"bad bracket {lower} .. {upper}")
        self.low = np.full(count, float(lower))
        self.high = np.full(count, float(upper))
        self.low_lead = np.full(count, np.nan)
        self.high_lead = np.full(count, np.nan)
        self.count = count

    def probes(self):
        return 0.5 * (self.low + self.high)

    def update(self, probes, high, leads, decided=None):
        """Record one round. high is Q = 1, and an undecided latch closes its bracket there."""
        probes = _vector(probes, self.count, "probes")
        leads = _vector(leads, self.count, "leads")
        high = np.asarray(high, dtype=bool)
        decided = np.ones(self.count, dtype=bool) if decided is None else np.asarray(decided, dtype=bool)
        if high.shape != (self.count,) or decided.shape != (self.count,):
            raise ThresholdError(f"outcomes must hold {self.count} values")
        up = decided & high
        down = decided & ~high
        self.high[up], self.high_lead[up] = probes[up], leads[up]
        self.low[down], self.low_lead[down] = probes[down], leads[down]
        stuck = ~decided
        self.low[stuck] = self.high[stuck] = probes[stuck]
        self.low_lead[stuck] = self.high_lead[stuck] = leads[stuck]

    def result(self):
        """Lead of every latch at its switching point. A bracket end never probed raises."""
        never = np.nonzero(np.isnan(self.low_lead) | np.isnan(self.high_lead))[0]
        if never.size:
            raise ThresholdError(f"latches {never.tolist()} never switched inside the bracket")
        return 0.5 * (self.low_lead + self.high_lead)

    def width(self):
        return float(np.max(self.high - self.low))
