"""Figures read from the model's runs: transfer, bandwidth, spur and the jitter sum."""

import math

import numpy as np


class FigureError(ValueError):
    """A sequence or a curve that gives no figure: short, garbled, or without a crossing."""


def _sequence(values, name, least=2):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise FigureError(f"{name} must be one-dimensional")
    if values.size < least:
        raise FigureError(f"{name} holds {values.size} values, fewer than {least}")
    if not np.all(np.isfinite(values)):
        raise FigureError(f"{name} holds a value that is not finite")
    return values


def tone(values, cycles_per_period):
    """Complex amplitude of the component that repeats every cycles_per_period samples.

    The window must hold a whole number of periods, so no other tone leaks into it. A cosine
    of amplitude a and phase p gives a·exp(jp).
    """
    values = _sequence(values, "sequence")
    periods = values.size / cycles_per_period
    if cycles_per_period < 2 or abs(periods - round(periods)) > 1e-9 or round(periods) < 1:
        raise FigureError(f"{values.size} samples are not a whole number of {cycles_per_period}-sample periods")
    k = np.arange(values.size)
    return 2 * np.mean(values * np.exp(-2j * np.pi * k / cycles_per_period))


def transfer(output, stimulus, cycles_per_period):
    """Output over stimulus at the stimulus frequency, both taken over the same window."""
    stimulus = _sequence(stimulus, "stimulus")
    output = _sequence(output, "output")
    if output.size != stimulus.size:
        raise FigureError("output and stimulus differ in length")
    drive = tone(stimulus, cycles_per_period)
    if abs(drive) == 0:
        raise FigureError("the stimulus has no component at its own frequency")
    return tone(output - np.mean(output), cycles_per_period) / drive


def bandwidth(frequencies, gains):
    """Lowest frequency at which |H| falls through 1/sqrt(2), interpolated in log frequency.

    frequencies must rise and the first |H| must be above the -3 dB level, or the curve
    gives no bandwidth.
    """
    frequencies = _sequence(frequencies, "frequencies")
    magnitude = np.abs(np.asarray(gains))
    if magnitude.shape != frequencies.shape or not np.all(np.isfinite(magnitude)):
        raise FigureError("one finite gain is needed at every frequency")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise FigureError("frequencies must be positive and rising")
    level = 1 / math.sqrt(2)
    if magnitude[0] < level:
        raise FigureError(f"the gain at {frequencies[0]:.4g} Hz is already below -3 dB")
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise FigureError(f"the gain stays above -3 dB up to {frequencies[-1]:.4g} Hz")
    upper = below[0]
    f_low, f_high = np.log(frequencies[upper - 1]), np.log(frequencies[upper])
    m_low, m_high = magnitude[upper - 1], magnitude[upper]
    return float(np.exp(f_low + (m_low - level) * (f_high - f_low) / (m_low - m_high)))


def spurs(time_error, f_out, period_cycles, ref_period):
    """{spur frequency: dBc} of the tones at multiples of f_ref / period_cycles.

    time_error is the output's time error in seconds at each REF edge, over a whole number of
    periods. A time error a·cos(wt) is a phase of 2·pi·f_out·a radians, whose sidebands each
    sit at (pi·f_out·a)² of the carrier. The tones are read from one FFT, so a family of 65,536
    harmonics costs no more than one of 32.
    """
    time_error = _sequence(time_error, "time error", least=period_cycles)
    if not (math.isfinite(f_out) and f_out > 0):
        raise FigureError("the output frequency must be positive")
    if int(period_cycles) != period_cycles or period_cycles < 2:
        raise FigureError(f"a period of {period_cycles} cycles is not a whole number of two or more")
    count = time_error.size
    if count % period_cycles:
        raise FigureError(f"{count} samples are not a whole number of {period_cycles}-sample periods")
    period_cycles = int(period_cycles)
    spectrum = np.fft.rfft(time_error - np.mean(time_error))
    family = count // period_cycles
    harmonics = np.arange(1, period_cycles // 2 + 1)
    amplitudes = 2 * np.abs(spectrum[harmonics * family]) / count
    if period_cycles % 2 == 0:
        amplitudes[-1] /= 2
    levels = 20 * np.log10(np.maximum(math.pi * f_out * amplitudes, 1e-30))
    return {harmonic / (period_cycles * ref_period): float(level) for harmonic, level in zip(harmonics, levels)}


def tone_floor(time_error, f_out, period_cycles, ref_period, frequency, span=16):
    """dBc that noise alone gives a tone at frequency, from the mean power of the span bins on
    either side that hold no spur of the family."""
    time_error = _sequence(time_error, "time error", least=period_cycles)
    count = time_error.size
    if count % period_cycles:
        raise FigureError(f"{count} samples are not a whole number of {period_cycles}-sample periods")
    spectrum = np.fft.rfft(time_error - np.mean(time_error))
    centre = int(round(frequency * ref_period * count))
    family = count // period_cycles
    bins = [centre + offset for offset in range(-span, span + 1)
            if offset and 0 < centre + offset < spectrum.size and (centre + offset) % family]
    if len(bins) < span:
        raise FigureError("too few bins beside the tone to read the noise floor")
    amplitude = 2 * math.sqrt(float(np.mean(np.abs(spectrum[bins]) ** 2))) / count
    return 20 * math.log10(max(math.pi * f_out * amplitude, 1e-30))


def worst_spur(time_error, f_out, period_cycles, ref_period):
    """(frequency, dBc) of the largest spur of the family."""
    found = spurs(time_error, f_out, period_cycles, ref_period)
    frequency = max(found, key=found.get)
    return frequency, found[frequency]


def worst_channel(results):
    """The channel whose worst spur is highest, from one dict per channel with fcw and spur_dbc."""
    results = list(results)
    if not results:
        raise FigureError("no channel to compare")
    for result in results:
        try:
            level, fcw = float(result["spur_dbc"]), float(result["fcw"])
        except (KeyError, TypeError, ValueError) as error:
            raise FigureError(f"a channel result is garbled: {result!r}") from error
        if not (math.isfinite(level) and math.isfinite(fcw)):
            raise FigureError(f"the channel at FCW {fcw} has no finite spur")
    return max(results, key=lambda result: float(result["spur_dbc"]))


def sum_ratio(total_rms, parts_rms):
    """Total rms over the root sum square of the parts, each from its own run."""
    parts = np.asarray(list(parts_rms), dtype=float)
    if parts.size == 0 or not np.all(np.isfinite(parts)) or np.any(parts < 0):
        raise FigureError("the parts must be finite and not negative")
    if not (math.isfinite(total_rms) and total_rms > 0):
        raise FigureError("the total must be positive")
    combined = math.sqrt(float(np.sum(parts ** 2)))
    if combined == 0:
        raise FigureError("every part is zero")
    return total_rms / combined
