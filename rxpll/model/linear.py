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
