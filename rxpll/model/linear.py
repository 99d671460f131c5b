"""Linear, per-cycle picture of the loop, to check the model's noisy runs against."""

import math

import numpy as np

from rxpll.model import logic as twin


class LinearLoop:
    """Loop transfer per reference cycle with the TDC, the PI filter and the write timing.

    A FINE word written at CKL k from the sample of CKL k-2 moves the ring for the share rho of
    the cycle that is left before REF k+1, and for all of the next. c is the time a FINE code
    moves the output in one reference cycle, K·T_ref·T.
    """

    def __init__(self, params, presets):
        fcw = presets.fcw / twin.FRACTION
        frequency = fcw / params.ref_period
        self.ref_period = params.ref_period
        self.step = params.tdc_step
        self.alpha = presets.alpha / 4096
        self.beta = presets.beta / twin.FRACTION
        self.c = params.fine_gain(presets.band, presets.fine >> 16) * params.ref_period / frequency
        self.rho = 1 - (params.ref_period / 2 + params.ckl_delay + params.logic_delay) / params.ref_period

    def open_loop(self, frequency):
        z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * self.ref_period)
        inverse = 1 / z
        controller = self.alpha + self.beta / (1 - inverse)
        landing = self.rho + (1 - self.rho) * inverse
        return (self.c / self.step) * controller * inverse ** 3 * landing / (1 - inverse)

    def reference_transfer(self, frequency):
        loop = self.open_loop(frequency)
        return loop / (1 + loop)

    def ring_transfer(self, frequency):
        return 1 / (1 + self.open_loop(frequency))

    @property
    def gain(self):
        return self.alpha * self.c / self.step

    def output_psd(self, frequency, open_psd):
        """{source: output spectrum in s²/Hz} from the open-loop spectra of the noise sources,
        with the TDC's and the dithered FINE DAC's quantization added."""
        frequency = np.asarray(frequency, dtype=float)
        reference = np.abs(self.reference_transfer(frequency)) ** 2
        ring = np.abs(self.ring_transfer(frequency)) ** 2
        found = {}
        for source, psd in open_psd.items():
            found[source] = np.asarray(psd) * (reference if source in ("ref", "dtc") else ring)
        found["tdc_quantization"] = 2 * self.ref_period * self.step ** 2 / 12 * reference
        shaping = np.abs(1 - np.exp(-2j * np.pi * frequency * self.ref_period)) ** 2
        found["dac_quantization"] = 2 * self.ref_period / 12 * self.c ** 2 * shaping * ring
        return found


def integrate(frequency, psd, f_low=10e3, f_high=100e6):
    """rms of a one-sided spectrum between f_low and f_high, trapezoids on the given grid."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    inside = (frequency >= f_low) & (frequency <= f_high)
    if np.count_nonzero(inside) < 2 or not np.all(np.isfinite(psd[inside])):
        raise ValueError("the spectrum does not cover the band")
    return math.sqrt(float(np.trapezoid(psd[inside], frequency[inside])))


def bandwidth(loop, low=1e4, high=1e8, count=4000):
    """-3 dB point of the reference transfer, first crossing on a log grid."""
    frequency = np.geomspace(low, high, count)
    magnitude = np.abs(loop.reference_transfer(frequency))
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("the linear loop has no -3 dB point below 100 MHz")
    return float(frequency[below[0]])


def peaking(loop, low=1e4, high=1e8, count=4000):
    """Largest |H| of the reference transfer in dB, on the same grid as bandwidth."""
    magnitude = np.abs(loop.reference_transfer(np.geomspace(low, high, count)))
    if not np.all(np.isfinite(magnitude)):
        raise ValueError("the linear loop's transfer is not finite")
    return float(20 * np.log10(np.max(magnitude)))


# Acquisition through the gear

SETTLE_MINIMUM = 64
SETTLE_RUN = 16
SETTLE_WINDOW = 2
SETTLE_LIMIT = 500
LOCK_RUN = 128


def acquire(loop, offset, phase, gear=(4, 16), downshift=None, reversals=7, swing=twin.ERROR_LIMIT, retry=None,
            cycles=2000):
    """Error words of an acquisition on the loop's own difference equation, with lock_detect's window.

    The ring starts offset TDC steps a cycle slow and phase TDC steps late, so a positive error
    is late and a higher FINE lowers it. The error is rounded
    and held within ±16 as the decoder and the coarse phase give it. alpha and beta are multiplied
    by gear until the window closes, by downshift once an error of at least swing steps has
    flipped sign reversals times, and by retry in a second window after a missed one. Returns the errors and
    the cycle at which the window closed, or None.
    """
    if not (math.isfinite(offset) and math.isfinite(phase)):
        raise ValueError("the offset and the phase must be finite")
    scale = loop.c / loop.step
    theta = float(phase)
    integral = 0.0
    last_fine = 0.0
    pending = [0, 0, 0]
    errors = []
    opened, closed, flips, last_sign, run = 0, None, 0, 0, 0
    factors = gear
    for cycle in range(cycles):
        if closed is None:
            alpha_factor, beta_factor = factors
        else:
            alpha_factor, beta_factor = 1, 1
        used = pending.pop(0)
        integral += loop.beta * beta_factor * used
        fine = integral + loop.alpha * alpha_factor * used
        theta += offset - scale * (loop.rho * fine + (1 - loop.rho) * last_fine)
        last_fine = fine
        error = int(max(-twin.ERROR_LIMIT, min(twin.ERROR_LIMIT, round(theta))))
        pending.append(error)
        errors.append(error)

        if closed is not None:
            continue
        if abs(error) >= swing:
            if last_sign and np.sign(error) != last_sign:
                flips += 1
                if downshift is not None and flips >= reversals:
                    factors = downshift
            last_sign = np.sign(error)
        run = run + 1 if abs(error) <= SETTLE_WINDOW else 0
        if cycle + 1 - opened >= SETTLE_MINIMUM and run >= SETTLE_RUN:
            closed = cycle + 1
        elif cycle + 1 - opened >= SETTLE_LIMIT:
            if retry is None or opened:
                return np.array(errors), None
            opened, factors, flips, last_sign, run = cycle + 1, retry, 0, 0, 0
    return np.array(errors), closed


def lock_cycle(errors, closed, run=LOCK_RUN, window=SETTLE_WINDOW):
    """First cycle after the window closed at which the error has held within ±window for run
    cycles in a row, or None."""
    if closed is None:
        return None
    errors = np.asarray(errors)
    if errors.ndim != 1 or not 0 <= closed <= errors.size:
        raise ValueError("closed must be a cycle of the errors")
    held = 0
    for index in range(closed, errors.size):
        held = held + 1 if abs(errors[index]) <= window else 0
        if held >= run:
            return index + 1
    return None
