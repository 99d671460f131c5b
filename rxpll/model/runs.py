"""Runs of the model that give the bench's figures and the loop bench's step."""

import math

import numpy as np

from rxpll.model import figures
from rxpll.model import logic as twin
from rxpll.model.loop import Loop

LOOP_GAIN = 0.06
# The RTL presets, 0.200 and 0.0030 FINE codes a TDC step, put the integral zero near 0.6 MHz
BETA_SHARE = (197 / 65536) / (819 / 4096)
LMS_STEP = 16

BANDWIDTH_FCW = 18.5
SPUR_FCW = 18.03125
SPUR_PERIOD = 32

SETTLE_CYCLES = 1000
TONE_PERIODS = 8
TONE_STEPS = 4


def presets_of(value):
    if isinstance(value, twin.Presets):
        return value
    if isinstance(value, dict):
        return twin.Presets(**value)
    raise TypeError("presets must be a Presets or a dict of register words")


def step_response(params, presets, code_step, cycles, step_cycle=7, enable_cycle=4, start_error=0.0):
    """Phase error (STOP - START - centre, seconds) per REF edge for the loop bench's step.

    The loop runs open until CKL edge enable_cycle, as in the transistor run, and the starting
    phase is placed so that the error about that edge is start_error. From CKL edge step_cycle
    on, the DTC code is offset by code_step.
    """
    presets = presets_of(presets)
    if cycles <= step_cycle + 1:
        raise ValueError(f"{cycles} cycles end before the step at cycle {step_cycle}")

    # open-loop run to place the starting phase
    opened = Loop(params, presets, enable_cycle=10 ** 9).run(enable_cycle + 2)
    errors = opened.phase_errors(params.centre)
    about = errors[enable_cycle - 1:enable_cycle + 1]
    if not np.all(np.isfinite(about)):
        raise ValueError("the open-loop run lost STOP")
    shift = start_error - float(np.mean(about))

    loop = Loop(params, presets, start_error=shift, enable_cycle=enable_cycle, code_step=code_step,
                step_cycle=step_cycle)
    return loop.run(cycles).phase_errors(params.centre)


def loop_presets(params, fcw, gain_scale=1.0, lms_step=0):
    """Register words at a channel, with ALPHA and BETA set for a per-cycle loop gain of 0.06.

    The loop gain in TDC steps per FINE code is K·T_ref·T/Δ, as the logic measures it, and the
    DTC gain is the period over the DTC's mean step.
    """
    frequency = fcw / params.ref_period
    band, fine = params.channel(frequency)
    per_code = params.fine_gain(band, int(round(fine))) * params.ref_period / (frequency * params.tdc_step)
    alpha = LOOP_GAIN / per_code
    gain = gain_scale / (frequency * params.dtc_step)
    return twin.Presets.from_values(fcw, band, fine, gain, alpha, alpha * BETA_SHARE, lms_step)


def output_frequency(presets, params):
    return presets.fcw / twin.FRACTION / params.ref_period


def tone_run(params, presets, period_cycles, amplitude, noise=None):
    """|H| of output against REF at one modulation frequency, after the loop has settled."""
    window = period_cycles * TONE_PERIODS

    def modulation(cycle):
        return amplitude * math.sin(2 * math.pi * cycle / period_cycles)

    record = Loop(params, presets, noise=noise, modulation=modulation).run(SETTLE_CYCLES + window)
    stimulus = [modulation(cycle) for cycle in range(SETTLE_CYCLES, SETTLE_CYCLES + window)]
    output = record.output[SETTLE_CYCLES:SETTLE_CYCLES + window]
    return figures.transfer(output, stimulus, period_cycles)


def tone_periods(ref_period, low=0.4e6, high=20e6, count=16):
    """Modulation periods in whole REF cycles, about evenly spaced in log frequency."""
    wanted = np.geomspace(1 / (high * ref_period), 1 / (low * ref_period), count)
    return sorted({int(round(period)) for period in wanted}, reverse=True)


def bandwidth_curve(params, pool_map=map):
    """(frequencies, |H|) of the closed loop at 4.625 GHz, fractional mode, without noise."""
    presets = loop_presets(params, BANDWIDTH_FCW)
    periods = tone_periods(params.ref_period)
    amplitude = TONE_STEPS * params.tdc_step
    gains = list(pool_map(tone_run, [params] * len(periods), [presets] * len(periods), periods,
                          [amplitude] * len(periods)))
    frequencies = np.array([1 / (period * params.ref_period) for period in periods])
    return frequencies, np.abs(np.array(gains))


def spur_run(params, settle_cycles=30000, window_periods=256, gain_error=0.1):
    """Fractional spurs at 4.5078125 GHz, the LMS started 10% off and left to settle.

    Returns the spur family {frequency: dBc}, and the DTC gain word through the run.
    """
    presets = loop_presets(params, SPUR_FCW, 1 + gain_error, LMS_STEP)
    window = SPUR_PERIOD * window_periods
    record = Loop(params, presets).run(settle_cycles + window)
    output = np.array(record.output[settle_cycles:settle_cycles + window])
    found = figures.spurs(output, output_frequency(presets, params), SPUR_PERIOD, params.ref_period)
    return found, np.array(record.gain)


def jitter_run(params, noise, cycles, settle_cycles=SETTLE_CYCLES):
    """Output time error of a run at 4.625 GHz with the given noise sequences."""
    presets = loop_presets(params, BANDWIDTH_FCW)
    record = Loop(params, presets, noise=noise).run(settle_cycles + cycles)
    return np.array(record.output[settle_cycles:settle_cycles + cycles])
