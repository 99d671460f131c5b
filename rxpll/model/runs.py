"""Runs of the model that give the bench's figures and the loop bench's step."""

import dataclasses
import math

import numpy as np

from rxpll.model import figures
from rxpll.model import logic as twin
from rxpll.model.loop import Loop

# The RTL's reset presets: ALPHA 0.200 (u4.12), BETA 0.0030 (u0.16) and a nominal loop gain of
# 0.288 TDC steps per FINE code (u4.12). The logic scales both gains by nominal over measured.
ALPHA_PRESET = 819
BETA_PRESET = 197
LOOP_GAIN_NOMINAL = 1180
LOOP_GAIN = ALPHA_PRESET * LOOP_GAIN_NOMINAL / 4096 ** 2
# LMS step of 2^-LMS_SHIFT codes, the RTL's reset value of LMS_STEP
LMS_SHIFT = 0

BANDWIDTH_FCW = 18.5
SPUR_FCW = 18.03125
SPUR_PERIOD = 32
# A whole-code LMS step settles from 10% off within about a thousand cycles
SPUR_SETTLE = 8192
SPUR_QUIET_PERIODS = 256
SPUR_NOISY_PERIODS = 2048

# Channels of the worst-spur figure: fractions from 1/65536 to 1/64 on both sides of an integer,
# both ends of the range, and the spur row's own channel
CHANNELS = (16 + 1 / 65536, 17 + 1 / 65536, 17 + 1 / 1024, 17 + 1 / 64, 18 - 1 / 64, 18 - 1 / 1024,
            18 - 1 / 65536, SPUR_FCW, 19.2)
CHANNEL_SETTLE = 4096
CHANNEL_WINDOW = 4096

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


def loop_presets(params, fcw, gain_scale=1.0, lms_on=0, lms_shift=LMS_SHIFT):
    """Register words at a channel, with ALPHA and BETA scaled as the logic's normalisation does.

    The loop gain in TDC steps per FINE code per cycle is K·T_ref·T/Δ, and the logic divides the
    presets times the nominal gain by it, so G stays at 0.2 × 0.288. The DTC gain is the period
    over the DTC's mean step.
    """
    frequency = fcw / params.ref_period
    band, fine = params.channel(frequency)
    measured = params.fine_gain(band, int(round(fine))) * params.ref_period / (frequency * params.tdc_step)
    measured_word = max(round(measured * 4096), 1)
    alpha = min(ALPHA_PRESET * LOOP_GAIN_NOMINAL // measured_word, 0xFFFF)
    beta = min(BETA_PRESET * LOOP_GAIN_NOMINAL // measured_word, 0xFFFF)
    gain = gain_scale / (frequency * params.dtc_step)
    return twin.Presets(twin.fcw_word(fcw), band, round(fine * twin.FRACTION), twin.gain_word(gain), alpha, beta,
                        lms_shift, lms_on)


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


def spur_run(params, settle_cycles=None, window_periods=None, gain_error=0.1, noise_sequences=None):
    """Fractional spurs at 4.5078125 GHz, the LMS started 10% off and left to settle.

    Without noise the TDC reads zero for any error below half a step, so the DTC's INL can hide
    in its dead zone. The ring's own noise dithers the TDC, and the noisy run has a longer
    window to hold its noise floor under the spurs. Returns the spur family {frequency: dBc}
    the noise floor at the worst tone in dBc, and the DTC gain word through the run.
    """
    presets = loop_presets(params, SPUR_FCW, 1 + gain_error, lms_on=1)
    settle_cycles = SPUR_SETTLE if settle_cycles is None else settle_cycles
    if window_periods is None:
        window_periods = SPUR_QUIET_PERIODS if noise_sequences is None else SPUR_NOISY_PERIODS
    window = SPUR_PERIOD * window_periods
    record = Loop(params, presets, noise=noise_sequences).run(settle_cycles + window)
    output = np.array(record.output[settle_cycles:settle_cycles + window])
    f_out = output_frequency(presets, params)
    found = figures.spurs(output, f_out, SPUR_PERIOD, params.ref_period)
    floor = figures.tone_floor(output, f_out, SPUR_PERIOD, params.ref_period, max(found, key=found.get))
    return found, floor, np.array(record.gain)


def jitter_run(params, noise, cycles, settle_cycles=SETTLE_CYCLES):
    """Output time error of a run at 4.625 GHz with the given noise sequences."""
    presets = loop_presets(params, BANDWIDTH_FCW)
    record = Loop(params, presets, noise=noise).run(settle_cycles + cycles)
    return np.array(record.output[settle_cycles:settle_cycles + cycles])


# DTC gain as the sequencer brings it to a channel
TRAIN_FRACTION = 0x8400
TRAIN_CYCLES = 1536
TRAIN_TOP = 19


def training_fcw(fcw):
    """FCW of the training for a channel: N + 33/64, with N = 19 trained at 18 + 33/64."""
    whole = min(int(math.floor(fcw)), TRAIN_TOP - 1)
    return whole + TRAIN_FRACTION / twin.FRACTION


def rescaled_gain(gain, fcw_from, fcw_to):
    """The sequencer's rescale of a u11.8 gain word by FCW words, floor(gain * from / to)."""
    if min(gain, fcw_from, fcw_to) < 0 or fcw_to == 0:
        raise ValueError("the gain and FCW words must be positive")
    return gain * fcw_from // fcw_to


def training(params, fcw, gain_error=0.1, cycles=TRAIN_CYCLES, noise=None):
    """Gain words of a training at this FCW, from gain_error off with the LMS on from the first cycle.

    Training starts from the channel's own codes with the loop in lock, as it does once the
    sequencer's switch to the training FCW has settled.
    """
    presets = loop_presets(params, fcw, 1 + gain_error, lms_on=1)
    loop = Loop(params, presets, noise=noise)
    loop.logic.training = 1
    return np.array(loop.run(cycles).gain)


def trained_gain(params, fcw, gain_error=0.1, trained=None):
    """Gain word at a channel after training at training_fcw(fcw) and the rescale.

    trained is the last gain word of that training where it has already been run.
    """
    train = training_fcw(fcw)
    if trained is None:
        trained = int(training(params, train, gain_error)[-1])
    return rescaled_gain(int(trained), twin.fcw_word(train), twin.fcw_word(fcw))


def true_gain(params, fcw):
    """Codes a DCO period at the channel from the best-fit DTC slope over the codes it uses."""
    period = params.ref_period / fcw
    used = int(round(period / params.dtc_step))
    codes = np.arange(min(used, len(params.delays) - 1) + 1)
    slope = np.polyfit(codes, np.asarray(params.delays)[codes], 1)[0]
    return period / slope


def residue_period(fcw):
    """REF cycles after which the accumulator's residues repeat."""
    fraction = twin.fcw_word(fcw) & 0xFFFF
    if fraction == 0:
        raise ValueError(f"FCW {fcw} is an integer channel with no residue")
    return twin.FRACTION // math.gcd(fraction, twin.FRACTION)


def channel_window(fcw, least=CHANNEL_WINDOW):
    """Whole residue periods of at least `least` cycles, so every spur of the family sits on a bin."""
    period = residue_period(fcw)
    return period * max(1, -(-least // period))


def channel_spur(params, fcw, trained=None, gain_error=0.1):
    """Worst fractional spur of a noiseless run at a channel whose DTC gain came from training.

    The gain is trained at training_fcw(fcw) from gain_error off (or taken as the last word of
    that training, trained) and rescaled by FCW as the sequencer does it. The LMS stays on at the
    channel wherever the logic has it on. Returns the channel's figures, the gain words in u11.8.
    """
    gain = trained_gain(params, fcw, gain_error, trained)
    presets = dataclasses.replace(loop_presets(params, fcw, lms_on=1), dtc_gain=gain)
    window = channel_window(fcw)
    cycles = CHANNEL_SETTLE + window
    record = Loop(params, presets).run(cycles)
    output = np.array(record.output[CHANNEL_SETTLE:cycles])
    frequency, level = figures.worst_spur(output, output_frequency(presets, params), residue_period(fcw),
                                          params.ref_period)
    return {"fcw": fcw, "spur_dbc": level, "spur_hz": frequency, "rescaled": gain, "final": int(record.gain[-1]),
            "true": true_gain(params, fcw) * 256}
