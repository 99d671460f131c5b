"""Seeded noise sequences, one value a reference cycle, and integrated jitter."""

import numpy as np
from scipy import optimize, signal

from rxpll.noise import spectra

SOURCES = ("dco_white", "dco_flicker", "bias", "ref", "dtc")

# The 1/f generator is a bank of first-order filters with two poles a decade, from well below the
# lowest offset that matters (10 kHz) to above the reference rate's Nyquist frequency.
FLICKER_POLES = np.logspace(2, 9, 15)
FLICKER_BAND = (10e3, 125e6)

# A sequence may be run at a DCO period this far from the one its spectra were measured at.
PERIOD_SPREAD = 0.25


class NoiseError(ValueError):
    """Spectra or sequences that cannot give an answer."""


def check_finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} is empty or holds a non-finite value")
    return values


def flicker_bank(ref_period, poles=FLICKER_POLES):
    """(pole factors, drive deviations) of a filter bank whose output has S(f) near 1 / f.

    The drive of each filter is fitted by non-negative least squares so that the bank's exact
    spectrum, aliasing included, matches 1 / f in relative terms over FLICKER_BAND.
    """
    rho = np.exp(-2 * np.pi * poles * ref_period)
    frequency = np.logspace(np.log10(FLICKER_BAND[0]), np.log10(FLICKER_BAND[1]), 200)
    each = np.column_stack([bank_psd(rho[index:index + 1], np.ones(1), ref_period, frequency) * frequency
                            for index in range(rho.size)])
    weights, _ = optimize.nnls(each, np.ones(frequency.size))
    return rho, np.sqrt(weights)


def bank_psd(rho, drive, ref_period, frequency):
    """Exact one-sided spectrum of the bank's summed output at frequency."""
    phase = np.exp(-2j * np.pi * np.asarray(frequency)[:, None] * ref_period)
    return np.sum(2 * ref_period * drive ** 2 / np.abs(1 - rho * phase) ** 2, axis=1)


def flicker_sequence(level, cycles, ref_period, rng):
    """A sequence with S(f) = level / f over FLICKER_BAND."""
    rho, drive = flicker_bank(ref_period)
    total = np.zeros(cycles)
    for pole, deviation in zip(rho, drive):
        start = rng.normal() * deviation / np.sqrt(1 - pole ** 2)
        values, _ = signal.lfilter([deviation], [1, -pole], rng.normal(size=cycles), zi=[pole * start])
        total += values
    return np.sqrt(level) * total


def shaped_sequence(psd, cycles, ref_period, rng):
    """A sequence whose one-sided spectrum follows psd(f), by shaping white noise in frequency."""
    frequency = np.fft.rfftfreq(cycles, ref_period)
    level = np.zeros_like(frequency)
    level[1:] = psd(frequency[1:])
    check_finite("shaping spectrum", level)
    scale = np.sqrt(level * cycles / (2 * ref_period))
    coefficients = scale * (rng.normal(size=frequency.size) + 1j * rng.normal(size=frequency.size)) / np.sqrt(2)
    if cycles % 2 == 0:
        coefficients[-1] = scale[-1] * rng.normal()
    return np.fft.irfft(coefficients, n=cycles)


def bias_psd(measured):
    table_frequency = check_finite("bias frequency", measured["bias"]["frequency_hz"])
    table = check_finite("bias spectrum", measured["bias"]["s_y"])
    return lambda frequency: spectra.interpolate_loglog(frequency, table_frequency, table)


def sequences(measured, cycles, ref_period, dco_period, seed):
    """{source: per-cycle sequence in seconds}, each from its own seeded stream.

    dco_white, dco_flicker and bias are the excess time the DCO gathers over each reference
    cycle. ref and dtc are the jitter of START's edge in that cycle.
    """
    cycles = int(cycles)
    if cycles < 2:
        raise NoiseError("at least two cycles are needed")
    if not (ref_period > 0 and dco_period > 0):
        raise NoiseError("periods must be positive")
    measured_period = float(measured["ring"]["period_s"])
    if abs(dco_period / measured_period - 1) > PERIOD_SPREAD:
        raise NoiseError(f"DCO period {dco_period:.4g} s is too far from the measured {measured_period:.4g} s")
    white = float(measured["ring"]["white_s_y"])
    flicker = float(measured["ring"]["flicker_s_y"])
    check_finite("ring noise levels", [white, flicker])
    streams = {source: np.random.default_rng([int(seed), index]) for index, source in enumerate(SOURCES)}

    # fractional frequency, then excess time over each cycle
    found = {
        "dco_white": np.sqrt(white / (2 * ref_period)) * streams["dco_white"].normal(size=cycles),
        "dco_flicker": flicker_sequence(flicker, cycles, ref_period, streams["dco_flicker"]),
        "bias": shaped_sequence(bias_psd(measured), cycles, ref_period, streams["bias"]),
    }
    found = {source: values * ref_period for source, values in found.items()}

    for source, key in (("ref", "refbuf"), ("dtc", "dtc")):
        sigma = float(measured["edges"][key]["jitter_s"])
        check_finite(f"{key} jitter", [sigma])
        found[source] = sigma * streams[source].normal(size=cycles)
    return found


def open_loop_psd(measured, frequency, ref_period=4e-9):
    """{source: one-sided spectrum in s^2/Hz} before the loop.

    For the DCO sources it is the spectrum of the excess time the ring accumulates, and for ref
    and dtc that of their per-cycle edge jitter.
    """
    frequency = check_finite("frequency", frequency)
    if np.any(frequency <= 0):
        raise NoiseError("frequencies must be positive")
    integrator = (2 * np.pi * frequency) ** 2
    return {
        "dco_white": float(measured["ring"]["white_s_y"]) / integrator,
        "dco_flicker": float(measured["ring"]["flicker_s_y"]) / frequency / integrator,
        "bias": bias_psd(measured)(frequency) / integrator,
        "ref": np.full(frequency.shape, 2 * ref_period * float(measured["edges"]["refbuf"]["jitter_s"]) ** 2),
        "dtc": np.full(frequency.shape, 2 * ref_period * float(measured["edges"]["dtc"]["jitter_s"]) ** 2),
    }


def error_psd(out_error_s, ref_period):
    """(frequency, one-sided spectrum in s^2/Hz) of a time error sampled once a reference cycle.

    The mean and any straight-line drift are removed, and a Hann window limits leakage.
    """
    values = check_finite("time error", out_error_s)
    if values.ndim != 1 or values.size < 16:
        raise NoiseError("a time error needs sixteen cycles or more")
    if not ref_period > 0:
        raise NoiseError("the reference period must be positive")
    values = signal.detrend(values)
    window = np.hanning(values.size)
    transform = np.fft.rfft(values * window)
    psd = 2 * ref_period * np.abs(transform) ** 2 / np.sum(window ** 2)
    psd[0] /= 2
    if values.size % 2 == 0:
        psd[-1] /= 2
    return np.fft.rfftfreq(values.size, ref_period), psd


def jitter_rms(out_error_s, ref_period, f_low=10e3, f_high=100e6):
    """Integrated rms jitter in seconds of a time error, from its spectrum between f_low and f_high."""
    if not 0 < f_low < f_high:
        raise NoiseError("the band must have 0 < f_low < f_high")
    frequency, psd = error_psd(out_error_s, ref_period)
    if f_high > frequency[-1] * 1.000001:
        raise NoiseError(f"f_high {f_high:.4g} Hz is beyond the Nyquist frequency {frequency[-1]:.4g} Hz")
    step = frequency[1] - frequency[0]
    if f_low < 2 * step:
        raise NoiseError(f"the record resolves {step:.4g} Hz, too coarse for f_low {f_low:.4g} Hz")
    inside = (frequency >= f_low) & (frequency <= f_high)
    return float(np.sqrt(np.sum(psd[inside]) * step))
