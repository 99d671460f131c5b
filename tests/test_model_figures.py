import math

import numpy as np
import pytest

from rxpll.model import figures

REF_PERIOD = 4e-9


def cosine(amplitude, period, count, phase=0.0):
    return amplitude * np.cos(2 * np.pi * np.arange(count) / period + phase)


def test_tone_amplitude_and_phase():
    found = figures.tone(cosine(3.0, 40, 400, 0.5) + 7.0, 40)
    assert abs(found) == pytest.approx(3.0, rel=1e-9)
    assert np.angle(found) == pytest.approx(0.5, abs=1e-9)
    with pytest.raises(figures.FigureError):
        figures.tone(cosine(1.0, 40, 410), 40)


def test_transfer_gain_and_delay():
    stimulus = cosine(1.0, 50, 500)
    output = cosine(0.5, 50, 500, -2 * np.pi / 50)
    gain = figures.transfer(output, stimulus, 50)
    assert abs(gain) == pytest.approx(0.5, rel=1e-9)
    assert np.angle(gain) == pytest.approx(-2 * np.pi / 50, abs=1e-9)
    with pytest.raises(figures.FigureError):
        figures.transfer(output[:-1], stimulus, 50)
    with pytest.raises(figures.FigureError):
        figures.transfer(np.full(500, np.nan), stimulus, 50)


def test_bandwidth_of_a_first_order_loop():
    frequencies = np.geomspace(0.3e6, 30e6, 25)
    response = 1 / (1 + 1j * frequencies / 3e6)
    assert figures.bandwidth(frequencies, response) == pytest.approx(3e6, rel=0.02)


def test_bandwidth_with_peaking_takes_the_first_fall():
    frequencies = np.geomspace(0.3e6, 30e6, 40)
    zero, pole = 0.6e6, 2.5e6
    s = 1j * frequencies
    open_loop = (pole / s) * (1 + zero / s)
    closed = open_loop / (1 + open_loop)
    expected = frequencies[np.argmax(np.abs(closed) < 1 / math.sqrt(2))]
    found = figures.bandwidth(frequencies, closed)
    assert found < expected and found > 0.8 * expected


def test_bandwidth_without_a_crossing_fails():
    frequencies = np.geomspace(1e6, 10e6, 5)
    with pytest.raises(figures.FigureError):
        figures.bandwidth(frequencies, np.ones(5))
    with pytest.raises(figures.FigureError):
        figures.bandwidth(frequencies, np.full(5, 0.5))
    with pytest.raises(figures.FigureError):
        figures.bandwidth(frequencies[::-1], 1 / (1 + frequencies / 3e6))


def test_spur_level_known_answer():
    # 1 ps of time error at 4.5 GHz is 0.0283 rad, so each sideband sits at 20 log(0.01414)
    f_out = 4.5e9
    found = figures.spurs(cosine(1e-12, 32, 32 * 64), f_out, 32, REF_PERIOD)
    first = found[1 / (32 * REF_PERIOD)]
    assert first == pytest.approx(20 * math.log10(math.pi * f_out * 1e-12), abs=0.01)
    assert first == pytest.approx(-36.99, abs=0.01)
    assert max(level for frequency, level in found.items() if frequency != 1 / (32 * REF_PERIOD)) < -200


def test_worst_spur_either_order():
    low = cosine(0.2e-12, 32, 2048)
    high = cosine(1e-12, 32 / 3, 2048)
    for sequence in (low + high, high + low, high[::-1] + low):
        frequency, level = figures.worst_spur(sequence, 4.5e9, 32, REF_PERIOD)
        assert frequency == pytest.approx(3 / (32 * REF_PERIOD))
    frequency, level = figures.worst_spur(cosine(2e-12, 32, 2048) + high, 4.5e9, 32, REF_PERIOD)
    assert frequency == pytest.approx(1 / (32 * REF_PERIOD))


def test_spur_input_that_fails():
    with pytest.raises(figures.FigureError):
        figures.spurs(np.zeros(10), 4.5e9, 32, REF_PERIOD)
    with pytest.raises(figures.FigureError):
        figures.spurs(np.r_[np.zeros(63), np.inf], 4.5e9, 32, REF_PERIOD)
    with pytest.raises(figures.FigureError):
        figures.spurs(np.zeros(100), 4.5e9, 32, REF_PERIOD)


def test_sum_ratio():
    assert figures.sum_ratio(5.0, [3.0, 4.0]) == pytest.approx(1.0)
    assert figures.sum_ratio(10.0, [3.0, 4.0]) == pytest.approx(2.0)
    with pytest.raises(figures.FigureError):
        figures.sum_ratio(1.0, [])
    with pytest.raises(figures.FigureError):
        figures.sum_ratio(1.0, [math.nan])
