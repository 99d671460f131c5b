"""Python twin of the loop's tracking logic, word for word as the RTL computes it."""

import dataclasses

import numpy as np

FRACTION_BITS = 16
FRACTION = 1 << FRACTION_BITS
CODE_MAX = 1023
FINE_MAX = 255
CONTROL_TOP = FINE_MAX << 16
GAIN_LIMIT = CODE_MAX << 8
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
    """gain * (1 - r) rounded to the nearest code and held at 1023.

    Both operands are first rounded to 12 bits, gain to u10.2 and (1 - r) to u1.11, and a gain of
    1024 codes or more holds the code at 1023.
    """
    gain_rounded = (gain + 32) >> 6
    complement = (FRACTION + 16 - residue) >> 5
    if gain_rounded >= 1 << 12:
        return CODE_MAX
    return min((gain_rounded * complement + (1 << 12)) >> 13, CODE_MAX)


def lowest_bit(fraction):
    """Value of the fraction's lowest set bit in units of 1/256, zero below 1/256."""
    if fraction & 0xFF:
        return 0
    top = fraction >> 8
    return top & -top


def lms_sweeps(fraction):
    """True where the residue sweeps its range within 64 cycles, the only tracking with the LMS on."""
    return fraction != 0 and fraction & 0x3FF == 0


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
    lms_shift: int = 0
    lms_on: int = 0
    loop_enable: int = 1

    @classmethod
    def from_values(cls, fcw, band, fine, dtc_gain, alpha, beta, lms_shift=0, lms_on=0, loop_enable=1):
        """Presets from real numbers: FINE in codes with 16 fractional bits, gain in DTC codes,
        ALPHA and BETA in FINE codes a TDC step. The LMS step is 2^-lms_shift codes, and lms_on is
        the preset run's LMS bit (CONTROL's preset_lms)."""
        if not 0 <= int(lms_shift) <= 7:
            raise ValueError(f"the LMS shift {lms_shift} is outside 0..7")
        return cls(fcw_word(fcw), int(band), round(fine * FRACTION), gain_word(dtc_gain), round(alpha * 4096),
                   round(beta * FRACTION), int(lms_shift), int(bool(lms_on)), int(loop_enable))


class Logic:
    """Registers of the logic in tracking after each CKL edge.

    After CKL edge k, p is the modulus of the division that ends at REF edge k+2, code is the
    DTC code for REF edge k+2 (the DTC register takes it at START k+1), and error is the TDC
    sample of CKL edge k-1, which the decoder holds one more edge to line it up with the STOP
    count. FINE written at CKL edge k therefore comes from the sample of CKL edge k-2.

    training and forced follow the sequencer's TRAIN state and the acquisition gear. Outside
    training the LMS runs only with lms_on and where the residue sweeps (lms_sweeps).
    """

    def __init__(self, presets):
        self.presets = presets
        self.fcw = presets.fcw
        self.band = presets.band
        self.gain = presets.dtc_gain
        self.alpha = presets.alpha
        self.beta = presets.beta
        self.lms_shift = presets.lms_shift
        self.lms_on = presets.lms_on
        self.enable = presets.loop_enable
        self.cal_fail = 0
        self.training = 0
        self.forced = 0
        self.was_training = 0
        self.failed_training = 0

        self.residue = 0
        self.p = modulus_base(presets.fcw >> FRACTION_BITS)
        self.code = scaled_code(self.gain, 0)
        # accumulator residues of the last four edges, oldest first
        self.residues = [0, 0, 0, 0]

        self.sampled_ones = ERROR_LIMIT
        self.error = 0
        self.stop_samples = [0, 0]
        self.last_count = 0
        self.stop_missing = 0

        self.integral = presets.fine
        self.control = presets.fine
        self.first_residue = 0
        self.second_residue = 0
        self.second_carry = 0
        self.fine = presets.fine >> FRACTION_BITS

    # Loop filter

    def filter_step(self, error):
        """One edge of the PI filter in tracking (run high, gear low), or held with run low."""
        if self.enable:
            integral = clamp_control(self.integral + error * self.beta)
            proportional = (error * self.alpha) << 4
        else:
            integral = self.integral
            proportional = 0
        control = clamp_control(integral + proportional)

        # MASH 1-1 on the fraction, cleared at a rail
        first_sum = self.first_residue + (control & 0xFFFF)
        second_sum = self.second_residue + (first_sum & 0xFFFF)
        dither = (first_sum >> 16) + (second_sum >> 16) - self.second_carry
        self.fine = min(max((control >> 16) + dither, 0), FINE_MAX)
        if control in (0, CONTROL_TOP):
            self.first_residue = self.second_residue = self.second_carry = 0
        else:
            self.first_residue, self.second_residue = first_sum & 0xFFFF, second_sum & 0xFFFF
            self.second_carry = second_sum >> 16
        self.integral, self.control = integral, control

    # DTC gain calibration

    def lms_enabled(self):
        fraction = self.fcw & 0xFFFF
        return not self.forced and (self.training or (self.lms_on and lms_sweeps(fraction)))

    def lms_update(self, error, residue):
        """gain += sign(e) * (r_mean - r) * 2^-shift, with 2 * (r_mean - r) = 1 - lsb - 2r in 1/256."""
        updating = self.lms_enabled() and (self.training or not self.cal_fail)
        centred = 256 - lowest_bit(self.fcw & 0xFFFF) - (residue >> 7)
        gain = self.gain + sign(error) * (centred >> (1 + self.lms_shift))
        out_of_range = gain < 0 or gain > GAIN_LIMIT
        passed = self.was_training and not self.training and not self.failed_training

        self.failed_training = int(bool(self.training and (self.failed_training or (updating and out_of_range))))
        self.was_training = self.training
        if updating:
            if out_of_range:
                self.cal_fail = 1
            else:
                self.gain = gain
        if passed and not (updating and out_of_range):
            self.cal_fail = 0

    # One CKL edge

    def clock(self, q, stop_count):
        """Sample the latches and the STOP count at one CKL edge and update every register."""
        error = self.error
        gain = self.gain

        self.filter_step(error)
        self.lms_update(error, self.residues[0])

        total = self.residue + (self.fcw & 0xFFFF)
        self.residue = total & 0xFFFF
        self.p = modulus_base(self.fcw >> FRACTION_BITS) + (total >> FRACTION_BITS)
        self.code = scaled_code(gain, self.residue)
        self.residues = self.residues[1:] + [self.residue]

        self.error = self.sampled_ones - ERROR_LIMIT
        self.sampled_ones = ordered_ones(q)
        self.last_count = self.stop_samples[1]
        self.stop_samples = [stop_count & 0xF, self.stop_samples[0]]
        self.stop_missing = int(self.stop_samples[1] == self.last_count)

    def outputs(self):
        return {"band": self.band, "fine": self.fine, "code": self.code, "p": self.p}


def run_on_errors(presets, errors):
    """Codes of the twin driven by a recorded error sequence instead of TDC samples.

    errors[k] is the error word (-16 to +16) on the decoder's output just before CKL edge k,
    which the filter and the LMS take at that edge. Returns an array with one row per CKL edge
    of (fine, code, p, control, gain) after that edge.
    """
    errors = np.asarray(errors)
    if errors.ndim != 1 or not np.issubdtype(errors.dtype, np.integer):
        raise ValueError("errors must be a one-dimensional sequence of integers")
    if np.any(np.abs(errors) > ERROR_LIMIT):
        raise ValueError(f"an error word lies outside +-{ERROR_LIMIT}")
    logic = Logic(presets)
    rows = []
    for error in errors:
        logic.error = int(error)
        logic.clock(0x0000FFFF, 0)
        rows.append((logic.fine, logic.code, logic.p, logic.control, logic.gain))
    return np.array(rows, dtype=np.int64)
