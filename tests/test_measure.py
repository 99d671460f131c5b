import numpy as np
import pytest

from rxpll import measure


def square(frequency, duty, delay=0.0, cycles=8, points=4000):
    t = np.linspace(0, cycles / frequency, points * cycles)
    phase = ((t - delay) * frequency) % 1.0
    return t, np.where(phase < duty, 0.7, 0.0)


def sine(frequency, cycles=5, points=2000):
    t = np.linspace(0, cycles / frequency, points * cycles)
    return t, 0.35 + 0.35 * np.sin(2 * np.pi * frequency * t)


def test_crossings_of_a_sine_are_exact():
    t, v = sine(4.8e9)
    rises = measure.crossings(t, v, 0.35, rising=True)
    falls = measure.crossings(t, v, 0.35, rising=False)
    period = 1 / 4.8e9
    assert rises[0] == pytest.approx(period, rel=1e-4)
    assert falls[0] == pytest.approx(period / 2, rel=1e-4)


def test_rising_and_falling_are_not_swapped():
    t, v = square(1e9, 0.3, delay=0.1e-9)
    assert measure.crossings(t, v, 0.35, rising=True)[0] == pytest.approx(0.1e-9, abs=1e-12)
    assert measure.crossings(t, v, 0.35, rising=False)[0] == pytest.approx(0.4e-9, abs=1e-12)


def test_frequency_and_duty():
    t, v = square(4.8e9, 0.47, cycles=12)
    assert measure.frequency(t, v, 0.35) == pytest.approx(4.8e9, rel=1e-3)
    assert measure.duty(t, v, 0.35) == pytest.approx(0.47, abs=2e-3)
    t, v = square(2.4e9, 0.53, cycles=12)
    assert measure.frequency(t, v, 0.35) == pytest.approx(2.4e9, rel=1e-3)
    assert measure.duty(t, v, 0.35) == pytest.approx(0.53, abs=2e-3)


def test_periods():
    t, v = square(1e9, 0.5, cycles=6)
    assert np.allclose(measure.periods(t, v, 0.35), 1e-9, rtol=1e-3)


def test_next_edges():
    found = measure.next_edges([0.0, 1.5, 9.0], [1.0, 2.0, 3.0])
    assert found[0] == 1.0 and found[1] == 2.0 and np.isnan(found[2])


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
])
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.5)


def test_a_flat_line_has_no_frequency():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, np.zeros_like(t), 0.35)
