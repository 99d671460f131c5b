"""Phase noise of the ring from its impulse sensitivity and the noise currents at each instant.

Every spectrum here is one-sided. y is the ring's fractional frequency error, so the excess time
it accumulates has S_tau(f) = S_y(f) / (2 pi f)^2, and the phase at carrier f0 has
S_phi = (2 pi f0)^2 S_tau, with L(f) = S_phi / 2.
"""

import math

import numpy as np

from rxpll.noise.ring import periodic_interp

# The white and flicker parts of each node's noise are fitted up to this frequency. Above it the
# holding current picks up capacitive terms that the ring never sees as noise.
FIT_LIMIT = 100e6


def white_flicker(frequency, spectrum, limit=FIT_LIMIT):
    """(W, F) of spectrum ~ W + F / f, fitted on relative error at frequencies up to limit."""
    frequency, spectrum = np.asarray(frequency, dtype=float), np.asarray(spectrum, dtype=float)
    if frequency.shape != spectrum.shape or frequency.ndim != 1:
        raise ValueError("frequency and spectrum must be one-dimensional and of equal length")
    inside = (frequency > 0) & (frequency <= limit)
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than three points to fit white and flicker noise")
    if not (np.all(np.isfinite(spectrum[inside])) and np.all(spectrum[inside] > 0)):
        raise ValueError("a noise spectrum is not finite and positive")
    f, s = frequency[inside], spectrum[inside]
    matrix = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(s), rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


def node_sensitivity(position, seconds_per_coulomb, node, phases, points):
    """Sensitivity of ring node `node` at positions `points`, from R0's kicks.

    Node k lags R0 by k / phases of a cycle, so a kick on it at x acts like one on R0 at x - k / phases.
    """
    return periodic_interp(position, seconds_per_coulomb, np.asarray(points) - node / phases)


def ring_fm(sensitivity, white, flicker):
    """(S_y white level, S_y flicker coefficient B, with S_y = B / f) of the ring nodes.

    sensitivity is a list of arrays, one per node, at the instants; white and flicker are arrays
    of shape (nodes, instants) in A^2/Hz and A^2. White noise enters through the mean of
    (g alpha)^2 and flicker through the square of the mean of g alpha, where g alpha is the
    node's sensitivity times the square root of its noise at that instant.
    """
    white, flicker = np.asarray(white, dtype=float), np.asarray(flicker, dtype=float)
    gains = np.asarray(sensitivity, dtype=float)
    if gains.shape != white.shape or white.shape != flicker.shape:
        raise ValueError("sensitivity and noise arrays differ in shape")
    white_level = float(np.sum(np.mean(gains ** 2 * white, axis=1)))
    flicker_level = float(np.sum(np.mean(gains * np.sqrt(flicker), axis=1) ** 2))
    return white_level, flicker_level


def device_flicker_fm(sensitivity, flicker):
    """S_y flicker coefficient B (S_y = B / f) with every device's flicker taken apart.

    flicker has shape (nodes, devices, instants) in A^2. Each device is its own slow source, so
    the square of the mean of g alpha is taken for each device and node, and these add.
    """
    gains = np.asarray(sensitivity, dtype=float)[:, None, :]
    flicker = np.asarray(flicker, dtype=float)
    if flicker.ndim != 3 or flicker.shape[0] != gains.shape[0] or flicker.shape[2] != gains.shape[2]:
        raise ValueError("sensitivity and flicker arrays differ in shape")
    return float(np.sum(np.mean(gains * np.sqrt(flicker), axis=2) ** 2))


def bias_fm(sensitivity, spectra, frequency, limit=FIT_LIMIT):
    """S_y of the starving node's noise at each frequency.

    spectra has shape (instants, frequencies). Below the filter corner the noise is slow, so it
    enters through the square of the mean of g alpha. The white floor at limit is also folded
    down from the harmonics, which adds the rest of the mean of (g alpha)^2.
    """
    gains = np.asarray(sensitivity, dtype=float)[:, None]
    spectra = np.asarray(spectra, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if spectra.shape != (gains.shape[0], frequency.size):
        raise ValueError("bias spectra and sensitivity differ in shape")
    slow = np.mean(gains * np.sqrt(spectra), axis=0) ** 2
    top = np.argmin(np.abs(frequency - limit))
    floor = spectra[:, top:top + 1]
    folded = float(np.mean(gains ** 2 * floor) - np.mean(gains * np.sqrt(floor)) ** 2)
    return slow + max(folded, 0.0)


def phase_noise_dbc(s_y, frequency, carrier):
    """L(f) in dBc/Hz at carrier from a fractional frequency spectrum S_y."""
    frequency = np.asarray(frequency, dtype=float)
    s_phi = carrier ** 2 * np.asarray(s_y, dtype=float) / frequency ** 2
    return 10 * np.log10(s_phi / 2)


def interpolate_loglog(frequency, table_frequency, table_values):
    """Log-log interpolation of a positive table, flat beyond either end."""
    table_frequency, table_values = np.asarray(table_frequency, dtype=float), np.asarray(table_values, dtype=float)
    if np.any(table_values <= 0) or np.any(np.diff(table_frequency) <= 0):
        raise ValueError("a table must be positive and in rising frequency")
    logs = np.interp(np.log(np.clip(frequency, table_frequency[0], table_frequency[-1])), np.log(table_frequency),
                     np.log(table_values))
    return np.exp(logs)


def db(value):
    return 10 * math.log10(value)
