"""Python twin of the loop's tracking logic, word for word as the RTL computes it."""

import dataclasses

import numpy as np

FRACTION_BITS = 16
FRACTION = 1 << FRACTION_BITS
CODE_MAX = 1023
FINE_MAX = 255
CONTROL_TOP = FINE_MAX << 16
GAIN_MAX = (1 << 19) - 1
ERROR_LIMIT = 16


def fcw_word(fcw):
    return round(fcw * FRACTION)


def gain_word(codes):
    """u11.8 word of a DTC gain in codes per DCO period."""
    return round(codes * 256)


def modulus_base(integer_part):
    """P for N, with N outside 16..19 clamped as the accumulator does."""
    return min(max(integer_part, 16), 19) - 16


def scaled_code(gain, residue):
    """gain * (1 - r) rounded to the nearest code and held at 1023 (u11.8 times u1.16)."""
    product = gain * (FRACTION - residue)
    return min((product + (1 << 23)) >> 24, CODE_MAX)


def ordered_ones(q):
    """Count of ones of the 32 latches. Reordering them by threshold leaves the count as it is."""
    return bin(q & 0xFFFFFFFF).count("1")


def clamp_control(value):
    return min(max(value, 0), CONTROL_TOP)


def sign(value):
    return (value > 0) - (value < 0)


@dataclasses.dataclass
class Presets:
    """Register words the loop starts from."""

    fcw: int
    band: int
    fine: int
    dtc_gain: int
    alpha: int
    beta: int
    lms_step: int = 0
    loop_enable: int = 1

    @classmethod
    def from_values(cls, fcw, band, fine, dtc_gain, alpha, beta, lms_step=0, loop_enable=1):
        """Presets from real numbers: FINE in codes with 16 fractional bits, gain in DTC codes,
        ALPHA and BETA in FINE codes a TDC step."""
        return cls(fcw_word(fcw), int(band), round(fine * FRACTION), gain_word(dtc_gain), round(alpha * 4096),
                   round(beta * FRACTION), int(lms_step), int(loop_enable))


class Logic:
    """Registers of the logic after each CKL edge.

    After CKL edge k, p is the modulus of the division that ends at REF edge k+2, code is the
    DTC code for REF edge k+2 (the DTC register takes it at START k+1), error is the sample
    taken at CKL k, and fine comes from the error sampled at CKL k-1.
    """

    def __init__(self, presets):
        self.presets = presets
        self.fcw = presets.fcw
        self.band = presets.band
        self.gain = presets.dtc_gain
        self.alpha = presets.alpha
        self.beta = presets.beta
        self.lms_step = presets.lms_step
        self.enable = presets.loop_enable
        self.cal_fail = 0

        self.residue = 0
        self.p = modulus_base(presets.fcw >> FRACTION_BITS)
        self.code = scaled_code(self.gain, 0)
        # residues of the divisions now in flight, oldest first
        self.residues = [0, 0, 0]

        self.error = 0
        self.stop_count = 0
        self.stop_samples = [0, 0]
        self.last_count = 0
        self.stop_missing = 1

        self.integral = presets.fine
        self.control = presets.fine
        self.first_residue = 0
        self.second_residue = 0
        self.second_carry = 0
        self.fine = presets.fine >> FRACTION_BITS

    # Loop filter

    def filter_step(self, error):
        if self.enable:
            integral = clamp_control(self.integral + error * self.beta)
            proportional = (error * self.alpha) << 4
        else:
            integral = self.presets.fine
            proportional = 0
        control = clamp_control(integral + proportional)

        # MASH 1-1 on the fraction
        first_sum = self.first_residue + (control & 0xFFFF)
        second_sum = self.second_residue + (first_sum & 0xFFFF)
        dither = (first_sum >> 16) + (second_sum >> 16) - self.second_carry
        fine = min(max((control >> 16) + dither, 0), FINE_MAX)

        self.integral, self.control = integral, control
        if self.enable:
            self.first_residue, self.second_residue, self.second_carry = (first_sum & 0xFFFF, second_sum & 0xFFFF,
                                                                          second_sum >> 16)
            self.fine = fine
        else:
            self.first_residue = self.second_residue = self.second_carry = 0
            self.fine = self.presets.fine >> FRACTION_BITS

    # DTC gain calibration

    def lms_step_update(self, error, residue):
        """gain += mu * sign(e) * (1/2 - r), with (1/2 - r) as a signed u0.16 word."""
        if not self.lms_step or self.cal_fail:
            return
        delta = (self.lms_step * sign(error) * ((FRACTION >> 1) - residue)) >> FRACTION_BITS
        gain = self.gain + delta
        if gain < 0 or gain > GAIN_MAX or scaled_code(gain, 0) >= CODE_MAX:
            self.cal_fail = 1
            return
        self.gain = gain

    # One CKL edge

    def clock(self, q, stop_count):
        """Sample the latches and the STOP count at one CKL edge and update every register."""
        error = self.error
        measured_residue = self.residues[0]

        self.filter_step(error)
        self.lms_step_update(error, measured_residue)

        total = self.residue + (self.fcw & 0xFFFF)
        self.residue = total & 0xFFFF
        self.p = modulus_base(self.fcw >> FRACTION_BITS) + (total >> FRACTION_BITS)
        self.code = scaled_code(self.gain, self.residue)
        self.residues = self.residues[1:] + [self.residue]

        self.error = ordered_ones(q) - ERROR_LIMIT
        self.last_count = self.stop_samples[1]
        self.stop_samples = [stop_count & 0xF, self.stop_samples[0]]
        self.stop_missing = int(self.stop_samples[1] == self.last_count)

    def outputs(self):
        return {"band": self.band, "fine": self.fine, "code": self.code, "p": self.p}


def run_on_errors(presets, errors):
    """Codes of the twin driven by a recorded error sequence instead of TDC samples.

    errors[k] is the decoder's error word after CKL edge k (-16 to +16). Returns an array with
    one row per CKL edge of (fine, code, p, control, gain) after that edge.
    """
    errors = np.asarray(errors)
    if errors.ndim != 1 or not np.issubdtype(errors.dtype, np.integer):
        raise ValueError("errors must be a one-dimensional sequence of integers")
    if np.any(np.abs(errors) > ERROR_LIMIT):
        raise ValueError(f"an error word lies outside +-{ERROR_LIMIT}")
    logic = Logic(presets)
    rows = []
    for error in errors:
        ones = int(error) + ERROR_LIMIT
        q = (1 << ones) - 1 if ones < 32 else 0xFFFFFFFF
        logic.clock(q, 0)
        rows.append((logic.fine, logic.code, logic.p, logic.control, logic.gain))
    return np.array(rows, dtype=np.int64)
